The design review table
=======================

This table holds one row for every finding of "vacap: design review of the
plan" and for every finding the project made while building. A row gives
the failing case, its severity, the fix (or the reason there is none), what
covers the finding now, and its status. You can use it to see what guards a
part before you change it, and what is still open.

A test named here is a tcltest case of tests/ (``make unit`` runs them all).
A run is named by its id and its run record, for example run K1 of
reports/run-second-method.md. Run ids are not finding ids, so run R1 of
reports/run-sta.md is not finding R1. Where nothing covers a finding, the
row says so and names the row of signoff/pending that holds it, if there is
one. The figures of a failing case come from the review's own scratch runs
unless a run is named.

Severity rates the failing case as it was found, before its fix.

.. list-table::
   :header-rows: 1

   * - severity
     - meaning
   * - high
     - A wrong number could be written or signed off unnoticed, or a check
       could pass the fault it exists to catch.
   * - medium
     - A check, a build or CI fails, cannot run or does not repeat on a
       clean build, or a budget is missed.
   * - low
     - Cost, clarity, or a measured margin that stays inside its bound.

The status is built (the fix is in place and covered as named), open (the
fix or its part is not built), or no change (the finding needed none, and
what keeps watch on it is named).

The sections follow the review's rounds. The project's own findings come
last: S1 to S3 from a second review of the plan, and F1 to F27 found while
building. The design review has no S or F ids, so these ids name only the
project's findings.

When a review adds findings, add their rows here and run
tests/fixtures/design_review_ids.sh again. It renews the copy of the
review's ids (tests/fixtures/design_review_ids.txt) that the test
``design-review-ids`` holds this table to.

The design review of the plan
-----------------------------

