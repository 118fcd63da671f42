# Second simulations of ebufn_8

# Decks written here, not through vacap's templates, against vacap's own
# deck at one point each (plain netlist, tt_025C_1v80). The second decks
# use ngspice's own integration (trapezoidal, default tolerances) with a
# 0.1 ps largest step, not vacap's gear options.
source [file join [file dirname [info script]] common.tcl]
set ::env(OMP_NUM_THREADS) 1

set ebufn8 sky130_fd_sc_hd__ebufn_8
set ebufn8_corner tt_025C_1v80

# The plain netlist and arcs of ebufn_8 in dir, as vacap writes them; the
# run that vacap's deck is written from.
proc ebufn8_run { dir } {
  set netlist [file join $dir ebufn_8.spice]
  set arcs [file join $dir ebufn_8.tcl]
  vacap::cmd_netlist ebufn_8 -out $netlist
  vacap::cmd_arcs ebufn_8 -out $arcs
  return [vacap::deck::run_facts $::ebufn8 $::ebufn8_corner plain $netlist $arcs]
}

################################################################
# The kit subcircuit, read from the plain netlist, and its output stage.

# {ports devices} of cell in the netlist at path: each device a list of
# words {NAME DRAIN GATE SOURCE BULK MODEL PARAMS...}. A line that is no
# four-terminal device (X or M) fails the read.
proc kit_subckt { path cell } {
  set text [vacap::netlist::subckt_text $path $cell]
  regsub -all {\n\+} $text " " text
  set lines [split $text \n]
  set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
  foreach port $ports {
    if { [string first = $port] >= 0 } {
      error "second deck: $path: $cell has parameters on its .subckt line: $port"
    }
  }
  set devices {}
  foreach line [lrange $lines 1 end] {
    set line [string trim $line]
    if { $line eq "" || [string match {[*]*} $line] } {
      continue
    }
    if { [regexp -nocase {^\.ends\M} $line] } {
      return [list $ports $devices]
    }
    set words [regexp -all -inline {\S+} $line]
    if { ![regexp -nocase {^[xm]} [lindex $words 0]] || [llength $words] < 6 \
           || [string first = [join [lrange $words 0 5]]] >= 0 } {
      error "second deck: $path: $cell: no four-terminal device: $line"
    }
    lappend devices $words
  }
  error "second deck: $path: $cell has no .ends"
}

# The output stage of cell: its kit subcircuit without the devices whose
# drain or source is a node of drivers (node -> the input pin whose
# inverter drives it), written as subcircuit name with those nodes as its
# last ports. Every device taken out must be gated by that node's pin,
# and each node must be driven and still gate a device that is left.
# Returns {text ports removed}: removed is node -> devices taken out.
proc output_stage { path cell name drivers } {
  lassign [kit_subckt $path $cell] ports devices
  set kept {}
  set removed [dict create]
  foreach device $devices {
    lassign $device id drain gate source
    set hit ""
    foreach node [dict keys $drivers] {
      if { $drain eq $node || $source eq $node } {
        set hit $node
      }
    }
    if { $hit eq "" } {
      lappend kept $device
      continue
    }
    if { $gate ne [dict get $drivers $hit] } {
      error "second deck: $cell: $id drives $hit but its gate is $gate, not [dict get $drivers $hit]"
    }
    dict lappend removed $hit $id
  }
  set used {}
  set gates {}
  foreach device $kept {
    lappend used {*}[lrange $device 1 4]
    lappend gates [lindex $device 2]
  }
  set stage_ports {}
  foreach port $ports {
    if { $port in $used } {
      lappend stage_ports $port
    }
  }
  foreach node [dict keys $drivers] {
    if { ![dict exists $removed $node] } {
      error "second deck: $cell: no device drives $node"
    }
    if { $node ni $gates } {
      error "second deck: $cell: $node gates no device of the output stage"
    }
    lappend stage_ports $node
  }
  set lines [list "* The output stage of $cell: its kit subcircuit (read from" \
               "* $path) without the devices whose drain or source is [join [dict keys $drivers] { or }]." \
               ".subckt $name [join $stage_ports]"]
  foreach device $kept {
    lappend lines [join $device]
  }
  lappend lines ".ends"
  return [list "[join $lines \n]\n" $stage_ports $removed]
}

