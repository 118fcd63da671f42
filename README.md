# vacap

vacap tells automotive designers where the input-pin capacitance in the
shipped sky130_fd_sc_hd Liberty is wrong enough to matter at hot corners, and
by how much. It characterises the cells itself with ngspice 45 in batch mode,
writes Liberty that OpenSTA and Yosys read, and proves every written number
against direct transistor-level runs. The plan is "vacap: architecture"; its
review is "vacap: design review of the plan" (doc/design_review.rst is the
project's table of that review, with the project's own findings).

## Two commands

    make            # the main job: every built cell at every corner in both
                    # netlist kinds, the readback of each library against
                    # the second method, max_capacitance against direct
                    # runs, the map of a small design with each library,
                    # its longest paths against ngspice, the findings
                    # table, the Miller report, the STA study at
                    # ss_100C_1v60, and signoff
    make test       # the tests: tcltest suite, the CI sample afresh, its
                    # checks and findings, signoff on it

The main job builds the nine cells of config/cells.tcl (the first set and
the mapping base) at four corners in both netlist kinds.

## Corners

config/corners.tcl names the corners. Each loads one section of the kit's
libs.tech/combined/sky130.lib.spice at its supply and temperature. The
three ss corners share their models and supply, so only the temperature
moves between them.

| corner | models | supply | temperature | findings compare with | header read from |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | sky130_fd_sc_hd__tt_025C_1v80.lib | the same file |
| ss_100C_1v60 | ss | 1.60 V | 100 C | sky130_fd_sc_hd__ss_100C_1v60.lib | the same file |
| ss_125C_1v60 | ss | 1.60 V | 125 C | method 2 only, because the kit ships no 125 C Liberty | sky130_fd_sc_hd__ss_100C_1v60.lib, said so in the written Liberty |
| ss_n40C_1v60 | ss | 1.60 V | -40 C | sky130_fd_sc_hd__ss_n40C_1v60.lib | the same file |

The CI sample builds tt_025C_1v80 plain and the two hot corners extracted.
The main job builds every corner in both kinds. A corner's library signs
in hd_plain or hd_extracted only where its kit median meets the bar, and
signoff/pending lists every other one with its measured median.