Three reviewers read the plan before any issue was filed, hunting ordinary
operation (O), limits, errors and mode changes (L), and the budgets (B). The
review's rows "O2, L4", "L1, O2" and "L2, O3" each name two ids, and each id
has its own row here.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - O1
     - Method 2 as planned, timed to the pin's 50 % crossing, disagrees with
       method 1 by design, by 12 % on nand2_1 A. nand2_1 would leave every
       library.
     - medium
     - Both methods see one pin edge and one window (R3). Method 1 takes the
       charge from the ramp's start to the pin's delay threshold, and method
       2 the delay to that threshold at the same pin edge.
     - Test ``loadmatch-second-simulation`` (nand2_1 A rising, B high:
       method 1 1.901 fF, method 2 1.914 fF). Run K1 of
       reports/run-second-method.md (669 of 672 runs agree, the three misses
       on ebufn_8 Z, extracted).
     - built
   * - O2
     - Parity functions (xnor3_1 X, fa_1 SUM) have no holding side state, so
       C_held would be an empty maximum, a false 0 or NOT_MEASURED for ever
       (the review's row O2, L4).
     - high
     - Each sensitising state of such a pin runs again with its switching
       outputs clamped at the rail they start from (arcs.tcl, F11), and
       ``vacap miller`` takes C_held from those runs, labelled "output
       clamped". An empty maximum is NOT_MEASURED, never 0.
     - Tests ``arcs-xnor3-no-hold``, ``hand-miller-part`` (ngspice: 4 fF
       Miller on, 3 fF clamped, 25 %, both edges), ``miller-held-empty`` and
       the other ``miller-*`` tests. Run N1 of reports/run-miller.md.
     - built
   * - O3
     - Rise and fall swapped by the writer would be caught by nothing (the
       review's row L2, O3).
     - high
     - ``vacap readback`` (L2).
     - Fault ``rise_fall_swapped`` in signoff/sample_plain.toml, caught on
       inv_1 A, whose rise and fall differ by 19 % in the delay window (run
       K3 of reports/run-second-method.md).
     - built
   * - O4
     - The kit's ``capacitance`` is the mean of rise and fall, and the plan
       wrote the maximum. Each findings row would carry half the rise and
       fall split as a false error (up to +10.0 %, ebufn_8 TE_B).
     - high
     - ``capacitance`` is written as the mean of the rise and fall
       capacitances, each the largest over the allowed side states. The
       written Liberty's header says so.
     - Tests ``write-cap-largest-and-mean`` (the largest over side states in
       either order, then the mean), ``findings-mean-both-orders`` and
       ``findings-not-the-mean`` (findings refuses a meas.tcl whose
       capacitance is not the mean).
     - built
   * - O5
     - The timed-path gate on the STA study's fanout ladders timed kit
       drivers with the kit's tables, 7.5 to 54 % off ngspice, so it judged
       the kit and not vacap.
     - high
     - ``vacap paths`` maps sta/map_small.v with each library alone and runs
       OpenSTA's longest path to each of the seven endpoints whole in
       ngspice on the library's own netlist kind, bound 10 %. It runs in
       ``make`` for every library and in ``make test`` for the CI sample's.
       The study's ladders are not used by the gate.
     - Tests ``paths-two-inverters-hand``, ``paths-compare-*`` (just inside
       and past 10 %, OpenSTA above and below), ``paths-report-lacking-cell``,
       ``paths-report-garbled``, ``paths-no-sta``. Run R1 of
       reports/run-sta.md (all 63 paths of the nine libraries within,
       OpenSTA -8.45 % to +2.22 % of ngspice, see F17).
     - built
   * - L1
     - ebufn_8 A with the driver off: Z floats, so the planned output proof
       makes A NOT_MEASURED at every corner, and the driver-on fault moves A
       by only 2 %, which nothing catches (the review's row L1, O2).
     - high
     - A and Z are measured driver off with Z held by an ideal source at
       each rail in turn. ``vacap driver-off`` proves every such run before
       the cell is written: TE_B's echoed level against the shipped
       ``three_state``, the holding current below 30 uA and its driver-on
       twin's above.
     - Tests ``arcs-ebufn8-cap-runs``, ``write-three-state-held``,
       ``driver-off-*``. Fault ``ebufn_driver_on`` in
       signoff/sample_plain.toml, caught on A (run T2 of
       reports/run-three-state.md).
     - built
   * - L2
     - The planned catch for swapped rise and fall compared method 1 with
       method 2, neither of which reads the written file, and signoff's
       factor of 1.35 passes ratios up to 1.22.
     - high
     - ``vacap readback`` parses each written library and compares every
       rise and fall capacitance with method 2 (C2) on the same pin and
       edge, at 5 % or 0.05 fF. It runs in ``make`` for every library and
       in ``make test`` for the CI sample's.
     - Tests ``readback-*`` (both sides of each bound, rise and fall swapped
       in both orders, a missing pin, a missing C2, a garbled library and
       meas.tcl). Run K2 of reports/run-second-method.md (6 libraries, every
       pin edge within).
     - built
   * - L3
     - ``slew_derate_from_library`` read the wrong way round. hd's derate of
       1.0 hides it, and with hdll's 0.75 every written slew would be 44 %
       low.
     - high
     - The ramp's 20 to 80 % time is the index times the derate, and a
       written transition is the measured time over the derate. Each
       library's header is read from its own kit.
     - Tests ``hand-derate-075`` and ``hand-derate-100`` (ngspice: the
       ramp's 20 to 80 % time is the index times the derate),
       ``liberty-header-hdll-fixture``. No test writes a transition at
       derate 0.75 (V9).
     - built
   * - L4
     - A Miller-proof miss only made a value NOT_MEASURED, which fails no
       command, and the expected runs followed the patched arcs file, so the
       non-sensitising fault passed.
     - high
     - ``vacap miller`` classifies every capacitance run from the shipped
       Liberty function (func.tcl, never build/arcs) and proves each run
       from its output figures. It exits non-zero on a failed proof or on a
       pin with no passed Miller-on run on an edge, in ``make`` and
       ``make test``.
     - Tests ``miller-command-no-sensitising-run``,
       ``miller-command-moved-run``, ``miller-command-failed-proof`` and the
       other ``miller-*`` tests. Fault ``side_inputs_non_sensitising`` in
       signoff/sample_plain.toml, caught on B (run N2 of
       reports/run-miller.md).
     - built
   * - L5
     - The corner proof as planned was always empty, because a BSIM4
       instance in ngspice 45 has no ``temp``. ``process`` is 1.0 at tt and
       ss, so a tt deck passed at an ss corner, and a miss only set a
       verdict.
     - high
     - ``vacap corner-proof`` in every run: the temperature from ngspice's
       TEMP line of each transient, the supplies, and ``sw_tox_lv_corner``
       with the nfet and pfet vth0 shifts echoed by ngspice and matched
       against the section of the model file. A miss stops the build and the
       cell is not written.
     - Tests ``corner-proof-hot-deck-at-100C``, ``corner-proof-tt-at-ss``,
       ``corner-proof-no-temp-line``, ``corner-proof-match``,
       ``corner-proof-liberty-fail``. Runs X2 (30 of 30 PASS) and X3 of
       reports/run-extracted.md.
     - built
   * - B1
     - CI on 2 cores would take about 80 minutes against 60 with a timing
       group per sensitising side state. The kit writes no conditional
       timing arcs.
     - medium
     - One timing group per input, output and sense, its table the slowest
       allowed side state. Every state is screened at the table's four
       corner points and centre, and each state that is slowest at any of
       them is characterised in full. The CI sample runs plain tt_025C_1v80
       and extracted ss_100C_1v60 and ss_125C_1v60, and the main job all six
       pairs.
     - Tests ``arcs-xnor3-groups``, ``grid-screen-slowest-first``,
       ``grid-screen-slowest-second``, ``grid-screen-both-kept-max``. signoff
       ``arcs`` on sample_plain and sample_extracted (reports/run-first-cells.md,
       reports/run-extracted.md). Run I1 of reports/run-screen-interior.md
       (mux4_2 A0 to X, tt_025C_1v80 plain, all 8 side states at the 36
       centres: the table lies up to 12.571 ps, 1.516 %, below the slowest
       state, and a state that screening left out is slower than the chosen
       ones by at most 0.021 ps).
     - built. The listed miss ``vacap:test:grid-screen-interior-slower``
       stands on signoff/pending.
   * - B2
     - mux4_2's single-thread deck as planned held 6,704 transients, 17 to
       45 minutes alone.
     - medium
     - B1's grouping, grid refinement bounded by count, and the main job's
       figure taken from measurement.
     - Run P3 of reports/run-all-cells.md (mux4_2 built by pin at three
       corners in both kinds: 8,750 transients and 963 to 2,770 CPU s a
       corner and kind, 56 % of the main job's ngspice CPU).
     - built. The main job misses its 30 minutes (pending
       ``vacap:build:budget_main_job``).
   * - B3
     - The doubled-length fault in the netlist copier re-characterises every
       plain cell, or, with only that cell's deck rebuilt, leaves the merged
       library unchanged and is never caught.
     - medium
     - A target that remakes only nand4b_2's plain netlist, deck and cell
       Liberty and merges the tt_025C_1v80 plain library again (V15).
     - Fault ``doubled_length`` in signoff/sample_plain.toml, caught by
       signoff's arcs on nand4b_2 B to Y rising (+32.8 %, runs F1 and F2 of
       reports/run-doubled-length.md). Its build, ``make relib-nand4b2``,
       remakes nand4b_2's plain runs at tt_025C_1v80 alone; tests
       ``make-fault-doubled-length-own-cell`` and
       ``make-fault-doubled-length-netlist``.
     - built
   * - B4
     - Fanout ladders of 1 to N grow as N squared (nand4b_2 A_N under kit
       inv_1 at ss_100C_1v60: N = 81, 3,321 loads).
     - medium
     - OpenSTA grows one net for each driver and load pin, a load at a
       time, with the kit's loads and with vacap's. build/study/study.v holds rungs
       only at fanout 1 and at each side's last meeting and first failing
       fanout.
     - Tests ``study-search-at-limit``, ``study-search-past-limit``,
       ``study-hand-maxcap`` (kit inv_1 into kit mux4_2 A0 flips at 62 =
       floor(0.115366 / 0.001841), slew not binding). Run Q1 of
       reports/run-sta.md (276 rungs, 6,245 instances, the study 21 s on two
       cores).
     - built
   * - B5
     - Each ``tran`` in a loop kept its plot, so mux4_2's deck as planned
       would hold about 8.6 GiB.
     - medium
     - templates/cap.cir, maxcap.cir and point.cir end each run with
       ``destroy all``, and the deck saves only the pins' nodes and sources.
     - Every run's largest memory, 77 to 78 MB and flat from inv_1 to
       xnor3_1 (run A of reports/run-first-cells.md). No test checks that
       the templates end each run with ``destroy all``.
     - built
   * - R1
     - Every table named one template whose index had 2 points. ``abc
       -liberty`` aborted on it, so no design mapped onto a vacap library.
     - medium
     - One ``lu_table_template`` for each table shape, named by it
       (``vacap_delay_9x12``, and ``vacap_delay_8`` on the slew axis alone),
       its index of the tables' length. CI maps a small design with every
       written library.
     - Tests ``write-template-per-shape``, ``write-template-unknown``,
       ``map-*``. ``vacap map`` on every library (``make map``) and on the
       CI sample's (``make test``). Run M1 of reports/run-mapping.md.
     - built
   * - R2
     - OpenSTA times and loads a cell with the last library read that
       defines it, whatever ``report_instance`` names, so a study that shows
       each instance's library would prove the wrong binding.
     - high
     - No run reads two libraries that define one cell name. The study's
       loads come from build/study/study_loads.lib, whose cells carry the prefix
       ``vacap_``. ``vacap study`` checks the libraries' cell names before
       every OpenSTA run and proves each load pin's capacitance from
       ``report_net`` equal to its intended library's value.
     - Tests ``study-stripped-copy-fails``, ``study-copy-binds``,
       ``study-driver-not-kit``. Run Q1 of reports/run-sta.md (1,821 and
       1,745 load pins proved in the two searches, 5,969 in each run on
       build/study/study.v).
     - built

Found in the review after the fourth landing
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R3
     - Method 1 over the slew window and method 2 with the driver's own edge
       cannot agree. The slew window weights voltages that no delay sees,
       and a faster pin edge moves both figures.
     - medium
     - Method 1's window runs from the ramp's start to the pin's delay
       threshold (templates/cap.cir). Method 2 sets the driver's input ramp
       by bisection so that the pin's 20 to 80 % time is ``cap_slew`` within
       1 %, and matches the delay to that threshold against ideal capacitors
       (lib/vacap/loadmatch.tcl).
     - Tests ``loadmatch-second-simulation`` (nand2_1 A rising, B high: the
       slew window, 2.210 fF, and inv_1's own edge, 1.74 fF, both lie
       outside 3 % of the figures kept), ``loadmatch-hand-5fF``,
       ``hand-cap-5fF``, ``interp-inverse-*``, ``loadmatch-bisection-*``.
       Run K1 of reports/run-second-method.md (largest disagreement outside
       ebufn_8 Z: +2.37 %, nand2_1 A falling with B low, tt_025C_1v80
       plain).
     - built
   * - V1
     - The delay window fails signoff's capacitance check (charge over the
       full swing, factor 1.35) on ebufn_8 TE_B falling, because the pin's
       hvt pull-up devices turn on only below half the supply. CI would fail
       on a clean build.
     - medium
     - Every configuration declares ``[models] differs`` for capacitance,
       the reason naming the delay window. The two-method agreement and
       ``vacap readback`` hold each written value, and the fault "fF as pF"
       moves to ``vacap readback``.
     - The ``[models] differs`` line of each signoff configuration (run K4
       of reports/run-second-method.md, the check without it). Fault
       ``ff_as_pf``, caught by ``vacap readback`` on nand2_1 A (run K3).
     - built
   * - V2
     - The main job cannot meet 30 minutes on 8 cores: 281 to 290 CPU-min
       by the plan's figures against 240. The max_capacitance search
       bisected to 1e-4 of the load while its check allows 1 %.
     - medium
     - max_capacitance stops at the first load within its check's 1 %
       (templates/maxcap.cir). ngspice runs on jemalloc, the tables runs are
       split by pin with no reference driver, and each phase is profiled
       before a lever is taken.
     - Tests ``maxcap-search-*``. ``make maxcap-check-all`` in the main job.
       Runs S0, S3 and S5 of reports/run-split.md. Run P4 of
       reports/run-all-cells.md (nine cells: 66 min 37 s and 365.4 CPU-min
       against 240).
     - open. The main job misses its budget (pending
       ``vacap:build:budget_main_job``).
   * - V3
     - The reference driver "of the same netlist kind" would need extracted
       inv_2 to inv_16, which nothing extracts.
     - medium
     - The kit's plain inv_1, and inv_2 to inv_16 where inv_1 is too weak,
       drive the pin in both kinds. A pin that inv_16 cannot drive fails by
       name.
     - Tests ``loadmatch-heavy-takes-inv-2`` (a 12 fF pin),
       ``loadmatch-too-heavy`` (a 1 pF pin fails by name). Run K1 (inv_1 on
       most pin edges, inv_2 and inv_4 on ebufn_8 TE_B and Z).
     - built
   * - V4
     - The STA study has no vacap load for ebufn_8 at extracted
       ss_100C_1v60, where the cell is left out of the library, so TE_B
       would be skipped or fail every build.
     - medium
     - build/study/study_loads.lib is written from the meas.tcl of every built cell
       at the study's kind and corner, left-out cells included and named
       with their reason. A first-set pin with no measurement fails by name.
     - Tests ``study-loads-no-pin``, ``study-loads-no-meas``,
       ``study-loads-garbled-meas``, ``study-left-out-reasons``,
       ``study-report-first-lines``. Run Q1 of reports/run-sta.md (ebufn_8
       written from its measurements and named with its reason).
     - built
   * - V5
     - Z held during its own method-2 run makes no edge, so the bisection
       never reaches ``cap_slew`` and ebufn_8 would leave every library.
     - medium
     - ebufn_8 A is driven with Z held, as in method 1. For Z the inverter
       drives Z with TE_B at the disable level, and nothing holds Z.
     - Test ``loadmatch-ebufn8-z`` (the deck's alters, and C2 agreeing with
       method 1 on all four Z runs at tt_025C_1v80 plain).
     - built

Review of the repair, Miller and second-method issues
-----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - M1
     - The capacitance runs stopped about 195 ps after the start, before
       most xnor3_1 arcs and nand4b_2 A_N falling had switched. A Miller-on
       proof would fail on a clean build, and a mislabelled state would pass
       a Miller-off proof because its output had not yet moved.
     - high
     - A run that switches an output goes on until that output lies within
       10 % of the supply of its final rail, tstop doubling at most three
       times by count, the charge window unchanged. A run that switches none
       lasts at least as long as the pin's slowest run that does. The Miller
       report gives the output's voltage at the close of the charge window.
     - Tests ``miller-off-short`` (a Miller-off run that stops before the
       pin's slowest Miller-on run fails) and ``miller-cross-*``. Run N1 of
       reports/run-miller.md (852 capacitance runs: 63 ended at 195 ps, 443
       at 390 ps, 289 at 780 ps, 9 at 1560 ps and 48 driver-off runs at 695
       ps). No test checks the doubling itself, and that a run settles
       within three doublings at a corner not yet run is not established.
     - built
   * - M2
     - ebufn_8 Z has ``function (A)`` and ``three_state (TE_B)``. A was
       measured only with the driver off and Z held, so no run could show Z
       crossing 50 % and ``vacap miller`` would fail on every clean build.
     - medium
     - A's Miller-on runs are driver-on runs, for the report only. Its held
       value is the written driver-off value, and the enable and disable
       levels come from ``three_state``.
     - Tests ``miller-ebufn-a`` (A is Miller-on only with TE_B at 0, and
       TE_B at 1 with Z held is driver off), ``miller-ebufn-rows``,
       ``miller-held-record``, ``miller-held-on``,
       ``miller-command-no-record``. Run N1 of reports/run-miller.md
       (ebufn_8 A with C_held driver off, Z held, and TE_B's 12 rows
       NOT_MEASURED with their reason).
     - built
   * - M3
     - The planted inequivalence changed a cell's ``function`` in the
       library that ABC maps with, which changes both sides of the proof.
       The proof passed, and its test could not fail.
     - high
     - Map with the true library and prove against a copy with one function
       changed. The proof must fail.
     - Test ``map-proof-fails`` (mapped with tests/cases/map_base.lib,
       proved against a copy whose nand2_1 is a nor).
     - built
   * - M4
     - If inv_1, nand2_1 or buf_1 missed the two-method agreement, its
       library would lose the cell, ABC could not map it, and no pending row
       could clear the failed map.
     - medium
     - A cell with a miss is left out (CELL.missing with the measured
       error), and ``vacap merge`` fails unless signoff/pending lists it. A
       library without the mapping base fails ``vacap map``, so such a miss
       fails CI either way.
     - Tests ``merge-left-out-unlisted``, ``merge-left-out-listed``,
       ``map-no-inv``, ``map-missing-base``. Run K1 of
       reports/run-second-method.md (inv_1, nand2_1 and buf_1 agree at
       every pin, edge and state of all six corner and kind pairs, largest
       +2.37 %).
     - built
   * - M5
     - Method 2 on an ideal 5 fF capacitor returns 5 fF whatever its
       window, so the hand calculation cannot tell the 50 %-delay definition
       (12 % below method 1 on nand2_1 A) from the right one.
     - high
     - A second simulation at a real pin beside the ideal capacitor.
     - Test ``loadmatch-hand-5fF`` (5 fF within 0.5 %, both edges) with
       ``loadmatch-second-simulation`` at nand2_1 A rising, B high: method 2
       within 3 % of 1.911 fF and method 1 within 3 % of 1.900 fF, while the
       slew window (2.210 fF) and inv_1's own edge (1.74 fF) fall outside
       those 3 %. These are R3's figures, which replaced the review's 1.892
       and 1.720 fF.
     - built

Review of the next release's plan, and of the split runs
--------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - V6
     - With the next release's limits in the shared lock, signoff's lock
       check fails on the project as it stands, so CI would be red for every
       open issue, and then ``make`` would fail on hd_plain and hd_extracted
       until their cold corner is listed.
     - medium
     - The next release's locks stay out of the shared lock until its first
       issue is filed. That issue copies the lock and lists the cold corner
       as not built in its first commit.
     - The first commit of the issue on the cost of the tables copied the
       lock (hd's ss_n40C_1v60 and hdll's three limits files) and listed
       ``hd_plain:liberty:ss_n40C_1v60/present`` and
       ``hd_extracted:liberty:ss_n40C_1v60/present`` as not built.
       signoff's lock check holds the copies equal. The cold corner's issue
       replaced both rows: the extracted library signs in hd_extracted, and
       the plain one stands on signoff/pending with its kit median (run N1
       of reports/run-cold-corner.md).
     - built
   * - V7
     - The next release's main job cannot meet 60 minutes on 8 cores by the
       plan's figures, about 600 CPU-min against 480.
     - medium
     - The measured levers of the split runs come first, and each
       next-release issue records its CPU-min against what is left of the
       480.
     - Runs S0 and S5 of reports/run-split.md (the main job of six cells
       from 72.1 to 65.4 CPU-min, and its libraries from 11 min 29 s to 8
       min 52 s on 8 cores). The cold corner took 87.1 CPU-min of ngspice
       built on its own (run N1 of reports/run-cold-corner.md). hd with it
       took 355.1 CPU-min in its runs and 60 min 47 s on 8 cores (run M2),
       and with its checks 422.6 CPU-min, which leaves 57.4 of the 480 for
       hdll. Pending ``vacap:build:budget_next_release`` holds it.
     - open. Each next-release issue records its CPU-min.
   * - V8
     - hdll ships ebufn_8 TE_B ``capacitance`` 9.581 fF against a mean of
       rise and fall of 10.470 fF, so a findings row would read -8.5 % where
       vacap matched the kit's rise and fall.
     - high
     - Findings checks that each shipped capacitance is the mean of the
       shipped rise and fall within 1e-6 pF, and a row where the kit departs
       from it states the departure beside its verdict.
     - Nothing. Findings checks only vacap's own mean (tests
       ``findings-mean-both-orders``, ``findings-not-the-mean``), never the
       shipped one. The hdll cells are the next release's (pending
       ``vacap:hdll:ebufn_8``).
     - open (next release)
   * - V9
     - The hdll issue's derate test asked for a written transition of the
       20 to 80 % time over 0.6 times 0.75 (133.3 ps for 60 ps measured),
       where the plan and the writer give 80 ps.
     - medium
     - The test holds the written transition to the measured 20 to 80 %
       time divided by 0.75, by hand.
     - Tests ``hand-derate-075-written`` (60 ps measured is written as
       80 ps, 60 / 0.75 by hand) and ``hand-derate-100-written``, on the
       gather step that the writer reads; ``hand-derate-075`` checks the
       ramp's 20 to 80 % time. No hdll library is built yet (pending
       ``vacap:hdll:*`` rows).
     - built
   * - V10
     - The cold-corner issue named the review table by its old Markdown
       path, and nothing renewed the committed copy of the review's ids, so
       the next release's findings could be missing here with CI green.
     - low
     - Each next-release issue adds its findings to this table and makes
       the copy of the ids again by its command.
     - Test ``design-review-ids`` (every id of
       tests/fixtures/design_review_ids.txt, made by
       tests/fixtures/design_review_ids.sh, has its row here). Nothing
       checks that the copy is renewed when the review grows. The copy was
       made again with W1 to W5, and again by the cold corner's issue,
       which found the same 43 ids.
     - built
   * - V11
     - A run for each cell, corner, kind and input pin would leave ebufn_8's
       Z, its driver-off runs and its second method in no run, and every
       reader of the cell's folder would break.
     - medium
     - One capacitance run for each cell, corner and kind in the cell's
       folder, as before. Only max_capacitance (``maxcap/``) and the tables
       of each input pin (``pin_PIN/``) run apart, and the gather step
       ``vacap measure`` writes meas.tcl from all runs.
     - Tests ``split-*``. Run S6 of reports/run-split.md (sample_plain's
       four faults caught on the split build, and ``make sample-miller``,
       ``sample-readback`` and ``relib-sample`` passing).
     - built
   * - V12
     - The CI sample was every built cell, so adding mux4_2, fa_1 and
       o2bb2ai_4 to the main job would have added them to CI, about 70
       minutes on 2 cores.
     - medium
     - The sample takes its cells from ``ci_sample`` and merges its own
       libraries under build/sample.
     - Tests ``make-sample-own-cells`` (a made-up and a real extra cell in
       the built list, neither named by ``make -n sample``) and
       ``make-sample-libraries``.
     - built
   * - V13
     - The tables read max_capacitance from the run's own log, so a pin run
       without it writes no table.
     - medium
     - Each tables run reads its cell's max_capacitance record by path, and
       make starts it after that run.
     - Tests ``split-plan-no-record``, ``split-plan-garbled-record``,
       ``split-plan-other-corner``, ``make-tables-after-maxcap``. The
       critical path of run S5 of reports/run-split.md.
     - built
   * - V14
     - Taking the reference driver out of runs that also hold the second
       method needs a second circuit or a second run for each pin, and the
       named levers covered only part of the CPU.
     - medium
     - The second method stays in the capacitance run, so max_capacitance
       and tables runs carry no driver. ``vacap profile`` splits every run's
       CPU by phase.
     - Tests ``profile-*``. Runs S0, S3 and S5 of reports/run-split.md.
     - built
   * - V15
     - The doubled-length patch edits lib/vacap/netlist.tcl, on which every
       deck depends in the Makefile, so its build through make would run
       every cell of the patched copy again (B3).
     - medium
     - The fault's build is a recipe of its own, like ``make
       relib-sample``, with a test that ``make -n`` of it names no other
       cell's run.
     - Test ``make-fault-doubled-length-own-cell`` (``make -n
       relib-nand4b2`` in a patched copy names nand4b_2's six runs and no
       run of another cell); run F1 of reports/run-doubled-length.md (the
       build took 2 min 14 s on one core).
     - built

Review of the cost issues and the next release's drafts
-------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - W1
     - ``vacap plan`` wrote every grid point and centre of a table into one
       stage, so no point had a measured neighbour to size its stop from,
       and ``tran`` took its longest step from the stop, so a shorter stop
       would have given finer steps and not fewer.
     - low
     - Each slew row runs from its heaviest load down, each lighter point's
       stop is sized from the heavier point just run, the centres run in a
       stage after the grid sized from their corners, and the longest step
       is passed to ``tran`` at the full stop's share.
     - Tests ``point-stop-*`` (rows, runs of loads, centres in both orders,
       a NOT_MEASURED neighbour, a garbled log, and in ngspice a point
       sized once and a point that crosses late). Runs E1 and E3 of
       reports/run-table-cost.md measure the saving.
     - built
   * - W2
     - The cost issue could close with no saving, because CI already met
       60 minutes, and at its 40 minutes the next release would still miss
       its budget.
     - medium
     - Two issues. The second closes only with the main job at most 220
       CPU-min of ngspice and CI within 40 minutes on 2 cores.
     - Run M1 of reports/run-search-cost.md, on every lever of both
       issues: 285.1 CPU-min of ngspice in the runs and 46 min 51 s, so
       the second issue's bar is not met (F21). Run C4 of the same record
       gives CI. Pending ``vacap:build:budget_main_job`` holds the main job.
     - open (F21)
   * - W3
     - An hdll CI sample of inv_1 and nand4b_2 cannot be mapped, because
       ABC needs a 2-input gate and ``vacap map`` the mapping base.
     - medium
     - hdll's sample is inv_1, nand2_1, buf_1 and nand4b_2.
     - Nothing yet: the locked sample_hdll_plain limits are copied, and no
       hdll cell is built (pending ``vacap:hdll:*``).
     - open (the hdll issue)
   * - W4
     - hdll_plain pointed signoff at vacap's CDL copy, so a copier fault
       would pass the arcs check.
     - high
     - hdll_plain and sample_hdll_plain set no ``netlist`` key, so signoff
       simulates the kit's own CDL.
     - Nothing yet: no hdll configuration is written (pending
       ``vacap:hdll:*``).
     - open (the hdll issue)
   * - W5
     - Put into the shared lock with the cold-corner issue, the lock would
       have left rows under a corner that no configuration holds, or turned
       CI red for every open issue.
     - medium
     - The lock came with the cost issue, whose first commit copied it and
       listed the cold corner as not built.
     - signoff's lock check in CI, and the two rows of signoff/pending
       named under V6.
     - built

The second review of the plan
-----------------------------

These are the project's own cases, read from the plan and the
specification without simulation. Each was checked on the built method
where it could be.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - A table that still misses 5 % or 2 ps when refinement stops is
       written anyway, because refinement stopped by count and nothing
       checked the centres of the last insertion.
     - high
     - The deck runs one more stage after the second insertion, at the
       centres of the new cells. ``grid::refine`` returns a miss when any
       centre still misses, and the cell is left out with its worst centre.
     - Tests ``grid-refine-stops-missing``, ``merge-left-out-unlisted``,
       ``merge-left-out-listed``.
     - built
   * - S2
     - The fanout study changed the drivers' library too, so a flip need not
       come from pin capacitance.
     - high
     - Drivers stay the kit's in both runs and only the loads change. Each
       load pin's binding is proved from ``report_net`` (R2), because
       ``report_instance`` can name the wrong library.
     - Tests ``study-driver-not-kit``, ``study-copy-binds``. Run Q1 of
       reports/run-sta.md.
     - built
   * - S3
     - The budgets omitted the second round of refinement, and the main job
       passed 30 minutes at 0.63 s a transient.
     - medium
     - Every run's transients and CPU are measured, both rounds included.
     - reports/run-first-cells.md and reports/run-extracted.md (extracted
       to plain 2.10 a transient, run X2). Run P4 of
       reports/run-all-cells.md (the main job with nine cells, 365.4
       CPU-min against 240).
     - open. The main job misses its budget (pending
       ``vacap:build:budget_main_job``).

Found while building the first cells
------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - signoff's between-points check simulates the arithmetic midpoint of
       a cell, while the plan's refinement checked the geometric midpoint.
       Whether a table passed at every geometric centre and missed at an
       arithmetic one was not compared (NOT_MEASURED).
     - medium
     - The centre of a cell is its arithmetic midpoint in both axes.
     - signoff ``arcs`` between-points items on sample_plain and hd_plain.
     - built
   * - F2
     - signoff's first run on five cells missed xnor3_1 C to X, output
       rising, at slew 1075 ps and 0.8909 fF: table 27.4 ps against ngspice
       24.96 ps (+9.8 %). ngspice's default integration at a step of tstop / 200 was
       up to 19 % off a 0.05 ps step in transition on that arc.
     - medium
     - The deck sets ``.option method=gear trtol=0.15 reltol=1e-4`` (1.7 %
       off the fine step), and signoff then passed all 123 arcs items.
     - The section "Integrate with gear and a tight truncation error" of
       reports/run-first-cells.md. signoff ``arcs``.
     - built

Found while building the extracted path
---------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F3
     - Magic writes a netlist's elements in an order that follows memory
       addresses: three extractions of xnor3_1 gave three orders.
     - medium
     - ``vacap extract`` runs Magic under ``setarch -R``, and ``.ci/run``
       fails where that cannot run.
     - Tests ``extract-inv-1`` (two extractions, one file) and
       ``extract-fa-1-two-folders`` (two folders: the same elements, each
       value within 1e-5).
     - built
   * - F4
     - On extracted netlists the kit median missed the 10 % bar at both
       shipped corners, 15.446 % at tt_025C_1v80 and 10.167 % at
       ss_100C_1v60, while every table was within 5 % or 2 ps of signoff's
       ngspice (369 of 369 items, run X1 of reports/run-extracted.md).
     - medium
     - A corner that misses is built and left out of its configuration, and
       stands on signoff/pending as NAME:liberty:CORNER/present with its
       median. No table is moved toward the kit's.
     - signoff ``reference`` on hd_extracted with the corners added back
       (run X1). The pending rows of hd_extracted tt_025C_1v80 (12.888 %)
       and sample_extracted ss_100C_1v60 (10.235 %), both from run M4 of
       reports/run-extraction-once.md.
     - open. Two corners stand on signoff/pending.
   * - F5
     - ngspice 45 removes the blanks around "=" on any line that holds
       "gnd" in lower case, which the log reader refuses, and a failed
       ``let`` leaves a vector's old value in place.
     - high
     - The corner echo names supply ports in upper case and sets each
       vector to 1e30 before reading it, printing NOT_MEASURED where no
       value arrived.
     - Tests ``corner-proof-match`` (a real ss_100C_1v60 run whose echo of
       each supply, VGND and VNB among them, is read) and
       ``corner-proof-echo-missing`` (a figure not echoed fails).
     - built

Found while building the three-state cell
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F6
     - signoff does not simulate three_state_disable entries, and OpenSTA
       warns on a disable group without ``rise_transition`` and
       ``fall_transition``.
     - high
     - vacap defines the disable delay with Z held by an ideal source at its
       delay threshold, from TE_B's threshold crossing to the instant the
       source's current has fallen to half. The transition is the time that
       current takes between the slew thresholds, over the derate. The table
       is on the slew axis alone.
     - Test ``hand-ebufn8-disable-second-deck`` (a second deck written in
       the test, one point, both edges), and the ``grid-slews-*`` tests.
     - built
   * - F7
     - The enable delay depends on the charge left inside ebufn_8 when Z is
       enabled. vacap starts Z held at the other rail from the DC solution,
       and signoff pulls Z there from a floating start: at ss_125C_1v60
       extracted, 125.7 ps against 117.7 ps (run T3 of
       reports/run-three-state.md).
     - medium
     - None: vacap keeps the slowest start, as its tables keep the slowest
       side state. Where signoff's arcs check misses, ebufn_8 is left out of
       that library and listed with the measured error.
     - signoff ``arcs`` on sample_extracted and hd_extracted. The pending
       rows of ebufn_8 at extracted ss_100C_1v60, ss_125C_1v60 and
       ss_n40C_1v60.
     - no change
   * - F8
     - Under ``env -i``, as CI runs, Yosys 0.69's ABC hung when TMPDIR was a
       long path (run M1 of reports/run-mapping.md).
     - medium
     - ``vacap map`` gives Yosys a short TMPDIR of its own under /tmp,
       removed after the map.
     - ``.ci/run`` on a clean clone (its map step and the ``map-*`` tests).
     - built

Found while splitting the runs
------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F9
     - Taking inv_1 out of the tables runs moved 2 of ebufn_8's 606 figures
       at tt_025C_1v80 plain past 0.1 % or 0.1 ps (run S1 of
       reports/run-split.md). A four times finer step (run S2) puts both
       builds within 0.6 %, so the move is the integration's own scatter.
     - low
     - None: the deck's step is unchanged. signoff's arcs check passed on
       the split build (run S6).
     - ``vacap compare`` (tests ``compare-*``).
     - no change
   * - F10
     - The max_capacitance search stops at the first load within 1 % below
       default_max_transition, and maxcap-check runs that load again at
       another step. In run S5 of reports/run-split.md the closest of 33
       outputs was -0.974 % against the bound of 1 %.
     - low
     - None: the bound stays the check's own. The search and the check are
       deterministic, so a value passes or fails on every build.
     - ``make maxcap-check`` in ``make test``, ``make maxcap-check-all`` in
       the main job.
     - no change

Found while building the last three cells
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F11
     - fa_1's clamped Miller runs clamped both outputs in every state. Where
       COUT holds, its driver agrees with the clamp, so 36 held proofs
       failed on every corner and kind (run P1 of
       reports/run-all-cells.md).
     - medium
     - A clamped run clamps the outputs that switch in its state at the
       rail they start from and leaves the others free. All 300 held proofs
       pass (run P3).
     - Test ``arcs-fa1-clamps-switching-only``. ``vacap miller`` in
       ``make``.
     - built
   * - F12
     - A tables run's goal failed with "No rule to make target" for a record
       whose run had been cut short, and make started mux4_2's tables runs
       at extracted ss_100C_1v60 23 minutes after their record could be
       written (run P1).
       Two start orders shortened nothing, because the main job is bound by
       its CPU (runs P3 and P4).
     - medium
     - The records are one static rule, and both start orders were taken
       out again. max_capacitance is checked one cell group at a time
       (F14).
     - Test ``make-tables-after-cut-maxcap``. Runs P3 and P4 of
       reports/run-all-cells.md.
     - built
   * - F13
     - The capacitance runs stepped at 1/400 of the ramp. At 1/200 the
       capacitances moved by at most 0.024 % and the phase took 44 % less
       CPU (run P2 of reports/run-all-cells.md).
     - low
     - ``cap_steps`` is 200 in lib/vacap/deck.tcl.
     - ``vacap readback`` (method 2 is unchanged) and ``vacap compare`` of
       the libraries of runs P1 and P3.
     - built
   * - F14
     - maxcap-check ran one ngspice run for each library. With nine cells
       the extracted runs held 228 instances and had not ended after 26
       minutes (run P3).
     - medium
     - The main job checks one cell group at a time as soon as ``vacap
       liberty`` writes it. In run P4 all 57 written outputs passed, the
       closest 0.0007 % inside the bound of 1 %.
     - Tests ``maxcap-cell-group``, ``maxcap-left-out``, ``maxcap-neither``,
       ``maxcap-two-cell-groups``, ``make-maxcap-check-left-out``. ``make
       maxcap-check-all`` in the main job.
     - built

Found while building the STA study and the timed-path gate
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F15
     - OpenSTA 3.1.0's ``report_check_types -max_capacitance -violators``
       leaves out violations with a small slack: 104 listed against 124 by
       ``-max_count`` on sta/study.v (run Q2 of reports/run-sta.md).
     - high
     - The study reads ``-max_count`` over every pin and each rung's
       ``-verbose`` report, never ``-violators``, and fails where the two
       disagree.
     - Tests ``study-listing-disagrees``, ``study-verbose-status-slack``.
       Runs Q1 and Q2.
     - built
   * - F16
     - OpenSTA 3.1.0 kept a driver's slew after ``delete_instance`` of one
       of its loads. This was seen in scratch runs while the study was
       built, and no run record holds its figures.
     - high
     - The study grows each net and never deletes a load before a report.
     - The searches' agreement with every rung of sta/study.v (run Q1 of
       reports/run-sta.md). No test checks the order of deletion and
       report.
     - built
   * - F17
     - OpenSTA's arrivals on vacap's libraries lie 5.0 to 8.5 % below
       ngspice on the carry chains of sta/map_small.v at the ss corners
       (run R1 of reports/run-sta.md). Stage ``_58_`` alone, driven by an
       ideal ramp of OpenSTA's transition, gives 104.4 and 71.4 ps against
       OpenSTA's 103.6 and 70.6 ps (run D1), so the shortfall builds from
       input waveforms that are not ramps.
     - low
     - None: the bound of 10 % stands, and every path of the nine libraries
       passes.
     - ``make paths``, ``make sample-paths``. Runs R1 and D1 of
       reports/run-sta.md.
     - no change

