# The cold corner by a second simulation
source [file join [file dirname [info script]] common.tcl]
set ::env(OMP_NUM_THREADS) 1

set cold_corner ss_n40C_1v60

# Build inv_1 at the cold corner, plain, through vacap's own commands in
# dir: its runs as make runs them, then the written cell group.
proc cold_inv1_library { dir } {
  set corner $::cold_corner
  set netlist [file join $dir sky130_fd_sc_hd__inv_1.spice]
  set arcs [file join $dir inv_1.tcl]
  vacap::cmd_netlist inv_1 -out $netlist
  vacap::cmd_arcs inv_1 -out $arcs

  # Run max_capacitance, the capacitance run and the tables of A
  foreach {run folder} {maxcap maxcap capacitance . pin_A pin_A} {
    set runs [file normalize [file join $dir $folder]]
    puts "cold_corner.test: ngspice on inv_1 $run at $corner"
    vacap::cmd_deck inv_1 $corner plain -netlist $netlist -arcs $arcs -dir $runs -run $run
    run_ngspice $runs char.cir
    vacap::cmd_corner_proof $runs
    if { $run eq "maxcap" } {
      vacap::cmd_maxcap_record $runs
    }
  }
  vacap::cmd_driver_off $dir

  # Write the cell group
  set meas [file join $dir meas.tcl]
  vacap::cmd_measure $dir -out $meas
  set lib [file join $dir cells inv_1.lib]
  vacap::cmd_liberty $meas -out $lib
  return $lib
}

# rise_capacitance and fall_capacitance of pin of cell in a written
# Liberty, in fF.
proc written_capacitance { lib cell pin } {
  set groups [vacap::maxcap_check::cell_groups $lib]
  if { [llength $groups] != 1 || [vacap::liberty::name [lindex $groups 0]] ne $cell } {
    error "$lib: not the cell group of $cell alone"
  }
  set group [vacap::liberty::group [lindex $groups 0] pin $pin]
  set result [dict create]
  foreach edge {rise fall} {
    dict set result $edge [expr {[vacap::liberty::number $group ${edge}_capacitance] * 1e3}]
  }
  return $result
}

set inv1_deck {* inv_1 A at CORNER, plain netlist: a second simulation written by
* tests/cold_corner.test, not from vacap's templates. A is driven straight
* by an ideal ramp whose lower-to-upper slew-threshold time is CAP_SLEW ns,
* and Y carries LOAD. The charge from the ramp's start to A's delay
* threshold over the voltage swept is the pin's capacitance.
.lib "MODELS" SECTION
.include "NETLIST"
.option scale=1e-6
.temp TEMP

vvpwr vpwr 0 VDD
vvpb vpb 0 VDD
vvgnd vgnd 0 0
vvnb vnb 0 0
va_rise a_rise 0 pwl(0 0 TD 0 TEND VDD)
va_fall a_fall 0 pwl(0 VDD TD VDD TEND 0)
INSTANCES
cy_rise y_rise 0 LOAD
cy_fall y_fall 0 LOAD

.control
set num_threads=1
tran 0.1p TSTOP 0 0.1p
FIGURES
quit
.endc
.end
}

