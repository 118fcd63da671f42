# Timing with OpenSTA

# The timed-path gate: the longest path to each endpoint of
# sta/map_small.v (it has seven), timed by OpenSTA and run whole in
# ngspice. A path misses when the two arrivals differ by more than
# path_bound_pct of ngspice's.
set path_count 7
set path_bound_pct 10

# Every input port ramps with this transition (ns, the libraries' slew
# thresholds), and every output port carries this load (pF).
set input_transition 0.1
set output_load 0.005

# The STA study: its corner and netlist kind, the kit's drivers, and the
# largest fanout that a search grows one net to before it gives up.
set study_corner ss_100C_1v60
set study_kind extracted
set study_drivers {inv_1 nand2_1 buf_1}
set study_fanout_limit 400
# The prefix of every cell name in the study's copy of vacap's library,
# so that no cell name is also the kit's.
set study_prefix vacap_