`make -j$(nproc)` runs one ngspice a job, on jemalloc (Debian's
libjemalloc2; `make JEMALLOC=` runs it on the C library's allocator). Each ngspice run can be sent
elsewhere with a prefix, e.g. `make LAUNCH='srun -n1 -c1'`; it is empty by
default. `.ci/run` installs what CI needs and runs `make test` with an empty
HOME.

## What it needs

- ngspice 45 (batch mode, one thread a run), Tcl 8.6 with tcltest, GNU make,
  GNU time (`/usr/bin/time`, for each run's CPU seconds and memory).
- The kit sky130A under `$PDK_ROOT`: sky130_fd_sc_hd's SPICE, LEF and Liberty,
  and the models of libs.tech/combined.
- `signoff`, the project's sign-off command. It reads the written Liberty with
  OpenSTA and Yosys and simulates it again in ngspice. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed
  stands on signoff/pending, which is not a sign-off.
- Magic 8.3 (`vacap extract`, run under `setarch -R`: with address
  randomisation off Magic writes the same netlist every time in one run
  folder; in another folder a value can differ in its sixth significant
  digit, as seen on fa_1, mux4_2 and xnor3_1), gnuplot (the
  histograms' PNG), jemalloc (libjemalloc2), OpenSTA (`sta`) and Yosys.
- python3 with docutils (Debian's python3-docutils), which parses the
  review table in the tests.
  `.ci/run` installs gnuplot, jemalloc and docutils and checks for the others.

## What it writes

| output | what it is |
|---|---|
| `build/netlists/plain/CELL.spice` | the cell's subcircuit, copied from the kit's SPICE (CELL: the full name, as signoff's `{cell}`) |
| `build/netlists/extracted/CELL.spice` | Magic's R and C extraction (extresist) of the kit's .mag view, flat, in the kit's port order, with each capacitor of the layout once: each coupling grounded on both its nets, as extresist spreads it over their pieces; its ports and devices compared with the kit's subcircuit, and each net's capacitance but the substrate's held within 1 % of Magic's capacitance-only extraction (the .ext) |
| `build/extract/CELL/` | the one Magic run of a cell: its driver, log and .ext files |
| `build/arcs/CELL.tcl` | for each input pin: every side state, those that switch an output (with the sense) and those that hold every output, from the shipped function only |
| `build/run/KIND/CORNER/CELL/` | the capacitance run of a cell, corner and netlist kind: one ngspice control script, `char.cir`, that loops over every pin, edge and side state for method 1, the Miller report's clamped and driver-on runs, the driver-off runs of a three-state output and the second method; `loadmatchN.cir` are the second method's stages that `vacap loadmatch` writes while it runs |
| `build/run/KIND/CORNER/CELL/maxcap/` | the max_capacitance run, and its record `max_capacitance.tcl` (each output's least load over its arcs) |
| `build/run/KIND/CORNER/CELL/pin_PIN/` | the tables run of one input pin: screening and the delay and slew tables of that pin, with no reference driver in the circuit; `stageN.cir` and `sN_M.cir` are the stages that `vacap plan` writes while it runs. It reads max_capacitance from the record above by path, and make starts it after that run |
| `drivers.spice`, `drivers_large.spice`, `method2_large.cir` (capacitance run) | the second method's reference drivers (the kit's plain inv_1, and inv_2 to inv_16, renamed `vacap_driver_inv_N`), and the circuit of the larger ones, which a run loads only where inv_1 is too weak |
| `vacap.log`, `cpu.txt` (each run) | every measured figure, `vacap: KEY = VALUE`, and nothing else; the run's CPU seconds and memory from GNU time |
| `corner_proof.tcl` (each run) | the corner proof: each check with what was expected and found, and its verdict |
| `build/run/KIND/CORNER/CELL/driver_off.tcl` | the driver-off proof of a three-state cell: runs counted, the largest driver-off and least driver-on current, the bound |
| `build/run/KIND/CORNER/CELL/meas.tcl` | the gather step (`vacap measure`): the figures of the cell from all its runs, as the Liberty writer reads them, with each run's deck, transients and CPU seconds |
| `build/KIND/CORNER/cells/CELL.lib` | the cell group, or `CELL.missing` with the reasons it was left out |
| `build/KIND/lib/CORNER.lib` | the library `vacap_hd_KIND_CORNER`, every built cell under one header |
| `build/sample/KIND/lib/CORNER.lib` | the CI sample's own library of the same name: the cells of `ci_sample` alone, so that a cell added to the main job never enters CI by itself |
| `build/maxcap_check/KIND/CORNER/CELL/` | the direct runs at each written max_capacitance, as soon as the cell group is written: `pin_PIN/` for each ramped input pin of a cell of more than 16 instances (xnor3_1, o2bb2ai_4, fa_1, mux4_2), `all/` for the one deck of a smaller cell, each with its `check.cir`, `vacap.log` and `cpu.txt`. `make maxcap-check-all` judges every cell group over its runs, and `make maxcap-check` each CI sample library over the same runs of its cells (`sample/KIND/CORNER/check.done`). A cell left out has nothing written to check, and the check says so |
| `build/map/LIBRARY/` | `vacap map`: sta/map_small.v mapped by Yosys with that library alone (`make map` for every library, `make test` for the CI sample's), the proof against the library's own functions, and OpenSTA's link. ABC maps onto one-output cells only and warns on any other, so each cell with more than one output (fa_1) is passed to ABC as `-dont_use` and named on the map's result line; signoff's logic check remains the proof of fa_1's function |
| `build/paths/KIND/CORNER/`, `build/paths/sample/KIND/CORNER/` | `vacap paths`: the map of sta/map_small.v with that library alone (`map/`), OpenSTA's script and report (`sta.tcl`, `sta.log`), and the one deck of the library's paths (`deck/`) with `paths.cir`, `ngspice.log`, `vacap.log` and `cpu.txt`; the result lines are in `CORNER.txt` beside the folder (`make paths` for every library, `make sample-paths` in `make test` for the CI sample's) |
| `build/study/` | `vacap study`: the STA study's prefixed load copy `study_loads.lib`, its design of rungs `study.v`, and the OpenSTA and Yosys scripts and logs, one folder a run (the two searches, the Yosys check of the design, the two check runs) |
| `reports/sta-study.md` | the STA study's report, written by `make study` and committed; it says that it is generated and names its run. The committed one comes from run M6 of reports/run-extraction-once.md |
| `build/reports/findings.csv`, `histograms.md`, `histograms/*.png` | the findings table of every run and its error histograms (`make findings`; `make reports` copies the first two into reports/) |
| `build/reports/miller.csv`, `miller.md` | the Miller report of every run (`make miller`; `make reports` copies miller.md into reports/): C_switch, C_held and the Miller part of each pin, edge, corner and kind, with each proof's verdict |
| `build/reports/method2.md` | both capacitance methods side by side (`make method2`; `make reports` copies it into reports/): C1, C2, their difference and verdict at every pin, edge and side state of every run, with the reference driver, its input ramp, and each run's cost of both methods |
| `build/reports/sample/` | the same for the CI sample (`make sample-findings`, `make sample-miller`, `make sample-method2`) |
| `build/signoff/NAME/` | signoff's report and the decks it ran |
| `build/settings/NAME/KIND/CORNER/CELL/pin_PIN/` | `make settings-runs`: a tables run again under other integration settings, with a copy of the max_capacitance record it read in `../maxcap/` |
| `build/screen_interior/KIND/CORNER/CELL/PIN/OUTPUT/SENSE/EDGE/` | `vacap screen-interior`: the deck `interior.cir` that runs every side state of one table at every centre of its index, its point scripts, `vacap.log` and `cpu.txt` |
| `build/reports/screen_interior/KIND_CORNER_CELL_PIN_OUTPUT_SENSE_EDGE.md` | its report, which names the run folder and the deck |
| `samples/vacap_hd_KIND_CORNER.lib` | the CI sample's libraries (plain tt_025C_1v80, extracted ss_100C_1v60 and ss_125C_1v60), committed; signoff checks that each equals the one just built |
| `reports/findings.csv`, `histograms.md`, `miller.md`, `method2.md` | the findings table, its histograms, the Miller report and both capacitance methods side by side, copied from build/reports/ by `make reports` after a main job; each names its run (REPORTS_RUN). The committed ones come from run M6 of reports/run-extraction-once.md, all nine cells, both kinds and four corners |
| `reports/run-*.md` | the run records: each lever, check and measurement with the runs that made its figures |

A cell is written only when all its runs are in and each passed its corner
proof, every figure was measured, both capacitance methods agree at every
pin, edge and side state, every table passed its refinement and its
driver-off proof passed; `vacap liberty` refuses, naming the run, a cell
that lacks one of its runs;
otherwise it is left out of that library, and the merge fails unless
signoff/pending lists it with its measured error. A failed corner proof or
driver-off proof stops the build. A cell that signoff's arcs check missed in
one library is left out of it by `left_out` in config/cells.tcl, with the
measured error, and stands on signoff/pending.

## Cost and comparisons

`vacap profile DIR ...` tabulates the transients and ngspice CPU seconds of
each run by phase (the model load, capacitance, the second method,
max_capacitance, screening, and the grid and the centres of each round:
grid0 and centres0 are the first grid and its centres; runs made before
they ran apart mark round0), from the CPU marks
that every deck prints. `vacap compare OLD.lib NEW.lib` lists every figure
of two libraries or cell groups that differs by more than 0.1 % and, for a
delay or transition, by more than 0.1 ps; it fails when one does. Both
serve the run records, which give each lever on the budgets with its
measured saving and the figures it moved. `vacap kit-medians CSV ...` reads
the reference CSVs that signoff writes (build/signoff/NAME/models/) and
gives, for each cell and for the whole library, the kit median that
signoff judges (the median of |vacap - kit| / |kit|) and the signed median.
`vacap corner-moves FINDINGS.csv -from CORNER -to CORNER -cells 'CELL ...'`
tabulates each pin's capacitance at two corners from the findings table,
with its change in % for each netlist kind, and gives NOT_MEASURED where
either corner lacks the value.

Two commands serve the levers on the tables. `vacap replay-centres DIR ...`
replays the refinement of every table of finished tables runs and, for
each centre, sets the prediction of the grid's second differences against
the centre's direct value. It counts the centres that the prediction would
skip and the misses it keeps, gives the least predicted ratio among the
misses, and fails when a miss would be skipped (`-share` tries another
share). `make settings-runs NAME=N SETTINGS='...'` runs the tables runs of
inv_1, xnor3_1 and mux4_2's pin S0 at tt_025C_1v80 in both kinds again
into build/settings/N, with the `vacap deck` settings given (`-reltol`,
`-trtol`, `-steps`, `-stops full`, `-transitions`, and `-share`, where 0
runs every centre, so that the replay can judge a share) and the
max_capacitance records of build/run (or of `MAXCAP_ROOT`). The reference
is

    make settings-runs NAME=reference SETTINGS='-reltol 1e-5 -steps 800 -stops full'

and `vacap accuracy REF ROOT ... -runs '...'` gives, over the point
figures that every root holds, the largest and the median difference of
each root from the reference, in ps and in % (the % only where the
reference is 1 ps or more).

## Side states between the screening points

Screening runs the side states of a table at five points only, so a state
that is slowest only between them is never characterised. You can measure
what that costs on one table of a finished run folder:

    make screen-interior RUN=plain/tt_025C_1v80/mux4_2 TABLE=A0/X/positive_unate/rise

`vacap screen-interior` reads the table from the folder's `meas.tcl`, every
sensitising side state of its group from the arcs file, and max_capacitance
and the circuit from the table's own tables run. One ngspice run (one model
load, one thread) then runs every state at every centre of the table's
final index with the tables run's own point script. At each centre the
slowest state is set against the table's bilinear interpolation. For delay
and for transition the command prints the worst shortfall (slowest state
minus table, in ps and in percent of the slowest) with its state and point,
the number of centres where the table lies below the slowest state, how
many of those miss by more than 5 % and 2 ps, and the centres where a state
that screening left out is the slowest. The same run also repeats the
chosen state at the middle grid point of the table, and the command fails
when that delay or transition differs from the tables run's by more than
0.1 % or by more than 0.1 ps. A point that is NOT_MEASURED, or a missing or garbled
`meas.tcl`, arcs file, table or log, fails the command. The folder is read
as it stands, so make never rebuilds it from this target. The deck includes
the netlist that the tables run names, or the one you give with `-netlist`
where that path has moved.

## Timed paths against ngspice

The timed-path gate checks that whole paths timed with a vacap library agree
with ngspice. `vacap paths LIB` maps sta/map_small.v with that library alone,
as `vacap map` does, and OpenSTA reports the longest path to each of the
latest endpoints (sta/paths.tcl). Every input ramps with `input_transition`
and every output carries `output_load` (config/sta.tcl). Each path is then
built as a transistor-level circuit on the library's netlist kind, and the
arrival at the endpoint is compared with OpenSTA's. Every path of a
library lies in one ngspice deck, which loads the models once: each
path's nodes and cells carry its number, every start ramps at the same
time, and one transient runs to the latest path's stop. A path that fails
fails its own line, and the other paths of the deck are still judged.

| setting (config/sta.tcl) | value |
|---|---|
| `path_count`, the paths timed, one an endpoint (sta/map_small.v has seven) | 7 |
| `path_bound_pct`, the largest difference, in percent of ngspice's arrival | 10 |
| `input_transition` (ns, 20 to 80 %) | 0.1 |
| `output_load` (pF) | 0.005 |

A path's circuit (templates/path.cir) holds:

- an ideal ramp at the start, with the transition that OpenSTA used;
- each cell of the path, its side inputs tied to the first side state of
  the written table for that pin, output, sense and edge (from the cell's
  `meas.tcl`);
- a copy of each other cell whose input sits on one of the path's nets,
  with its other inputs tied to the state that its written capacitance of
  that edge comes from and its outputs left open;
- the output load at the endpoint.

ngspice reports the crossing of every node of the path and its level before
the ramp. A node that starts more than 10 % of vdd away from its rail or
never crosses fails the path, and so do a path through a cell that the
library lacks, an unparsed line of the mapped netlist or of OpenSTA's report,
a missing tool and a failed run. The gate fails when any path differs from
ngspice by more than the bound, either way; the bound never moves. Each
library's result lines name the paths with both arrivals and their
difference.

    make paths          # every written library
    make sample-paths   # the CI sample's libraries, part of make test

## The STA study at the hot corner

`make study` shows which max_capacitance and max_slew checks change at
ss_100C_1v60 when vacap's extracted pin capacitances replace the shipped
ones. The drivers are the kit's cells of the mapping base (inv_1, nand2_1,
buf_1), timed by the kit's Liberty in every run, and the loads are the input
pins of the first set.

`vacap study-loads` writes build/study/study_loads.lib from the meas.tcl of every
built cell measured at the study's kind and corner (config/sta.tcl), cells
left out of the written library included. Each cell is the kit's under the
prefix `vacap_` and carries vacap's input-pin capacitances only. A first-set
pin with no measurement fails the study by name.

`vacap study` then has OpenSTA grow one net for each driver and load pin, a
load at a time, once with the kit's cells as loads and once with the copy's.
The flip fanout is the last fanout that meets both checks, and a net that
still meets them at `study_fanout_limit` loads fails. build/study/study.v holds rungs
at fanout 1 and at each side's last meeting and first failing fanout. Yosys
checks it against the kit's Liberty, and OpenSTA runs `report_check_types` on
it with each set of loads. Limits are the libraries' own.

OpenSTA times and loads a cell with the last library read that defines it,
whatever `report_instance` names. No run of the study therefore reads two
libraries that define one cell name, and every load pin's capacitance in
`report_net` must equal its intended library's value, or the study fails.
reports/sta-study.md gives the library's sign-off state, each left-out cell
with its reason, the flip fanouts, each check that changes with the findings
row that moved it, the binding proof's counts and the wall time.

    make study                          # from this build
    make study STUDY_BUILD=DIR          # from another build's runs, library
                                        # and findings, never rebuilt

## The method, in short

- Capacitance (method 1): an ideal ramp of 100 ps from the lower to the upper
  slew threshold drives the pin, the output carries the smallest load index,
  and the longest step is 1/200 of the ramp's time from rail to rail;
  the charge from the start of the ramp to the pin's crossing of its input
  delay threshold (`input_threshold_pct_rise` or `_fall`), over the voltage
  swept in that time. This is the window that a driver's delay sees.
  `rise_capacitance` and `fall_capacitance` are the largest over every side
  state; `capacitance` is their mean, the kit's convention.
- Capacitance (method 2): the kit's plain inv_1 drives the pin, or the
  first of inv_2, inv_4, inv_8 and inv_16 that gives the pin a 20 to 80 %
  edge of 100 ps or less from a 10 ps input ramp (a pin that none can drive
  fails by name). Its input ramp is set by a search between 10 ps and 10 ns
  (at most 16 runs, by count) so that the pin's 20 to 80 % time in the state
  that method 1 wrote is 100 ps within 1 %, and serves the pin's other
  states on that edge. The search takes secant steps, each at most four
  times the last ramp, until one ramp gives too fast an edge and one too
  slow, then regula falsi with the Illinois halving between them; it gives
  NOT_MEASURED where 10 ps or 10 ns is reached short of 100 ps. The delay
  from the driver's input threshold to the pin's is matched against the
  same driver into ideal capacitors (a geometric sweep, at most 1.1 apart,
  from 0.8 times the pin's least method-1 value to 1.25 times its largest);
  the monotone inverse of that curve is C2. A delay outside the sweep, or a
  sweep that is not monotone, fails. Both methods must agree within 5 % or
  0.05 fF at every pin, edge and side state; a miss leaves the cell out of
  that library, and its findings rows read METHODS_DISAGREE. ebufn_8's A
  is driven with Z held, as in method 1; Z itself is driven with TE_B at
  the disable level and nothing holding it.
- Readback: `vacap readback LIB` parses a written library and compares
  every rise_capacitance and fall_capacitance with C2 of the same pin and
  edge, at 5 % or 0.05 fF (`make readback` for every library; `make test`
  for the CI sample's). signoff's own capacitance check (charge over the
  full swing, within a factor of 1.35) is declared `differs` in every
  configuration, because the delay window is another definition.
- Three-state outputs (ebufn_8): the states come from the shipped
  `three_state` function. A pin of the output's function is measured with
  the driver off and the output held by an ideal source at each rail in
  turn, the larger value written; the output's own capacitance is measured
  driver off too. The driver-off proof (`vacap driver-off`) reads, in every
  such run, the levels of the `three_state` pins against the shipped
  function and the holding source's current against a bound of 30 uA, which
  each run's driver-on twin must exceed. three_state_enable tables start
  the output at the other rail, held from the DC solution and let go before
  the edge; three_state_disable tables hold the output at its delay
  threshold and time the driver's current to half its on value (signoff
  does not simulate disable entries), on the slew axis alone.
- One timing group per input, output and sense, with no `when`. Each table is
  the slowest allowed side state at each point: states are screened at the
  four corners and the centre of the first grid, those slowest at any of them
  are run in full, and the pointwise maximum is written.
- Index: 7 by 7 geometric (10 ps to default_max_transition, 0.5 fF to
  max_capacitance), then at most two rounds of refinement at the centre of
  the cells (the arithmetic midpoint in both axes), at most 13 points an
  axis. The grid of a round runs first. A centre then runs only where the
  grid's own second differences predict an interpolation error above a
  quarter of the bound (the curvature of each axis at the cell's end nodes
  times h^2 / 8, both axes added, against 5 % of the interpolated value or
  2 ps); a centre already in the log from an earlier round is checked too.
  The centres after the last insertion are run in the same way; a table
  that still misses 5 % and 2 ps at a centre leaves its cell out. Tables on
  the slew axis alone (three_state_disable) run every midpoint.
- Table points: each slew row runs from its heaviest load down. The
  heaviest point runs to its full stop (the ramp, 0.6 ns and three
  default_max_transition at max_capacitance, scaled by the load); each
  lighter one stops one of the heavier point's transitions after the
  input's threshold crossing and the heavier point's delay (a negative
  delay counted as 0), because a lighter load crosses earlier. A centre is
  sized in the same way from the largest delay and transition of its four
  corners. The longest step passed to `tran` is the full stop over 200 in
  every case, so a shorter stop takes fewer steps and not finer ones. A
  point whose output has not finished by its stop doubles the stop (at
  most three times, by count); a heavier point that is NOT_MEASURED sizes
  nothing, and the point runs to its full stop. Transients integrate with
  gear, trtol 0.15 and reltol 1e-4.
- max_capacitance: the load at which the output transition at the largest
  slew index reaches default_max_transition, by a search limited by count.
  From 50 fF it takes secant steps, each at most four times the last load
  (at most 8 runs), until one load passes the target and one falls short,
  then regula falsi with the Illinois halving between them (at most 24
  runs). It aims at 0.5 % below the target and stops at the first load whose
  transition lies below default_max_transition and within 1 % of it, the
  tolerance of its own check; a count that runs out first gives
  NOT_MEASURED.
  `make maxcap-check` runs each written value directly and holds it to 1 %.
- Corner proof: every run's deck text, ngspice's own "Doing analysis at
  TEMP" line of each transient, the supplies and model parameters that
  ngspice echoes from the loaded section (sw_tox_lv_corner and the vth0
  shifts of nfet_01v8 and pfet_01v8, matched against that section of the
  model file), and the operating_conditions of the kit's Liberty and of
  vacap's, against the corner claimed.
- Miller part: every capacitance run also prints its outputs' levels, and
  one that switches an output goes on until that output settles (tstop
  doubles, by count; the charge window is unchanged). `vacap miller`
  classifies each run from the shipped function (Miller on: an output
  switches; off: none does; output clamped: a parity pin's sensitising
  state run again with each output that switches there held at the rail
  it starts from, as for xnor3_1 X and fa_1 SUM, while an output that holds
  in that state (fa_1 COUT with both other inputs low) stays free;
  ebufn_8 A: driver-on runs for the report, its driver-off value held),
  proves each (crossed 50 %, stayed within 10 % of its rail, clamp
  current), and reports C_switch - C_held; it fails on a failed proof or a
  pin with no passed Miller-on run on an edge.
- Each table names the `lu_table_template` of its shape (`vacap_delay_9x12`),
  whose index is as long as the table's, so that Yosys's ABC reads it;
  `vacap map` maps sta/map_small.v with each library alone, proves the
  netlist equal to the design by the library's functions, and has OpenSTA
  link it.
- Findings: for each built input pin and three-state output, corner and netlist kind,
  capacitance, rise_capacitance and fall_capacitance against the shipped
  value; error_pct = 100 (shipped - measured) / measured; WITHIN the pass
  mark of the kind (10 % extracted, 25 % plain) or DEVIATES; at
  ss_125C_1v60, which the kit does not ship, against method 2 ("direct runs
  only", 5 % or 0.05 fF), WITHIN or METHODS_DISAGREE; METHODS_DISAGREE for
  every row of a pin whose two methods disagree; NOT_MEASURED where a value
  is missing.
- Units, thresholds, slew_derate_from_library and default_max_transition are
  read from the shipped header of the corner (ss_100C_1v60's for
  ss_125C_1v60, which the kit does not ship). The lower-to-upper time of a
  ramp is the index times the derate; a written transition is the measured
  time over the derate.

## Planted faults

signoff's faults check plants each fault of signoff/sample_plain.toml in a
copy of the project, runs its build there and expects a check that passes
on the clean project to fail. Each patch in tests/faults/ says in its first
lines that it is a deliberate test bug.

| fault | the patch touches | build | caught by |
|---|---|---|---|
| ff_as_pf | lib/vacap/liberty_write.tcl | `make relib-sample` | `vacap readback`, nand2_1 A |
| rise_fall_swapped | lib/vacap/liberty_write.tcl | `make relib-sample` | `vacap readback`, inv_1 A |
| ebufn_driver_on | lib/vacap/arcs.tcl | ebufn_8's capacitance run | `vacap driver-off`, pin A |
| side_inputs_non_sensitising | lib/vacap/arcs.tcl | nand4b_2's capacitance run | `vacap miller`, pin B |
| doubled_length | lib/vacap/netlist.tcl | `make relib-nand4b2` | signoff's arcs, nand4b_2 B to Y rising |

`make relib-sample` writes the CI sample's libraries again from the runs
in build/run with no simulation. `make relib-nand4b2` remakes nand4b_2's
plain netlist and its runs at tt_025C_1v80 by path, its cell group and the
CI sample's plain library, and nothing else. Every deck depends on
lib/vacap/netlist.tcl, so a build through the library's rule would run
every cell again.

## Layout

`bin/vacap` (entry point; `vacap help` lists the commands), `lib/vacap/`
(the Tcl package, one file a part), `templates/` (ngspice templates),
`extract/` (the Magic script), `sta/` (the small design that `vacap map` maps and its Yosys script, the OpenSTA script of `vacap paths`, and the STA study's scripts, design and load copy),
`config/` (cells, corners and the settings of OpenSTA's runs), `signoff/` (configurations, locked limits,
pending list), `tests/` (tcltest files; `cases/` written here, `fixtures/`
taken from the kit and from the design review), `doc/` (the design review
table).