################################################################
# Z's driver-off capacitance: a second deck with, for each A level and Z
# edge, the output stage alone and the whole kit subcircuit, Z driven
# straight by the ideal ramp of vacap's capacitance runs.

set z_deck {* Z's driver-off capacitance of CELL at CORNER, plain netlist: a second
* simulation written by tests/three_state_hand.test, not from vacap's
* templates. Each copy drives Z straight by an ideal ramp whose
* lower-to-upper slew-threshold time is CAP_SLEW ns; the charge is the
* source's current integrated between the instants the ramp crosses the
* thresholds (computed from the ramp: Z is the source's own node).
* stage: the output stage, a_116_47# held at !A, a_301_47# at 0, TE_B at
* VDD V; cell: the whole kit subcircuit, A and TE_B held.
.lib "MODELS" SECTION
.include "STAGE"
.include "NETLIST"
.option scale=1e-6
.temp TEMP

vvpwr vpwr 0 VDD
vvpb vpb 0 VDD
vvgnd vgnd 0 0
vvnb vnb 0 0
vte_b te_b 0 VDD
va_0 a_0 0 0
va_1 a_1 0 VDD
vn116_0 n116_0 0 VDD
vn116_1 n116_1 0 0
vn301 n301 0 0
COPIES

.control
set num_threads=1
tran TSTEP TSTOP 0 TMAX
FIGURES
quit
.endc
.end
}

# The Z runs of vacap's arcs record: {edge state} pairs, A:a,TE_B:1.
set z_runs {{rise A:0,TE_B:1} {fall A:0,TE_B:1} {rise A:1,TE_B:1} {fall A:1,TE_B:1}}

# The second deck's capacitance of each copy and run, in fF:
# {stage|cell} -> {edge state} -> C.
proc z_second { dir run stage_file stage_ports } {
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set corner [dict get $run corner]
  set td 20e-12
  set copies {}
  set figures {}
  set windows [dict create]
  set tend 0
  foreach zrun $::z_runs {
    lassign $zrun edge state
    set a [dict get [vacap::arcs::state_from_label $state] A]
    set lower [expr {[dict get $facts slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $facts slew_upper_threshold_pct_$edge] / 100.0}]
    set delay [expr {[dict get $facts input_threshold_pct_$edge] / 100.0}]
    set ramp [expr {[dict get $run cap_slew] * 1e-9 / ($upper - $lower)}]

    # Take the charge from the ramp's start to Z's delay threshold
    set t1 $td
    if { $edge eq "rise" } {
      lassign [list 0 $vdd] v1 v2
      set t2 [expr {$td + $delay * $ramp}]
      dict set windows $zrun [expr {$delay * $vdd}]
    } else {
      lassign [list $vdd 0] v1 v2
      set t2 [expr {$td + (1 - $delay) * $ramp}]
      dict set windows $zrun [expr {(1 - $delay) * $vdd}]
    }
    set tend [expr {max($tend, $td + $ramp)}]
    foreach kind {stage cell} {
      set tag ${kind}_[string index $edge 0]$a
      set z z_$tag
      lappend copies "vz_$tag $z 0 pwl(0 $v1 [ps $td] $v1 [ps [expr {$td + $ramp}]] $v2)"
      if { $kind eq "stage" } {
        set nodes [dict merge [supply_nodes] [dict create TE_B te_b Z $z \
                     a_116_47# n116_$a a_301_47# n301]]
        lappend copies [instance x$tag output_stage $stage_ports $nodes]
      } else {
        set nodes [dict merge [supply_nodes] [dict create A a_$a TE_B te_b Z $z]]
        lappend copies [instance x$tag [dict get $run cell] [dict get $run ports] $nodes]
      }
      lappend figures "let q_$tag = 1e30" \
        "meas tran q_$tag integ i(vz_$tag) from=[ps $t1] to=[ps $t2]" \
        "echo \"vacap: second/$kind/Z/$edge/$state/charge = \$&q_$tag\" >> vacap.log"
      if { $kind eq "cell" } {
        # How far the output of A's inverter moves in the whole cell.
        foreach {name fn} {lo min hi max} {
          lappend figures "let ${name}_$tag = 1e30" \
            "meas tran ${name}_$tag $fn v(x$tag.a_116_47#)" \
            "echo \"vacap: second/cell/Z/$edge/$state/a_116_47#/$fn = \$&${name}_$tag\" >> vacap.log"
        }
      }
    }
  }
  set deck [fill_deck $::z_deck [dict create \
    CELL [dict get $run cell] CORNER [dict get $corner name] CAP_SLEW [dict get $run cap_slew] \
    MODELS [dict get $run models] SECTION [dict get $corner section] \
    STAGE $stage_file NETLIST [dict get $run netlist] TEMP [dict get $corner temp] \
    VDD $vdd COPIES [join $copies \n] FIGURES [join $figures \n] \
    TSTEP 0.1p TMAX 0.1p TSTOP [ps [expr {$tend + 20e-12}]]]]
  set log [run_second $dir $deck]
  set result [dict create]
  foreach kind {stage cell} {
    foreach zrun $::z_runs {
      lassign $zrun edge state
      set q [second_figure $log second/$kind/Z/$edge/$state/charge]
      dict set result $kind $zrun [expr {abs($q) / [dict get $windows $zrun] * 1e15}]
    }
  }
  foreach zrun $::z_runs {
    lassign $zrun edge state
    foreach fn {min max} {
      dict set result a_116_47# $zrun $fn [second_figure $log second/cell/Z/$edge/$state/a_116_47#/$fn]
    }
  }
  return $result
}

# vacap's capacitance deck and the second deck, run once for the tests
# below: {vacap second ports removed}, vacap's values as {edge state} -> fF.
proc z_runs_once {} {
  if { [info exists ::z_result] } {
    return $::z_result
  }
  set dir [test_dir hand-ebufn8-z]
  set run [ebufn8_run $dir]
  set record {}
  foreach cap_run [dict get $run arcs cap_runs Z] {
    lassign $cap_run edge state hold
    lappend record [list $edge $state]
  }
  if { $record ne $::z_runs } {
    error "arcs of ebufn_8: Z's capacitance runs are $record, not $::z_runs"
  }
  vacap::deck::write $dir $run capacitance
  set log [run_ngspice $dir char.cir]
  set vacap [dict create]
  foreach zrun $::z_runs {
    lassign $zrun edge state
    set key cap/Z/$edge/$state
    set v [vacap::ngspice_log::value $log $key]
    if { ![vacap::ngspice_log::measured $v] } {
      error "vacap's deck: $key NOT_MEASURED"
    }
    dict set vacap $zrun [expr {$v * 1e15}]
  }
  set second [file join $dir second]
  file mkdir $second
  lassign [output_stage [dict get $run netlist] $::ebufn8 output_stage \
             [dict create a_116_47# A a_301_47# TE_B]] text ports removed
  set stage_file [write_case $second output_stage.spice $text]
  set values [z_second $second $run $stage_file $ports]
  set ::z_result [list $vacap $values $ports $removed]
  puts "ebufn_8 Z driver-off capacitance (fF), vacap / stage / cell;\
        (vacap - stage) / stage; a_116_47# in the cell, lowest and highest (V):"
  foreach zrun $::z_runs {
    set stage [dict get $values stage $zrun]
    puts [format "  %-4s %-15s %.4f / %.4f / %.4f  %+.2f %%  %.3f %.3f" {*}$zrun \
            [dict get $vacap $zrun] $stage [dict get $values cell $zrun] \
            [expr {100 * [rel [dict get $vacap $zrun] $stage]}] \
            [dict get $values a_116_47# $zrun min] [dict get $values a_116_47# $zrun max]]
  }
  return $::z_result
}

# Bound: 13 %, set on the slew window that method 1 used before and kept
# for the delay window. Measured in this test's run on 2026-12-20 with the
# delay window (ngspice 45, tt_025C_1v80, plain), in fF, vacap's deck /
# the output stage alone / the whole cell, (vacap - stage) / stage, and
# a_116_47# in the whole cell, lowest and highest:
#   rise A:0  12.7233 / 13.8090 / 12.7196   -7.86 %   1.800  1.950 V
#   fall A:0   4.3864 /  4.7450 /  4.3852   -7.56 %   1.611  1.800 V
#   rise A:1   4.3518 /  4.4771 /  4.3510   -2.80 %   0.000  0.098 V
#   fall A:1  16.4131 / 16.6489 / 16.4093   -1.42 %  -0.076  0.000 V
# The difference is the input inverter of A, not the deck: in the whole
# cell a_116_47# moves by up to 0.19 V during Z's ramp, which an ideal
# source does not. On the slew window the same comparison gave +9.05,
# -12.55, -12.53 and +7.08 %.
# What this does not establish: a 13 % bound catches a factor of 2 (the
# test checks that doubled and halved values fall outside), but it is the
# whole-cell comparison below that pins each value to its own edge.
test hand-ebufn8-z-output-stage {ebufn_8 Z driver-off capacitance: vacap's deck against the output stage alone (a_116_47#, a_301_47#, TE_B held ideal), each of four values within 13 %; doubled and halved values fall outside} -body {
  lassign [z_runs_once] vacap second ports removed
  set within {}
  set doubled {}
  set halved {}
  foreach zrun $::z_runs {
    set v [dict get $vacap $zrun]
    set s [dict get $second stage $zrun]
    lappend within [expr {abs([rel $v $s]) <= 0.13}]
    lappend doubled [expr {abs([rel [expr {2 * $v}] $s]) <= 0.13}]
    lappend halved [expr {abs([rel [expr {$v / 2}] $s]) <= 0.13}]
  }
  list $ports [dict map {node ids} $removed {llength $ids}] $within $doubled $halved
} -result {{TE_B VGND VNB VPB VPWR Z a_116_47# a_301_47#} {a_116_47# 4 a_301_47# 2} {1 1 1 1} {0 0 0 0} {0 0 0 0}}

# Bound: 1 %. Measured in this test's run on 2026-12-20 (figures above):
# vacap's deck against the whole kit subcircuit with Z driven straight (no
# switch, no load, trapezoidal at a 0.1 ps largest step) differs by
# +0.029 %, +0.027 %, +0.018 % and +0.023 %. The two edges of one state
# lie 190 % (A:0) and 277 % (A:1) apart in the delay window, so that
# vacap's rise and fall swapped would fail; the test checks that too. What
# this does not establish: that the hold's switch and load of vacap's deck
# are right at other cells, corners or slews; one point a value only.
test hand-ebufn8-z-whole-cell {ebufn_8 Z driver-off capacitance: vacap's deck against the whole kit subcircuit with Z driven straight, each of four values within 1 %; swapped edges fall outside} -body {
  lassign [z_runs_once] vacap second
  set within {}
  set swapped {}
  foreach zrun $::z_runs {
    lassign $zrun edge state
    set other [list [expr {$edge eq "rise" ? "fall" : "rise"}] $state]
    lappend within [expr {abs([rel [dict get $vacap $zrun] [dict get $second cell $zrun]]) <= 0.01}]
    lappend swapped [expr {abs([rel [dict get $vacap $other] [dict get $second cell $zrun]]) <= 0.01}]
  }
  list $within $swapped
} -result {{1 1 1 1} {0 0 0 0}}

# The output stage is built from the kit netlist or not at all: a device
# on a driven node gated by the other pin, and a node that nothing
# drives, fail.
proc stage_case { dir name lines drivers } {
  set path [write_case $dir $name.spice \
    ".subckt cut A TE_B VGND VNB VPB VPWR Z\n[join $lines \n]\n.ends\n"]
  output_stage $path cut cut_stage $drivers
}

# The made-up cell's device lines (tests/cases/stage_cut.spice).
set cut_lines [lsearch -all -inline -regexp \
  [split [vacap::read_text [case_file stage_cut.spice]] \n] {^X}]

test hand-ebufn8-stage-wrong-gate {a device on n1 gated by TE_B where A drives n1 fails the output stage} -body {
  set dir [test_dir hand-ebufn8-stage-cases]
  stage_case $dir wrong_gate [lreplace $::cut_lines 1 1 \
    {X2 VGND TE_B n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}] \
    [dict create n1 A n2 TE_B]
} -returnCodes error -match glob -result {*X2 drives n1 but its gate is TE_B, not A}

test hand-ebufn8-stage-undriven-node {a node that no device drives fails the output stage} -body {
  set dir [test_dir hand-ebufn8-stage-cases]
  stage_case $dir undriven [lmap i {0 1 3} {lindex $::cut_lines $i}] [dict create n1 A n2 TE_B]
} -returnCodes error -match glob -result {*no device drives n2}

test hand-ebufn8-stage-cut {the made-up cell's stage keeps X4 and X5, with n1 and n2 as ports} -body {
  set dir [test_dir hand-ebufn8-stage-cases]
  lassign [stage_case $dir cut $::cut_lines [dict create n1 A n2 TE_B]] text ports removed
  list $ports $removed [regexp -all -line {^X} $text]
} -result {{VGND VNB VPB VPWR Z n1 n2} {n1 {X1 X2} n2 X3} 2}

################################################################
# The three_state_disable delay of TE_B to Z at one slew.

set disable_deck {* three_state_disable of CELL at CORNER, plain netlist, TE_B to Z: a
* second simulation written by tests/three_state_hand.test, not from
* vacap's templates. Z is held straight by an ideal source at VHALF V
* (vdd/2), no switch; TE_B rises from 0 to VDD V in RAMP, starting at TD.
* Copy 0 holds A at 0 (Liberty's rise table, 0 to Z), copy 1 at VDD V
* (fall, 1 to Z). Printed: the source's current at t=0 and the instant it
* has first fallen to half of that.
.lib "MODELS" SECTION
.include "NETLIST"
.option scale=1e-6
.temp TEMP

vvpwr vpwr 0 VDD
vvpb vpb 0 VDD
vvgnd vgnd 0 0
vvnb vnb 0 0
vte_b te_b 0 pwl(0 0 TD 0 TEND VDD)
va_0 a_0 0 0
va_1 a_1 0 VDD
vz_0 z_0 0 VHALF
vz_1 z_1 0 VHALF
COPIES

.control
set num_threads=1
tran TSTEP TSTOP 0 TMAX
FIGURES
quit
.endc
.end
}

set disable_slew 0.122474

# The second deck's delay of each A level, in ps, and the current at t=0
# in mA: {A:0 {delay current} A:1 {...}}.
proc disable_second { dir run slew } {
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set corner [dict get $run corner]
  set td 50e-12
  set lower [expr {[dict get $facts slew_lower_threshold_pct_rise] / 100.0}]
  set upper [expr {[dict get $facts slew_upper_threshold_pct_rise] / 100.0}]
  set ramp [expr {$slew * 1e-9 * [dict get $facts slew_derate_from_library] / ($upper - $lower)}]
  set copies {}
  set figures {}
  foreach a {0 1} {
    set nodes [dict merge [supply_nodes] [dict create A a_$a TE_B te_b Z z_$a]]
    lappend copies [instance x$a [dict get $run cell] [dict get $run ports] $nodes]
    lappend figures "let i0_$a = i(vz_$a)\[0\]" "let half_$a = i0_$a / 2" \
      "let t_$a = 1e30" "meas tran t_$a when i(vz_$a)=\$&half_$a cross=1" \
      "echo \"vacap: second/disable/A:$a/current = \$&i0_$a\" >> vacap.log" \
      "echo \"vacap: second/disable/A:$a/half = \$&t_$a\" >> vacap.log"
  }
  set deck [fill_deck $::disable_deck [dict create \
    CELL [dict get $run cell] CORNER [dict get $corner name] \
    MODELS [dict get $run models] SECTION [dict get $corner section] \
    NETLIST [dict get $run netlist] TEMP [dict get $corner temp] \
    VDD $vdd VHALF [expr {$vdd / 2.0}] TD [ps $td] TEND [ps [expr {$td + $ramp}]] \
    RAMP [ps $ramp] COPIES [join $copies \n] FIGURES [join $figures \n] \
    TSTEP 0.1p TMAX 0.1p TSTOP [ps [expr {$td + $ramp + 500e-12}]]]]
  set log [run_second $dir $deck]
  # TE_B's 50 % crossing, from the ramp itself.
  set t_in [expr {$td + 0.5 * $ramp}]
  set result [dict create]
  foreach a {0 1} {
    set t [second_figure $log second/disable/A:$a/half]
    set i0 [second_figure $log second/disable/A:$a/current]
    dict set result A:$a [list [expr {($t - $t_in) * 1e12}] [expr {$i0 * 1e3}]]
  }
  return $result
}

# Bound: 2 % or 1 ps, whichever is larger. Measured in this test's run on
# 2026-12-20 (ngspice 45, tt_025C_1v80, plain, slew index 0.122474 ns),
# vacap's deck / the second deck: rise (A:0, 0 to Z) 63.676 / 63.721 ps,
# fall (A:1, 1 to Z) -30.784 / -30.819 ps; the source's current at t=0
# -1.274 and 0.427 mA. The fall delay is negative in both decks: the
# pull-up's current halves while TE_B is still below its 50 % level. The
# edges differ by 94 ps, so a swapped edge fails; the test checks that
# they differ by more than the bound in each deck. What this does not
# establish: the transition of the disable table, other slews, corners
# or kinds; and whether Liberty's readers take the negative fall delay
# as written (not run here).
test hand-ebufn8-disable-second-deck {ebufn_8 three_state_disable TE_B to Z at 0.122474 ns: vacap's deck against a second deck, Z held straight at vdd/2, within 2 % or 1 ps; rise and fall differ by more than that} -body {
  set dir [test_dir hand-ebufn8-disable]
  set run [ebufn8_run $dir]
  vacap::deck::write $dir $run {}
  set group ""
  foreach g [dict get $run arcs three_state_groups] {
    if { [dict get $g pin] eq "TE_B" && [dict get $g type] eq "three_state_disable" } {
      set group $g
    }
  }
  if { $group eq "" } {
    error "arcs of ebufn_8: no three_state_disable group of TE_B"
  }
  set sources {}
  set states {}
  foreach edge {rise fall} {
    if { [llength [dict get $group $edge]] != 1 } {
      error "arcs of ebufn_8: disable $edge has side states [dict get $group $edge], not one"
    }
    set state [lindex [dict get $group $edge] 0]
    lappend states $edge $state
    set table [dict create id [vacap::grid::table_id $group $edge] group $group edge $edge]
    write_case $dir disable_$edge.cir [vacap::deck::point_script $run $table $state]
    lappend sources "source disable_$edge.cir"
  }
  set text [vacap::read_text [file join $dir char.cir]]
  set with [string map [list "\nquit\n" "\nset sl = $::disable_slew\n[join $sources \n]\nquit\n"] $text]
  if { $with eq $text } {
    error "char.cir of ebufn_8 has no quit line"
  }
  write_case $dir char.cir $with
  set log [run_ngspice $dir char.cir]
  set second_dir [file join $dir second]
  file mkdir $second_dir
  set second [disable_second $second_dir $run $::disable_slew]
  set vacap [dict create]
  set within {}
  foreach {edge state} $states {
    set key delay/[vacap::grid::table_id $group $edge]/$state/$::disable_slew/-
    set v [vacap::ngspice_log::value $log $key]
    if { ![vacap::ngspice_log::measured $v] } {
      error "vacap's deck: $key NOT_MEASURED"
    }
    dict set vacap $edge [expr {$v * 1e12}]
    lassign [dict get $second $state] d i0
    dict set second $edge $d
    puts [format "ebufn_8 disable %s (%s): vacap %.3f ps, second deck %.3f ps (%.3f mA at t=0)" \
            $edge $state [dict get $vacap $edge] $d $i0]
    lappend within [expr {abs([dict get $vacap $edge] - $d) <= max(0.02 * abs($d), 1.0)}]
  }
  # A swapped edge shows: the two tables differ by more than the bound, in
  # both decks.
  set differ {}
  foreach which [list $vacap $second] {
    set r [dict get $which rise]
    set f [dict get $which fall]
    lappend differ [expr {abs($r - $f) > max(0.02 * max(abs($r), abs($f)), 1.0)}]
  }
  list $states $within $differ
} -result {{rise A:0 fall A:1} {1 1} {1 1}}

# A load left on Z by the point before must not move a disable point: the
# script sets Z's load itself. Before it did, the rise delay at this slew
# read 64.04 ps after a point at max_capacitance and 63.68 ps after one at
# the smallest load.
test hand-ebufn8-disable-load-left {a disable point gives the same delay after a point that left 150 fF on Z as after none} -body {
  set dir [test_dir hand-ebufn8-disable-load]
  set run [ebufn8_run $dir]
  vacap::deck::write $dir $run circuit
  foreach g [dict get $run arcs three_state_groups] {
    if { [dict get $g pin] eq "TE_B" && [dict get $g type] eq "three_state_disable" } {
      set group $g
    }
  }
  set state [lindex [dict get $group rise] 0]
  set table [dict create id [vacap::grid::table_id $group rise] group $group edge rise]
  write_case $dir disable_rise.cir [vacap::deck::point_script $run $table $state]
  set text [vacap::read_text [file join $dir char.cir]]
  set load [vacap::deck::load_name Z]
  set key delay/[dict get $table id]/$state/$::disable_slew/-
  set runs [join [list "set sl = $::disable_slew" "source disable_rise.cir" \
    "alter $load = 150f" "source disable_rise.cir"] \n]
  write_case $dir char.cir [string map [list "\nquit\n" "\n$runs\nquit\n"] $text]
  # Read the log's lines whole: the key is logged twice, and the log
  # reader refuses a key with two values
  set here [pwd]
  cd $dir
  set status [catch {exec ngspice -b char.cir > ngspice.log 2>@1} message]
  cd $here
  if { $status } {
    error "ngspice failed in $dir: $message"
  }
  set values [regexp -all -inline -line "^vacap: [string map {/ \\/ . \\.} $key] = (\\S+)\$" \
                [vacap::read_text [file join $dir vacap.log]]]
  if { [llength $values] != 4 } {
    error "vacap.log of $dir holds [expr {[llength $values] / 2}] lines of $key, not 2"
  }
  lassign $values - first - second
  puts [format "ebufn_8 disable rise: %.4f ps with nothing before, %.4f ps after 150 fF" [expr {$first * 1e12}] [expr {$second * 1e12}]]
  expr {abs($first - $second) < 0.01e-12}
} -result 1

cleanupTests