Found while making the tables cheaper
-------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F18
     - A three_state_disable point kept the output load that the point
       before it had set, so its delay depended on the order of the
       points. ebufn_8 TE_B's disable delays moved by 0.35 to 0.42 ps
       when the enable points before them ran from the heaviest load down
       (run E1 of reports/run-table-cost.md).
     - medium
     - The disable script sets the output's load to the smallest load
       index before each point.
     - Test ``hand-ebufn8-disable-load-left`` (the same delay after a point
       that left 150 fF on Z as after none; 63.676 against 63.826 ps
       without the fix).
     - built
   * - F19
     - The stop of each table point saves far less than the review's
       estimate of the simulated time. A transient's steps are set mostly
       by its longest step, the full stop over 200, and the full stop of
       a slow cell already ends near its output's last crossing. On the
       CI sample's tables runs, under equal load, the stops alone cut the
       first grid and its centres to 72.7 % of today's CPU (run E3 of
       reports/run-table-cost.md).
     - low
     - None to the stop. The centres' prediction carries the rest of the
       saving.
     - Runs E1 and E3 of reports/run-table-cost.md.
     - no change
   * - F20
     - The centres' prediction from second differences under-rates a
       table that bends sharply between two grid points. Its least ratio
       among the 92 misses of a whole main job is 0.428, at mux4_2 S1 to X
       at extracted tt_025C_1v80, whose transition at the lightest load
       falls and then rises along slew (run Y1 of
       reports/run-table-cost.md).
     - high
     - The share is 0.25 of the bound, which skips no miss of that main
       job, with the least miss 1.7 times above it. The share is a setting
       of the run (``vacap deck -share``), and runs at a share of 0 run
       every centre, so ``vacap replay-centres`` can judge a new corner or
       cell on them. Nothing makes a new corner's build wait for such a
       replay.
     - Tests ``predict-*``, the replay's among them. ``vacap
       replay-centres`` on a finished build fails when a miss would be
       skipped (run Y1 of reports/run-table-cost.md).
     - built
   * - F21
     - With every lever of the two cost issues built, the main job's runs
       still take 285.1 CPU-min of ngspice against the bar of 220, and the
       job 46 min 51 s against 30 minutes. The tables' first grid and
       centres fell to 65.7 % of their CPU in the main job, not the 55.1 %
       of the CI sample: on mux4_2 and fa_1, which take 70.4 % of that
       phase, they fell to 69.3 % (run M1 of reports/run-search-cost.md).
     - high
     - None yet. The pending row ``vacap:build:budget_main_job`` holds the
       figures, and no release is cut while it stands.
     - Run M1 of reports/run-search-cost.md.
     - open
   * - F22
     - maxcap-check split by pin costs a small cell more than one deck,
       because each run loads the models again (nand4b_2, 8 instances:
       10.6 to 27.7 CPU s), and saves on a large one (o2bb2ai_4, 24: 113.4
       to 74.6 s).
     - low
     - A cell of more than 16 instances runs one deck a ramped pin, a
       smaller one a single deck.
     - Tests ``maxcap-parts-*``. Run J1 of reports/run-search-cost.md.
     - built
   * - F23
     - One timed-path deck a library saves a fifth of the gate's ngspice
       CPU, not the six model loads of seven that it leaves out. The one
       transient runs every path to the latest stop at the longest step,
       and the larger circuit takes longer to build.
     - low
     - None. Every arrival is within 0.03 ps of the decks a path.
     - Run L1 of reports/run-search-cost.md, test
       ``paths-one-deck-own-decks``.
     - no change