# The second deck's capacitance of A on each edge, in fF.
proc inv1_second { dir } {
  set corner [vacap::config::corner $::cold_corner]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib [dict get $corner header]]]]
  set cell sky130_fd_sc_hd__inv_1
  set netlist [file join $dir $cell.spice]
  set ports [vacap::netlist::ports $netlist $cell]
  set vdd [dict get $corner vdd]
  set td 20e-12

  # Size the ramp from the header's thresholds
  set instances {}
  set figures {}
  set windows [dict create]
  foreach edge {rise fall} {
    set lower [expr {[dict get $facts slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $facts slew_upper_threshold_pct_$edge] / 100.0}]
    set delay [expr {[dict get $facts input_threshold_pct_$edge] / 100.0}]
    set ramp [expr {[vacap::config::cap_slew] * 1e-9 / ($upper - $lower)}]

    # Close the window where A crosses its delay threshold
    set swept [expr {$edge eq "rise" ? $delay : 1 - $delay}]
    dict set windows $edge [expr {$swept * $vdd}]
    set close [expr {$td + $swept * $ramp}]
    set nodes [dict merge [supply_nodes] [dict create A a_$edge Y y_$edge]]
    lappend instances [instance x_$edge $cell $ports $nodes]
    lappend figures "let q_$edge = 1e30" \
      "meas tran q_$edge integ i(va_$edge) from=[ps $td] to=[ps $close]" \
      "echo \"vacap: second/A/$edge/charge = \$&q_$edge\" >> vacap.log"
  }

  # Run the deck
  set deck [fill_deck $::inv1_deck [dict create \
    CORNER [dict get $corner name] CAP_SLEW [vacap::config::cap_slew] \
    MODELS [vacap::config::kit_file models] SECTION [dict get $corner section] \
    NETLIST $netlist TEMP [dict get $corner temp] VDD $vdd \
    TD [ps $td] TEND [ps [expr {$td + $ramp}]] TSTOP [ps [expr {$td + $ramp + 20e-12}]] \
    LOAD [expr {$vacap::grid::load_min * 1e-12}] \
    INSTANCES [join $instances \n] FIGURES [join $figures \n]]]
  puts "cold_corner.test: ngspice on the second deck of inv_1 A"
  set log [run_second [file join $dir second] $deck]
  set result [dict create]
  foreach edge {rise fall} {
    dict set result $edge [expr {abs([second_figure $log second/A/$edge/charge]) \
                                   / [dict get $windows $edge] * 1e15}]
  }
  return $result
}

# Both runs once, for the tests below: {written second}, edge -> fF.
proc inv1_once {} {
  if { ![info exists ::inv1_result] } {
    set dir [test_dir cold-corner-inv1]
    set lib [cold_inv1_library $dir]
    file mkdir [file join $dir second]
    set written [written_capacitance $lib sky130_fd_sc_hd__inv_1 A]
    set second [inv1_second $dir]
    puts "cold_corner.test: inv_1 A written $written, second deck $second (fF)"
    set ::inv1_result [list $written $second]
  }
  return $::inv1_result
}

test cold-inv1-a-second-simulation {inv_1 A at ss_n40C_1v60 plain: the written rise_capacitance and fall_capacitance each within 1 % of a second simulation, an ideal ramp into the whole kit subcircuit} -body {
  lassign [inv1_once] written second
  lmap edge {rise fall} {
    expr {abs([rel [dict get $written $edge] [dict get $second $edge]]) <= 0.01}
  }
} -result {1 1}

test cold-inv1-a-swapped-edges {the same second simulation holds the written values apart: rise against fall, fall against rise and either one doubled fall outside 1 %} -body {
  lassign [inv1_once] written second
  set outside {}
  foreach {edge other} {rise fall fall rise} {
    lappend outside [expr {abs([rel [dict get $written $other] [dict get $second $edge]]) > 0.01}]
    lappend outside [expr {abs([rel [expr {2 * [dict get $written $edge]}] [dict get $second $edge]]) > 0.01}]
  }
  set outside
} -result {1 1 1 1}

test cold-inv1-written-corner {the cell group was written at -40 C: its corner proof read -40 on the deck and on every TEMP line} -body {
  set dir [file join $::root build tests cold-corner-inv1]
  inv1_once
  set record [vacap::corner_proof::read_record [file join $dir corner_proof.tcl]]
  set temps {}
  foreach check [dict get $record checks] {
    if { [dict get $check name] in {deck/temp ngspice/temp} } {
      lappend temps [dict get $check name] [dict get $check verdict]
    }
  }
  list [dict get $record corner] [dict get $record verdict] $temps
} -result {ss_n40C_1v60 PASS {deck/temp PASS ngspice/temp PASS}}

cleanupTests
