# Hand calculations in ngspice
source [file join [file dirname [info script]] common.tcl]

set tt_facts [vacap::liberty::header_facts [vacap::liberty::read_header \
  [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]

# A run of a made-up cell cap5f (tests/cases/cap5f.spice): an ideal 5 fF
# capacitor on A.
proc cap5f_run {} {
  set netlist [case_file cap5f.spice]
  set arcs [dict create inputs A outputs Y functions {Y A} \
              pins {A {states - switch {} hold -}} groups {}]
  return [dict create cell cap5f corner [vacap::config::corner tt_025C_1v80] kind plain \
            netlist $netlist ports [vacap::netlist::ports $netlist cap5f] \
            header sky130_fd_sc_hd__tt_025C_1v80.lib facts $::tt_facts arcs $arcs \
            vdd 1.80 cap_slew [vacap::config::cap_slew] models [vacap::config::kit_file models]]
}

test hand-cap-5fF {method 1 on an ideal 5 fF capacitor gives 5 fF within 0.5 %, both edges} -body {
  set dir [test_dir hand-cap-5fF]
  vacap::deck::write $dir [cap5f_run] capacitance
  set log [run_ngspice $dir char.cir]
  set rise [expr {[vacap::ngspice_log::value $log cap/A/rise/-] * 1e15}]
  set fall [expr {[vacap::ngspice_log::value $log cap/A/fall/-] * 1e15}]
  list [within_pct $rise 5.0 0.5] [within_pct $fall 5.0 0.5]
} -result {1 1}

# The input ramp through the point template, read back on the input itself
# (OUTNODE = INNODE): its lower-to-upper time is what the deck drives.
proc ramp_transition { facts index } {
  set index [vacap::fmt $index]
  set dir [test_dir hand-ramp-[string map {. _} [dict get $facts slew_derate_from_library]]]
  set run [dict replace [cap5f_run] facts $facts]
  vacap::deck::write $dir $run {}
  set group [dict create pin A output Y sense positive_unate states -]
  set table [dict create id A/Y/positive_unate/rise group $group edge rise cmax 0.1]
  set mapping [vacap::deck::point_mapping $run $table -]
  dict set mapping OUTNODE a
  write_case $dir point.cir [vacap::deck::fill [vacap::deck::template point.cir] $mapping]
  set text [vacap::read_text [file join $dir char.cir]]
  set text [string map [list "quit\n" "set sl = $index\nforeach ld 0.001\n  source point.cir\nend\nquit\n"] $text]
  write_case $dir char.cir $text
  set log [run_ngspice $dir char.cir]
  return [expr {[vacap::ngspice_log::value $log transition/A/Y/positive_unate/rise/-/$index/0.001] * 1e9}]
}

test hand-derate-075 {derate 0.75: an index of 1 ns ramps 0.75 ns from 20 to 80 %} -body {
  set facts [vacap::liberty::header_facts [vacap::liberty::read_file \
    [fixture_file sky130_fd_sc_hdll__tt_025C_1v80.header.lib]]]
  # hand calculation: lower-to-upper time = index x derate = 1.0 x 0.75
  within_pct [ramp_transition $facts 1.0] 0.75 0.5
} -result 1

test hand-derate-100 {derate 1.0 (hd): an index of 1 ns ramps 1 ns from 20 to 80 %} -body {
  within_pct [ramp_transition $::tt_facts 1.0] 1.0 0.5
} -result 1

test hand-maxcap-direct {inv_1's max_capacitance: a direct run at that load gives max_transition within 1 %} -body {
  set dir [test_dir hand-maxcap]
  vacap::cmd_netlist inv_1 -out [file join $dir inv_1.spice]
  vacap::cmd_arcs inv_1 -out [file join $dir inv_1.tcl]
  set run [vacap::deck::run_facts sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain \
             [file join $dir inv_1.spice] [file join $dir inv_1.tcl]]
  vacap::deck::write $dir $run maxcap
  set log [run_ngspice $dir char.cir]
  set cmax [dict get [vacap::deck::max_capacitance $run $log] Y]
  set cells [dict create sky130_fd_sc_hd__inv_1 [dict create arcs [dict get $run arcs] \
    netlist [file join $dir inv_1.spice] max_capacitance [dict create Y $cmax]]]
  lassign [vacap::maxcap_check::deck plain tt_025C_1v80 $cells] text facts
  set check [file join $dir check]
  file mkdir $check
  write_case $check check.cir $text
  write_case $check .spiceinit [vacap::read_text [vacap::config::kit_file spinit]]
  set direct [run_ngspice $check check.cir]
  lassign [vacap::maxcap_check::judge $cells $direct $facts] failures lines
  list $failures [expr {$cmax > 0.05 && $cmax < 0.5}]
} -result {0 1}

# A switching capacitance run starts at the longest stop of its pin's
# switching runs so far. The copy in the second folder starts each one at
# its own TSTOP again, as before that rule; the charge before the window
# closes is the same in both, so every figure must be too.
test hand-cap-switching-start {xnor3_1's capacitance runs starting at the pin's longest stop give every figure of runs that double from TSTOP, in fewer transients} -body {
  set dir [test_dir hand-cap-start]
  vacap::cmd_netlist xnor3_1 -out [file join $dir xnor3_1.spice]
  vacap::cmd_arcs xnor3_1 -out [file join $dir xnor3_1.tcl]
  set run [vacap::deck::run_facts sky130_fd_sc_hd__xnor3_1 tt_025C_1v80 plain \
             [file join $dir xnor3_1.spice] [file join $dir xnor3_1.tcl]]
  set logs {}
  foreach rule {pin own} {
    set sub [file join $dir $rule]
    file mkdir $sub
    vacap::deck::write $sub $run capacitance
    if { $rule eq "own" } {
      set text [vacap::read_text [file join $sub char.cir]]
      set blocks [lmap block [split [string map [list "\ndestroy all\n" "\ndestroy all\n\x01"] $text] \x01] {
        expr {[string match "*\nif 0 < 0.5\n*" $block] ?
              [string map [list "\nif vc_pin_tstop > vc_tstop\n" "\nif 0 * vc_pin_tstop > vc_tstop\n"] $block] : $block}
      }]
      write_case $sub char.cir [join $blocks ""]
    }
    puts "hand.test: ngspice on xnor3_1's capacitance runs, $rule start"
    lappend logs [run_ngspice $sub char.cir]
  }
  lassign $logs pin own
  set differ {}
  dict for {key value} $own {
    if { [string match cap/* $key] || [string match tstop/* $key] } {
      if { ![dict exists $pin $key] || [dict get $pin $key] ne $value } {
        lappend differ $key
      }
    }
  }
  set saved [expr {[dict get $own transients/capacitance] - [dict get $pin transients/capacitance]}]
  puts "hand.test: transients [dict get $own transients/capacitance] own start, [dict get $pin transients/capacitance] pin start"
  list [llength [dict keys $own cap/*]] $differ [expr {$saved > 0}]
} -result {48 {} 1}

# The Miller part by hand on tests/cases/miller_hand.spice: 2 fF to
# ground and 1 fF to an output Y that an ideal source of gain -1 drives
# through 1 kohm, Y loaded by the smallest load index (0.5 fF). Y = !A has
# no holding side state, so the deck runs A with Y free (Miller on) and
# with Y clamped at the rail it starts from.
#
# Miller on: Y lags its source by the time constant 1 kohm x 1.5 fF, so
# over the window from the ramp's start to 50 % (T = 83.33 ps) the 1 fF
# sees 2 sT - e(T), e(t) = R s (0.5 + 2) fF (1 - exp(-t / 1.5 ps)). That
# gives 4 - 1 x 2.5 ps / T x (1 - exp(-T / 1.5 ps)) = 3.970 fF.
# Clamped through the hold's 1 ohm, Y moves by 1/1001 of A's swing:
# 2 + 1 x (1 + 1/1001) = 3.001 fF. The Miller part is 0.969 fF, 24.41 %.
proc miller_hand_values {} {
  set window [expr {0.5 * 1.8 / (1.8 / 166.667)}]
  set on [expr {4.0 - 2.5 / $window * (1 - exp(-$window / 1.5))}]
  set held [expr {2.0 + 1.0 + 1.0 / 1001}]
  return [list $on $held [expr {$on - $held}] [expr {100.0 * ($on - $held) / $on}]]
}

test hand-miller-part {Miller on 3.970 fF, output clamped 3.001 fF, the part 0.969 fF and 24.4 %, within 1 %, both edges} -body {
  set dir [test_dir hand-miller-part]
  set netlist [case_file miller_hand.spice]
  set arcs [vacap::arcs::derive_from A {Y !A}]
  set run [dict create cell millerhand corner [vacap::config::corner tt_025C_1v80] kind plain \
             netlist $netlist ports [vacap::netlist::ports $netlist millerhand] \
             header sky130_fd_sc_hd__tt_025C_1v80.lib facts $::tt_facts arcs $arcs \
             vdd 1.80 cap_slew [vacap::config::cap_slew] models [vacap::config::kit_file models]]
  vacap::deck::write $dir $run capacitance
  set log [run_ngspice $dir char.cir]
  lassign [miller_hand_values] hand_on hand_held hand_part hand_pct
  set result {}
  foreach {edge clamp} {rise clamp:Y:1 fall clamp:Y:0} {
    set on [expr {[vacap::ngspice_log::value $log cap/A/$edge/-] * 1e15}]
    set held [expr {[vacap::ngspice_log::value $log cap/A/$edge/-/$clamp] * 1e15}]
    lappend result $edge [within_pct $on $hand_on 1.0] [within_pct $held $hand_held 1.0] \
      [within_pct [expr {$on - $held}] $hand_part 1.0] \
      [within_pct [expr {100.0 * ($on - $held) / $on}] $hand_pct 1.0]
  }
  set result
} -result {rise 1 1 1 1 fall 1 1 1 1}

# A refined table as the gather step takes it: one point, 60 ps measured
# from 20 to 80 %.
proc derated_transition { derate } {
  set table [dict create id A/Y/negative_unate/fall status ok edge fall \
               group [dict create pin A output Y sense negative_unate] states - \
               slews 0.1 loads 0.001 delay {{0.05}} transition {{0.060}} rounds 0 worst {}]
  lassign [vacap::gather::table_entry $table $derate build/run/x/char.cir] entry reason
  return [lindex [dict get $entry transition] 0 0]
}

test hand-derate-075-written {derate 0.75: a transition of 60 ps measured from 20 to 80 % is written as 80 ps (60 / 0.75, by hand), not 133.3 ps (60 / 0.6 / 0.75)} -body {
  within_pct [derated_transition 0.75] 0.080 0.01
} -result 1

test hand-derate-100-written {derate 1.0: the measured 60 ps is written as it is} -body {
  within_pct [derated_transition 1.0] 0.060 0.01
} -result 1

cleanupTests
