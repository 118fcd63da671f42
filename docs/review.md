# vacap: the review table

One row per finding of "vacap: design review of the plan", then the cases of
the second review of the plan, then what building the first cells, the
extracted path, the three-state cell, the map, the split runs, the last
three cells, the STA study and the timed-path gate found.
Each row names the test or run that guards the finding now, or the row of
signoff/pending that holds it until its part is built. A test named here is
a tcltest case of tests/ (`make unit`); a run is named by its report.

## The design review

| id | finding, in short | guarded by | status |
|---|---|---|---|
| R1 | Every table named one template whose index had 2 points; `abc -liberty` aborted on vacap's libraries, so no design mapped onto them. | one `lu_table_template` a table shape, named by it (`vacap_delay_9x12`, `vacap_delay_8` on the slew axis alone), its index of the tables' length; tests `write-template-per-shape`, `write-template-unknown`; `vacap map` on every library (`make map`) and on the CI sample's (`make test`), with its tests `map-*` (run M1 of reports/run-mapping.md) | built |
| R2 | OpenSTA times and loads a cell with the last library read that defines it, whatever `report_instance` names. | `vacap study` checks the cell names of the libraries before every OpenSTA run and proves each load pin's capacitance from `report_net` equal to its intended library's value; the loads come from sta/study_loads.lib, whose cells carry the prefix `vacap_`; tests `study-stripped-copy-fails` (the copy with the prefix stripped, read before the kit's library, fails), `study-copy-binds`, `study-driver-not-kit`; run Q1 of reports/run-sta.md (1,821 and 1,745 load pins proved in the two searches, 5,969 in each run on sta/study.v) | built |
| O1 | Method 2 timed to the pin's 50 % crossing disagrees with method 1 by design (12 % on nand2_1 A). | both methods now see one pin edge and one window (R3): method 1 takes the charge from the ramp's start to the pin's delay threshold, method 2 the delay to that threshold at the same 100 ps pin edge; test `loadmatch-second-simulation` (nand2_1 A rising, B high: method 1 1.901 fF, method 2 1.914 fF); run K1 of reports/run-second-method.md (669 of 672 runs agree, the three misses on ebufn_8 Z, extracted) | built |
| O2 | Parity functions (xnor3_1 X, fa_1 SUM) have no holding side state: C_held would be an empty maximum. | the deck runs each sensitising state of such a pin again with every output clamped at the rail it starts from (arcs.tcl, miller_runs), and `vacap miller` takes C_held from those runs, labelled "output clamped", its proof the clamp current above a bound; tests `arcs-xnor3-no-hold`, `hand-miller-part` (ngspice: 4 fF Miller on, 3 fF clamped, 25 %, both edges), `miller-*`; run N1 of reports/run-miller.md | built |
| O3 | Rise and fall swapped by the writer is caught by nothing (read with L2). | `vacap readback` (L2); fault `rise_fall_swapped` in signoff/sample_plain.toml, caught on inv_1 A, whose rise and fall differ by 19 % in the delay window (run K3 of reports/run-second-method.md) | built |
| O4 | `capacitance` is the mean of rise and fall in the kit, not the maximum. | test `write-cap-largest-and-mean` (the largest over side states in either order, then the mean); the written Liberty's header says so; the findings table compares the mean with the shipped `capacitance` and refuses a meas.tcl whose capacitance is not the mean (tests `findings-mean-both-orders`, `findings-not-the-mean`) | built |
| O5 | The timed-path gate on the fanout ladders judges the kit's tables, not vacap's. | `vacap paths` on sta/map_small.v mapped with each library alone, OpenSTA's longest path to each of the seven endpoints, each run whole in ngspice on the library's own netlist kind, bound 10 %, in `make` for every library and in `make test` for the CI sample's; tests `paths-two-inverters-hand` (the built deck against a hand-made deck of the same path), `paths-compare-*` (just inside and past 10 %, OpenSTA above and below), `paths-report-lacking-cell`, `paths-report-garbled`, `paths-no-sta`; run R1 of reports/run-sta.md (all 63 paths of the nine libraries within, OpenSTA -8.45 % to +2.22 % of ngspice; finding F17). The STA study's ladders are not used by the gate | built |
| L1 | ebufn_8 A with the driver off: Z floats; the driver-on fault moves A by 2 %. | A and Z are measured driver off with Z held by an ideal source at each rail in turn (tests `arcs-ebufn8-cap-runs`, `write-three-state-held`); `vacap driver-off` in every run before the cell is written: TE_B's echoed level against the shipped `three_state`, the holding source's current below 30 uA, its driver-on twin above (tests `driver-off-*`); fault `ebufn_driver_on` in signoff/sample_plain.toml, caught on A (run T2 of reports/run-three-state.md) | built |
| L2 | A readback of the written Liberty against method 2. | `vacap readback` parses each written library and compares every rise_ and fall_capacitance with C2 of the same pin and edge, at 5 % or 0.05 fF, in `make` for every library and in `make test` for the CI sample's; tests `readback-*` (both sides of each bound, rise and fall swapped in both orders, a missing pin, a missing C2, a garbled library and meas.tcl); run K2 (6 libraries, every pin edge within) | built |
| L3 | slew_derate_from_library read the wrong way round; hd's 1.0 hides it, hdll's 0.75 shows it. | tests `hand-derate-075` and `hand-derate-100` (ngspice: the ramp's 20 to 80 % time is the index times the derate), `liberty-header-hdll-fixture` | built |
| L4 | A Miller-proof miss only made a value NOT_MEASURED; the proof must re-derive the Boolean difference. | `vacap miller` classifies every capacitance run from the shipped Liberty function (func.tcl, never build/arcs), proves each run from its output figures (crossed 50 % in the intended direction; held within 10 % of its rail; clamp current; driver-off record) and exits non-zero on a failed proof or a pin with no passed Miller-on run on an edge, in `make` and `make test`; fault `side_inputs_non_sensitising` in signoff/sample_plain.toml, caught on B (run N2 of reports/run-miller.md) | built |
| L5 | The corner proof: BSIM4 has no `temp`, `process` is 1.0 at tt and ss, a miss only set a verdict. | `vacap corner-proof` in every run (temperature from ngspice's TEMP line of each transient, supplies and sw_tox_lv_corner with the nfet and pfet vth0 shifts echoed by ngspice and matched against the section of the model file, deck text, the kit's and vacap's operating_conditions); tests `corner-proof-hot-deck-at-100C`, `corner-proof-tt-at-ss`, `corner-proof-no-temp-line`, `corner-proof-match`, `corner-proof-liberty-fail`; runs X2 (30 of 30 PASS) and X3 of reports/run-extracted.md | built; a miss stops the build and the cell is not written |
| B1 | One timing group per input, output and sense; its table the slowest allowed state; CI sample corners. | tests `arcs-xnor3-groups`, `grid-screen-slowest-first`, `grid-screen-slowest-second`, `grid-screen-both-kept-max`; signoff `arcs` on sample_plain and sample_extracted (reports/run-first-cells.md, reports/run-extracted.md); `vacap screen-interior` on mux4_2 A0 to X at tt_025C_1v80 plain, all 8 side states at the 36 centres of each table: the table lies up to 12.571 ps (1.516 %) below the slowest state, in a state that screening chose, and a state that screening left out is slower than the chosen ones by at most 0.021 ps (run I1 of reports/run-screen-interior.md); the listed miss `vacap:test:grid-screen-interior-slower` stays | built: plain tt_025C_1v80, extracted ss_100C_1v60 and ss_125C_1v60 in CI; all nine cells in the main job |
| B2 | mux4_2's deck as planned: 6,704 transients. | mux4_2 built by pin at three corners in both kinds: 8,750 transients and 963 to 2,770 CPU s a corner and kind, 56 % of the main job's ngspice CPU (run P3 of reports/run-all-cells.md); pending `vacap:build:budget_main_job` | built; the main job misses its 30 minutes (pending row) |
| B3 | The doubled-length fault must rebuild only nand4b_2's plain path. | pending `vacap:fault:doubled_length` | open |
| B4 | Fanout ladders grow as N squared; the flip is found in OpenSTA alone. | OpenSTA grows one net a driver and load pin, a load at a time, with the kit's loads and with vacap's; sta/study.v holds rungs at fanout 1 and at each side's last meeting and first failing fanout only; tests `study-search-at-limit`, `study-search-past-limit`, `study-hand-maxcap` (kit inv_1 into kit mux4_2 A0 flips at 62 = floor(0.115366 / 0.001841), slew not binding); run Q1 (276 rungs, 6,245 instances, the study 21 s on two cores) | built |
| B5 | Each `tran` kept its plot; `destroy all` each iteration and `save` only what is measured. | templates/cap.cir, maxcap.cir and point.cir end each run with `destroy all`; the deck saves the pins' nodes and sources only; every run's largest memory (77 to 78 MB, flat from inv_1 to xnor3_1, run A of reports/run-first-cells.md) | built |

## Found in the review after the fourth landing

| id | finding, in short | guarded by | status |
|---|---|---|---|
| R3 | Method 1 over the slew window and method 2 with the driver's own edge cannot agree: the slew window weights voltages that no delay sees, and a faster pin edge moves both figures. | method 1's window runs from the ramp's start to the pin's delay threshold (templates/cap.cir); method 2 sets the driver's input ramp by bisection so that the pin's 20 to 80 % time is cap_slew within 1 %, and matches the delay to the pin's threshold against ideal capacitors (lib/vacap/loadmatch.tcl); tests `loadmatch-second-simulation` (nand2_1 A rising, B high: the slew window, 2.210 fF, and inv_1's own edge, 1.74 fF, both lie outside 3 % of the figures kept), `loadmatch-hand-5fF`, `hand-cap-5fF`, `interp-inverse-*`, `loadmatch-bisection-*`; run K1 (largest disagreement outside ebufn_8 Z: +2.37 %, nand2_1 A falling with B low, tt_025C_1v80 plain) | built |
| V1 | The delay window misses signoff's capacitance check (charge over the full swing, factor 1.35) on ebufn_8 TE_B falling. | every configuration declares `[models] differs` for capacitance with the delay window as the reason; the two-method agreement and `vacap readback` hold each written value; fault `ff_as_pf` is caught by `vacap readback` on nand2_1 A (run K3) | built |
| V2 | The main job could not meet 30 minutes on 8 cores with the nine cells: 281 to 290 CPU-min by the plan's figures against 240, and max_capacitance bisected to 1e-4 of the load while its check holds 1 %. | max_capacitance stops at the first load within its check's 1 % (templates/maxcap.cir; tests `maxcap-search-*`; `make maxcap-check-all` in the main job); ngspice on jemalloc; the tables runs split by pin with no reference driver; phase profiles of mux4_2 and of the CI sample, and the main job before and after (runs S0, S3 and S5 of reports/run-split.md) | open: measured on the six built cells; the nine cells are the next issue's (pending `vacap:build:budget_main_job`) |
| V3 | The reference drivers of the same netlist kind would need extracted inverters that nothing extracts. | the kit's plain inv_1, and inv_2 to inv_16 where inv_1 is too weak, drive the pin in both kinds (drivers.spice and drivers_large.spice of every run folder); tests `loadmatch-heavy-takes-inv-2` (a 12 fF pin), `loadmatch-too-heavy` (a 1 pF pin fails by name); run K1 (inv_1 on most pin edges, inv_2 and inv_4 on ebufn_8 TE_B and Z) | built |
| V4 | The STA study has no vacap load for ebufn_8 at extracted ss_100C_1v60, which is left out of that library. | sta/study_loads.lib is written from the meas.tcl of every built cell at the study's kind and corner, left-out cells included, and the report's first lines name each such cell with its reason; a first-set pin with no measurement fails by name; tests `study-loads-no-pin`, `study-loads-no-meas`, `study-loads-garbled-meas`, `study-left-out-reasons`, `study-report-first-lines`; run Q1 (ebufn_8 written from its measurements and named with its reason) | built |
| V5 | Z held during its own method-2 run makes no edge, so the bisection can never reach cap_slew. | ebufn_8 A is driven with Z held, as in method 1; for Z the inverter drives Z with TE_B at the disable level and nothing holds Z; test `loadmatch-ebufn8-z` (the deck's alters, and C2 agreeing with method 1 on all four Z runs at tt_025C_1v80 plain) | built |

## Review of the next release's plan, and of the split runs

| id | finding, in short | guarded by | status |
|---|---|---|---|
| V7 | The next release's main job cannot meet 60 minutes on 8 cores by the plan's figures (about 600 CPU-min against 480). | the levers of the split runs come first: the main job of six cells went from 72.1 to 65.4 CPU-min and from 11 min 29 s to 8 min 52 s for its libraries on 8 cores (runs S0 and S5 of reports/run-split.md) | open: each next-release issue records its CPU-min against what is left of the 480 |
| V11 | A run a pin would leave ebufn_8's Z, its driver-off runs and its second method in no run, and every reader of the cell's folder would break. | one capacitance run a cell, corner and kind in the cell's folder, as before; only max_capacitance (maxcap/) and the tables of each input pin (pin_PIN/) run apart; the gather step `vacap measure` writes meas.tcl from all runs; tests `split-*`; sample_plain's four faults caught on the split build, and `make sample-miller`, `sample-readback` and `relib-sample` passing (run S6) | built |
| V12 | The CI sample was every built cell, so a cell added to the main job entered CI by itself. | the sample takes its cells from `ci_sample` and merges its own libraries under build/sample; tests `make-sample-own-cells` (a made-up and a real extra cell in the built list, neither named by `make -n sample`) and `make-sample-libraries` | built |
| V13 | The tables need max_capacitance, so a pin run without it writes no table. | each tables run reads its cell's max_capacitance record by path, and make starts it after that run; tests `split-plan-no-record`, `split-plan-garbled-record`, `split-plan-other-corner`, `make-tables-after-maxcap`; the critical path of run S5 | built |
| V14 | Taking the reference driver out of runs that also hold the second method needs a second circuit or a second run, and the named levers covered only part of the CPU. | the second method stays in the capacitance run; max_capacitance and tables runs carry no driver; `vacap profile` splits every run's CPU by phase (tests `profile-*`; runs S0, S3 and S5) | built |
| V15 | The doubled-length fault's patch touches the netlist copier, on which every run depends. | not built: the fault is the next issue's, with a recipe of its own (pending `vacap:fault:doubled_length`) | open |

## Review of the repair, Miller and second-method issues

| id | finding, in short | guarded by | status |
|---|---|---|---|
| M4 | A mapping-base cell that missed the two-method agreement would leave its library, and no pending row could clear the failed map. | a cell with a miss is left out (CELL.missing with the measured error); `vacap merge` fails unless signoff/pending lists it (tests `merge-left-out-unlisted`, `merge-left-out-listed`), and a library without the mapping base fails `vacap map` (test `map-no-inv`), so such a miss fails CI either way; run K1: inv_1, nand2_1 and buf_1 agree at every pin, edge and state of all six corner and kind pairs (largest +2.37 %) | built |
| M5 | Method 2 on an ideal 5 fF capacitor returns 5 fF whatever its window, so it cannot tell the definitions apart. | test `loadmatch-hand-5fF` (5 fF within 0.5 %, both edges) together with `loadmatch-second-simulation` at nand2_1 A rising, B high: method 2 within 3 % of 1.911 fF and method 1 within 3 % of 1.900 fF, while the slew window (2.210 fF) and inv_1's own edge (1.74 fF) fall outside those 3 % (the figures of design review R3, which replaced the O1 figures of 1.892 and 1.720 fF) | built |

## The second review of the plan

Cases read from the plan and the specification, without simulation; each
was checked on the built method where it could be.

| case | what it said | guarded by | status |
|---|---|---|---|
| S1 | A table that still misses 5 % or 2 ps when refinement stops is written anyway. It held for the plan: refinement stopped by count and nothing checked the centres of the last insertion. | The deck runs one more stage after the second insertion, the centres of the new cells; `grid::refine` returns a miss when any centre still misses, and the cell is left out with its worst centre (test `grid-refine-stops-missing`; tests `merge-left-out-unlisted` and `merge-left-out-listed` for the list) | fixed |
| S2 | The fanout study changes the drivers' library too, so a flip need not come from pin capacitance. It holds for the plan as written. | the rule stands in pending `vacap:build:sta_study`: drivers bound to the kit's library in both runs, only the loads changed, each instance's library shown in the report | not built yet |
| S3 | The budgets omitted the second round of refinement, and the main job passed 30 minutes at 0.63 s a transient. It held for the plan's figures; the transient itself was the lever. | measured: transients and CPU of every run, both rounds included, in reports/run-first-cells.md and reports/run-extracted.md (extracted to plain 2.10 a transient, run X2) | both kinds measured on five cells; the main job with nine cells NOT_MEASURED (pending `vacap:build:budget_main_job`) |

## Found while building the first cells

| id | what was measured | what changed | guarded by |
|---|---|---|---|
| F1 | signoff's between-points check simulates the arithmetic midpoint of a cell (each between item of its reports, e.g. slew 1075 ps between 650.7 and 1500 ps); the plan's refinement checked the geometric midpoint, nearer the lower end, where linear interpolation errs less on a table of even curvature. Whether a table passed at every geometric centre and missed at an arithmetic one was not compared: NOT_MEASURED. | the centre of a cell is its arithmetic midpoint in both axes | signoff `arcs` between-points items on sample_plain and hd_plain |
| F2 | signoff's first run on the five cells missed one item: xnor3_1 C to X, output rising, at slew 1075 ps and 0.8909 fF, table 27.4 ps against ngspice 24.96 ps (+9.8 %). vacap's own point there read 26.65 ps; the same point at a 0.05 ps step reads 24.80 ps, so vacap's simulation, not the index, was wrong. Over 48 points of that arc, ngspice's default integration at a step of tstop / 200 missed the 0.05 ps reference by up to 19 % (3.97 ps) in transition; gear with trtol 0.15 and reltol 1e-4 at the same step by 1.7 % (0.38 ps). | the deck sets `.option method=gear trtol=0.15 reltol=1e-4`; signoff then passed all 123 arcs items | reports/run-first-cells.md, transient accuracy; signoff `arcs` |

## Found while building the extracted path

| id | what was measured | what changed | guarded by |
|---|---|---|---|
| F3 | Magic writes a netlist's elements in an order that follows memory addresses: three extractions of xnor3_1 gave three files with the same elements in other orders. | `vacap extract` runs Magic under `setarch -R`; `.ci/run` fails where that cannot run | test `extract-inv-1` (two extractions, one file) |
| F4 | On extracted netlists the kit median misses the 10 % bar at both shipped corners: 15.446 % at tt_025C_1v80 and 10.167 % at ss_100C_1v60, while every table is within 5 % or 2 ps of signoff's ngspice (369 of 369 items; run X1 of reports/run-extracted.md). Architecture section 1 measured 12.1 % and 7.5 % for Magic R and C with ngspice's default integration. | both corners' libraries are built and left out of hd_extracted, and ss_100C_1v60's of sample_extracted; they stand on signoff/pending as NAME:liberty:CORNER/present with the medians; no table is moved toward the kit's | signoff `reference` on hd_extracted with the corners added back (run X1) |
| F5 | ngspice 45 removes the blanks around "=" on any line that holds "gnd" in lower case: an echo of `corner/vgnd = 0` reached the log as `corner/vgnd=0`, which the log reader refuses. A failed `let` leaves a vector's old value in place. | the corner echo names supply ports in upper case, and sets each vector to 1e30 before reading it, printing NOT_MEASURED where no value arrived | tests `corner-proof-match` (a real ss_100C_1v60 run whose echo of each supply, VGND and VNB among them, is read), `corner-proof-echo-missing` (a figure not echoed fails) |

## Found while building the three-state cell

| id | what was measured | what changed | guarded by |
|---|---|---|---|
| F6 | signoff does not simulate three_state_disable entries (its note on every run), and OpenSTA warns on a disable group without rise_transition and fall_transition. | vacap defines the disable delay with Z held by an ideal source at its delay threshold: from TE_B's threshold crossing to the instant that source's current has fallen to half its value with the driver on; the transition, the time that current takes between the output edge's slew thresholds, over the derate. The table is on the slew axis alone, refined as the others. | test `hand-ebufn8-disable-second-deck` (a second deck written in the test, one point, both edges); grid tests `grid-slews-*` |
| F7 | The enable delay depends on the charge left on the node between the header pfets and the output pfets (a_407_309#) when Z is enabled: vacap starts Z held at the other rail from the DC solution, the node's steady state under a long hold; signoff pulls Z to the other rail through about 4.6 kohm for about 1.5 ns from a floating start. At ss_125C_1v60 extracted, slew 16.53 ps, load 8.292 fF: vacap 125.7 ps, signoff 117.7 ps; vacap's deck with signoff's pull in place of its hold gives 117.2 ps (run T3 of reports/run-three-state.md). | none: vacap keeps the slowest start, as its tables keep the slowest side state; where signoff's arcs check misses, ebufn_8 is left out of that library and listed with the measured error | signoff `arcs` on sample_extracted and hd_extracted; signoff/pending |

## Found while mapping

| id | what was measured | what changed | guarded by |
|---|---|---|---|
| F8 | Under `env -i`, as CI runs, Yosys 0.69's ABC hung when TMPDIR was a long path (56 characters hung, 31 ran; run M1 of reports/run-mapping.md); with TERM=xterm it ran. | `vacap map` gives Yosys a short TMPDIR of its own under /tmp, removed after the map | `.ci/run` on a clean clone (its map step and tests `map-*`) |


## Found while splitting the runs

| id | what was measured | what changed | guarded by |
|---|---|---|---|
| F9 | Taking inv_1 and its switches out of the tables runs moved 2 of ebufn_8's 606 figures at tt_025C_1v80 plain past 0.1 % or 0.1 ps, both A to Z rise_transition: 36.417 to 36.300 ps (-0.32 %) and 169.643 to 169.855 ps (+0.21 ps); nand4b_2's 1,291 and inv_1's 435 did not move (run S1 of reports/run-split.md). The same tables at a four times finer step read 36.195 and 169.484 ps (run S2): both builds lie within 0.6 % of it, and 29 of that cell's figures differ from the finer step by more than 0.1 % or 0.1 ps, so the move is the integration's own scatter, not the split's. | none: the deck's step is unchanged; signoff's arcs check passed on the split build (run S6) | `vacap compare` (tests `compare-*`) |
| F10 | The max_capacitance search now stops at the first load whose transition lies within 1 % below default_max_transition, and maxcap-check runs that load again in another deck at another step. In the main job after the change all 33 written outputs passed, the closest at -0.974 % against the bound of 1 % (inv_1 Y, plain ss_125C_1v60; run S5 of reports/run-split.md); the CI sample's closest is xnor3_1 X at plain tt_025C_1v80, -0.95 %. The search and the check are deterministic, so a value either passes on every build or fails on every build. | none: the bound stays the check's own | `make maxcap-check` in `make test`, `make maxcap-check-all` in the main job |

## Found while building the last three cells

| id | what was measured | what changed | guarded by |
|---|---|---|---|
| F11 | fa_1's clamped Miller runs clamped both outputs in every state of a pin. Where COUT holds (A rising with B and CIN low, say), its driver agrees with the clamp, which carried 0.06 to 19 nA against the bound of 1 uA, so 36 held proofs failed on every corner and kind (run P1 of reports/run-all-cells.md). | a clamped run clamps the outputs that switch in its state at the rail they start from and leaves the others free, whose rails the free-output proof checks; all 300 held proofs pass (run P3) | test `arcs-fa1-clamps-switching-only`; `vacap miller` in `make` |
| F12 | make starts its jobs in the order it meets them and comes back to a chain only after a pass over every goal. In run P1 the tables runs of mux4_2, extracted, at ss_100C_1v60 started 23 minutes after their max_capacitance record could be written, and the main job ended on them. A tables run's goal also failed with "No rule to make target" for a record whose run had been cut short. Two orders were tried: mux4_2's chains met first (P3), and every other cell held until mux4_2's records were in (P4). Neither shortened the libraries (55 min 28 s in P3, 59 min 40 s in P4, which had six cores for its last 15 minutes), because the main job is bound by its CPU. | the records are one static rule; both orders were taken out again; max_capacitance is checked one cell group at a time (F14) | test `make-tables-after-cut-maxcap`; runs P3 and P4 of reports/run-all-cells.md |
| F13 | The capacitance runs stepped at 1/400 of the ramp. At 1/200, xnor3_1's and nand4b_2's capacitances at tt_025C_1v80 plain moved by at most 0.024 %, and the phase took 44 % less CPU (run P2). Over the main job the phase went from 5,834 to 3,088 CPU s at the same 6,029 transients (runs P1 and P3). | `cap_steps` 200 in lib/vacap/deck.tcl | readback (method 2 is unchanged) and `vacap compare` of the libraries of runs P1 and P3 |
| F14 | maxcap-check ran one ngspice run a library. With nine cells the extracted runs held 228 instances (128 of them mux4_2) and had not ended after 26 minutes (run P3). | the main job checks one cell group at a time as soon as vacap liberty writes it; a cell left out says so and has nothing to check. In run P4 the job ended 6 min 57 s after its last library, on mux4_2's three extracted checks (16 to 18 minutes each). All 57 written outputs passed; fa_1 COUT and SUM at extracted tt_025C_1v80 lie closest, at -0.9993 % against the bound of 1 %, 0.0007 % inside it (see F10: the search stops within 1 % and the check runs the load again at another step) | tests `maxcap-cell-group`, `maxcap-left-out`, `maxcap-neither`, `maxcap-two-cell-groups`, `make-maxcap-check-left-out`; `make maxcap-check-all` in the main job |

## Found while building the STA study and the timed-path gate

| id | what was measured | what changed | guarded by |
|---|---|---|---|
| F15 | OpenSTA 3.1.0's `report_check_types -max_capacitance -violators` leaves out violations with a small slack. On sta/study.v with vacap's loads, `-max_count` lists 124 violating max_capacitance pins and `-violators` 104; the 20 left out have slacks of -0.000142 to -0.000959 pF, and the least violation listed is -0.001021 pF (run Q2 of reports/run-sta.md). A rung at its first failing fanout lies that close to its limit. | the study reads `-max_count` over every pin and each rung's `-verbose` report, never `-violators`, and fails where the two disagree | tests `study-listing-disagrees`, `study-verbose-status-slack`; runs Q1 and Q2 |
| F16 | OpenSTA 3.1.0 kept a driver's slew after `delete_instance` of one of its loads: a net shrunk by deletion reported the slew of the larger net. This was seen in scratch runs while the study was built; no run record holds its figures. | the study grows each net and never deletes a load before a report; the check runs replace the loads before any report | the searches' agreement with every rung of sta/study.v (run Q1) |
| F17 | OpenSTA's arrivals on vacap's libraries lie 5.0 to 8.5 % below ngspice on the carry chains of sta/map_small.v at the ss corners (-8.45 % on path 2, extracted ss_125C_1v60), 2.7 to 5.8 % below at tt_025C_1v80, and within 1 % on the two-cell parity path (run R1). Stage by stage on that path, the first stage, driven by the ideal ramp, is within 1.4 %, and each later stage is 7 to 12 % slower in ngspice. ngspice's 20 to 80 % times at the falling nand2_1 outputs are 17 % above OpenSTA's. Stage _58_ alone, driven by an ideal ramp of OpenSTA's transition and loaded by the real next stage, gives 104.4 ps and 71.4 ps against OpenSTA's 103.6 ps and 70.6 ps (run D1), so the table and the load pin's capacitance hold there. The shortfall builds from input waveforms that are not ramps. | nothing: the bound of 10 % stands, and every path of the nine libraries passes | `make paths`, `make sample-paths`; runs R1 and D1 |