Found while building the cold corner
------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F24
     - At extracted ss_n40C_1v60, ebufn_8's table TE_B to Z
       three_state_disable, Z falling, transition, still missed one centre
       after its two refinement rounds: at a slew of 61.80 ps the direct
       run gives 59.8 ps and the table 54.7 ps (8.6 %, 5.1 ps), so the cell
       is left out of that library (run N1 of reports/run-cold-corner.md).
     - medium
     - None yet. The rounds stay as they are, and the cell stands on
       signoff/pending with the measured error.
     - Pending ``hd_extracted:liberty:sky130_fd_sc_hd__ebufn_8/ss_n40C_1v60/present``;
       the merge fails while that row is missing. On the mended extracted
       netlist the rounds pass, and signoff arcs miss by 8.6 % instead (run
       M5 of reports/run-extraction-once.md).
     - open
   * - F25
     - The test ``design-review-id-in-text-only`` named V6 in a row's text
       by editing a phrase that the table no longer held, so the edit
       changed nothing. The test still passed, because it had taken V6 out
       of the id column, and it no longer tested what its name says.
     - low
     - The test edits a phrase of V6's own row and fails when the edit
       changes nothing.
     - Test ``design-review-id-in-text-only``.
     - built
   * - F26
     - The Miller report's summary set only the two hot corners against
       tt_025C_1v80, so a cold corner's rows would reach its tables but not
       its summary.
     - low
     - The summary sets each hot corner and the cold one against tt.
     - Test ``miller-movement`` (a made-up cold corner's median difference
       and ratio, by hand).
     - built
   * - F27
     - Extracted netlists held each port net's couplings twice, between
       the nets and on VNB (inv_1 Y 681.69 against 388.90 aF).
     - high
     - ``vacap extract`` keeps each layout capacitor once; a net 1 % off
       the .ext fails.
     - Tests ``extract-capacitance-*``.
     - built
