# The second method
source [file join [file dirname [info script]] common.tcl]

set tt_facts [vacap::liberty::header_facts [vacap::liberty::read_header \
  [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]

# A run of a made-up cell whose pin A is an ideal capacitor (tests/cases).
proc cap_run { name } {
  set netlist [case_file $name.spice]
  set arcs [dict create inputs A outputs Y functions {Y A} \
              pins {A {states - switch {} hold -}} groups {}]
  return [dict create cell $name corner [vacap::config::corner tt_025C_1v80] kind plain \
            netlist $netlist ports [vacap::netlist::ports $netlist $name] \
            header sky130_fd_sc_hd__tt_025C_1v80.lib facts $::tt_facts arcs $arcs \
            vdd 1.80 cap_slew [vacap::config::cap_slew] models [vacap::config::kit_file models]]
}

# Write and run the capacitance runs and the second method of a run.
proc method2_run { name run } {
  set dir [test_dir loadmatch-$name]
  vacap::deck::write $dir $run {capacitance method2}
  puts "loadmatch.test: ngspice on $name"
  return [list $dir [run_ngspice $dir char.cir]]
}

proc record_of { records key } {
  foreach record $records {
    if { [dict get $record key] eq $key } {
      return $record
    }
  }
  error "no record $key"
}

proc fF { pf } {
  return [expr {$pf * 1e3}]
}

################################################################
# The agreement bound.

test loadmatch-agree-inside-share {C2 4.99 % above and below C1 (2 fF) agrees} -body {
  list [lindex [vacap::loadmatch::agree 0.002 0.0020998] 1] [lindex [vacap::loadmatch::agree 0.002 0.0019002] 1]
} -result {AGREE AGREE}

test loadmatch-agree-past-share {C2 5.01 % above and below C1 (2 fF) disagrees} -body {
  list [lindex [vacap::loadmatch::agree 0.002 0.0021002] 1] [lindex [vacap::loadmatch::agree 0.002 0.0018998] 1]
} -result {METHODS_DISAGREE METHODS_DISAGREE}

test loadmatch-agree-inside-floor {C1 0.5 fF: 0.0499 fF either way agrees (the 0.05 fF floor)} -body {
  list [lindex [vacap::loadmatch::agree 0.0005 0.0005499] 1] [lindex [vacap::loadmatch::agree 0.0005 0.0004501] 1]
} -result {AGREE AGREE}

test loadmatch-agree-past-floor {C1 0.5 fF: 0.0501 fF either way disagrees} -body {
  list [lindex [vacap::loadmatch::agree 0.0005 0.0005501] 1] [lindex [vacap::loadmatch::agree 0.0005 0.0004499] 1]
} -result {METHODS_DISAGREE METHODS_DISAGREE}

test loadmatch-agree-error-sign {the error is 100 (C2 - C1) / C1} -body {
  list [format %.3f [lindex [vacap::loadmatch::agree 0.002 0.0021] 0]] \
    [format %.3f [lindex [vacap::loadmatch::agree 0.002 0.0019] 0]]
} -result {5.000 -5.000}

test loadmatch-agree-missing {a value NOT_MEASURED gives NOT_MEASURED, never an agreement} -body {
  list [vacap::loadmatch::agree NOT_MEASURED 0.002] [vacap::loadmatch::agree 0.002 NOT_MEASURED]
} -result {{NOT_MEASURED NOT_MEASURED} {NOT_MEASURED NOT_MEASURED}}

################################################################
# C2 from a log: the sweep, its inverse, and what fails.

# A made-up log of one pin edge: sweep points at 1, 2 and 4 fF, and the
# written state's delay.
proc sweep_log { delays pin_delay } {
  set log [dict create cap/A/rise/- 2e-15 method2/A/rise/driver 1 method2/A/rise/ramp 5e-10 \
             method2/A/rise/delay/- $pin_delay]
  foreach c {1e-15 2e-15 4e-15} d $delays {
    dict set log method2/A/rise/sweep/$c $d
  }
  dict set log cap/A/fall/- 2e-15
  return $log
}

proc sweep_record { log } {
  record_of [vacap::loadmatch::records [cap_run cap5f] $log] cap/A/rise/-
}

test loadmatch-records-inverse {C2 off the sweep's points, in its last interval: 3 fF} -body {
  set record [sweep_record [sweep_log {10e-12 20e-12 50e-12} 35e-12]]
  list [format %.4f [fF [dict get $record c2]]] [dict get $record verdict] [dict get $record driver]
} -result {3.0000 METHODS_DISAGREE inv_1}

test loadmatch-records-outside {a delay above the sweep fails, never a clamp} -body {
  set record [sweep_record [sweep_log {10e-12 20e-12 50e-12} 55e-12]]
  list [dict get $record c2] [dict get $record verdict] [dict get $record reason]
} -result {NOT_MEASURED NOT_MEASURED {interp: 55e-12 lies outside the sweep 10e-12 .. 50e-12}}

test loadmatch-records-not-monotone {a sweep that falls somewhere fails} -body {
  set record [sweep_record [sweep_log {10e-12 30e-12 25e-12} 20e-12]]
  list [dict get $record c2] [dict get $record verdict] [string match "interp: not monotone*" [dict get $record reason]]
} -result {NOT_MEASURED NOT_MEASURED 1}

test loadmatch-records-no-ramp {no input ramp within the search: NOT_MEASURED with the reason} -body {
  set log [sweep_log {10e-12 20e-12 50e-12} 15e-12]
  dict set log method2/A/rise/ramp NOT_MEASURED
  dict set log method2/A/rise/steps 16
  set record [sweep_record $log]
  list [dict get $record c2] [dict get $record reason]
} -result {NOT_MEASURED {no input ramp of inv_1 from 10 ps to 10 ns gives cap_slew within 1 % (the search stopped after 16 runs)}}

test loadmatch-records-garbled-sweep {a sweep point NOT_MEASURED fails the pin edge} -body {
  set log [sweep_log {10e-12 NOT_MEASURED 50e-12} 15e-12]
  dict get [sweep_record $log] reason
} -result {sweep point 2 fF NOT_MEASURED}

test loadmatch-sweep-caps {the sweep brackets every state by 1.25 and steps at most 1.1} -body {
  set caps [vacap::loadmatch::sweep_caps {0.002 0.003 NOT_MEASURED}]
  set steps [lmap a [lrange $caps 0 end-1] b [lrange $caps 1 end] {expr {$b / $a <= 1.1 + 1e-12}}]
  list [format %.5f [lindex $caps 0]] [format %.5f [lindex $caps end]] [lsort -unique $steps]
} -result {0.00160 0.00375 1}

################################################################
# ngspice runs.

test loadmatch-hand-5fF {method 2 on an ideal 5 fF capacitor gives 5 fF within 0.5 %, both edges} -body {
  lassign [method2_run cap5f [cap_run cap5f]] dir log
  set records [vacap::loadmatch::records [cap_run cap5f] $log]
  lmap edge {rise fall} {
    set record [record_of $records cap/A/$edge/-]
    list $edge [within_pct [fF [dict get $record c2]] 5.0 0.5] [dict get $record driver]
  }
} -result {{rise 1 inv_1} {fall 1 inv_1}}

test loadmatch-search-reached {the search gives the pin cap_slew within 1 % in at most 16 runs} -body {
  set log [vacap::ngspice_log::read [file join [file join $::root build tests loadmatch-cap5f] vacap.log]]
  lmap edge {rise fall} {
    set steps [dict get $log method2/A/$edge/steps]
    list [within_pct [expr {[dict get $log method2/A/$edge/slew] * 1e12}] 100.0 1.0] \
      [expr {$steps >= 1 && $steps <= 16}]
  }
} -result {{1 1} {1 1}}

test loadmatch-search-unreached {a HIGH that cannot reach cap_slew stops the search when it is reached and fails} -body {
  set dir [test_dir loadmatch-unreached]
  set run [cap_run cap5f]
  vacap::deck::write $dir $run {capacitance drivers}
  set vacap [file join $::root bin vacap]

  # Cut the search's first ramp and its HIGH to 20 ps in stage 2, as written
  write_case $dir cut.tcl {
    set f [open loadmatch2.cir]
    set text [read $f]
    close $f
    regsub -all -line {^let const\.vc_r = [-+0-9.e]+$} $text {let const.vc_r = 2e-11} text
    regsub -all -line {^(\s*)(if vc_next > |let vc_next = )1e-08$} $text {\1\22e-11} text
    set f [open loadmatch2.cir w]
    puts -nonewline $f $text
    close $f
  }
  set calls "shell tclsh $vacap loadmatch . 1\nsource loadmatch1.cir\nshell tclsh $vacap loadmatch . 2\n"
  append calls "shell tclsh cut.tcl\nsource loadmatch2.cir\nquit\n"
  set text [vacap::read_text [file join $dir char.cir]]
  write_case $dir char.cir [string map [list "quit\n" $calls] $text]
  set log [run_ngspice $dir char.cir]
  set record [record_of [vacap::loadmatch::records $run $log] cap/A/rise/-]
  list [dict get $log method2/A/rise/steps] [dict get $record c2] [dict get $record reason]
} -result {1 NOT_MEASURED {no input ramp of inv_1 from 10 ps to 10 ns gives cap_slew within 1 % (the search stopped after 1 runs)}}

test loadmatch-heavy-takes-inv-2 {a 12 fF pin, too heavy for inv_1 rising, takes inv_2, and C2 is 12 fF within 0.5 %} -body {
  lassign [method2_run cap12f [cap_run cap12f]] dir log
  set record [record_of [vacap::loadmatch::records [cap_run cap12f] $log] cap/A/rise/-]
  list [dict get $record driver] [within_pct [fF [dict get $record c2]] 12.0 0.5] \
    [expr {[dict get $log method2/A/rise/fast/1] > 100e-12}]
} -result {inv_2 1 1}

test loadmatch-too-heavy {a 1 pF pin fails by name: no driver up to inv_16} -body {
  lassign [method2_run cap1p [cap_run cap1p]] dir log
  set problems [vacap::loadmatch::problems [vacap::loadmatch::records [cap_run cap1p] $log]]
  string match "method 2 NOT_MEASURED: cap/A/rise/-: no reference driver up to inv_16*" [lindex $problems 0]
} -result 1

# A kit cell's netlist and arcs in dir, and its run at tt_025C_1v80 plain.
proc kit_run { dir cell } {
  vacap::cmd_netlist $cell -out [file join $dir $cell.spice]
  vacap::cmd_arcs $cell -out [file join $dir $cell.tcl]
  return [vacap::deck::run_facts [vacap::config::full_name $cell] tt_025C_1v80 plain \
            [file join $dir $cell.spice] [file join $dir $cell.tcl]]
}

# The other definitions at nand2_1 A rising, B high, in one deck of their
# own: the charge over the slew thresholds (20 to 80 %) of the 100 ps
# ideal ramp, and inv_1 driven by a 100 ps input ramp, its own edge at the
# pin, matched by the 50 % delay against ideal capacitors from 1.5 to
# 2.0 fF.
set ::other_definitions {* nand2_1 A rising, B high: two other definitions
.lib "MODELS" tt
.include "NETLIST"
.include "drivers.spice"
.option scale=1e-6
.option method=gear trtol=0.15 reltol=1e-4
.temp 25
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vin_a a 0 pulse(0 1.8 20p 166.667p 166.667p 1 2)
vin_b b 0 1.8
xdut a b vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand2_1
cl_y y 0 0.5f
vdrv drv_in 0 pulse(1.8 0 20p 100p 100p 1 2)
xdrv drv_in vgnd vnb vpb vpwr pin vacap_driver_inv_1
xload pin vpwr vgnd vnb vpb vpwr yl sky130_fd_sc_hd__nand2_1
cl_yl yl 0 0.5f
xref drv_in vgnd vnb vpb vpwr ref vacap_driver_inv_1
cref ref 0 1.5f
.control
set num_threads=1
tran 0.4p 400p
meas tran t20 when v(a)=0.36 rise=1
meas tran t80 when v(a)=1.44 rise=1
meas tran q integ i(vin_a) from=$&t20 to=$&t80
let c_slew = abs(q) / 1.08
echo "vacap: slew_window = $&c_slew" >> vacap.log
meas tran d_pin trig v(drv_in) val=0.9 fall=1 targ v(pin) val=0.9 rise=1
echo "vacap: own_edge/pin = $&d_pin" >> vacap.log
destroy all
foreach c 1.5e-15 1.6e-15 1.7e-15 1.8e-15 1.9e-15 2e-15
  alter cref = $c
  tran 0.4p 400p
  meas tran d_ref trig v(drv_in) val=0.9 fall=1 targ v(ref) val=0.9 rise=1
  echo "vacap: own_edge/sweep/$c = $&d_ref" >> vacap.log
  destroy all
end
quit
.endc
.end
}

test loadmatch-second-simulation {nand2_1 A rising, B high: method 2 within 3 % of 1.911 fF and method 1 of 1.900 fF; the slew window (2.210 fF) and inv_1's own edge (1.74 fF) fall outside those 3 %} -body {
  set dir [test_dir loadmatch-nand2]
  set run [kit_run $dir nand2_1]
  vacap::deck::write $dir $run {capacitance method2}
  puts "loadmatch.test: ngspice on nand2_1"
  set log [run_ngspice $dir char.cir]
  set record [record_of [vacap::loadmatch::records $run $log] cap/A/rise/B:1]
  set c1 [fF [dict get $record c1]]
  set c2 [fF [dict get $record c2]]

  # Run the other definitions in a deck of their own
  set other [file join $dir other]
  file mkdir $other
  file copy [file join $dir drivers.spice] [file join $dir .spiceinit] $other
  write_case $other other.cir [string map [list MODELS [dict get $run models] \
    NETLIST [dict get $run netlist]] $::other_definitions]
  set log [run_ngspice $other other.cir]
  set slew [expr {[dict get $log slew_window] * 1e15}]
  set caps {}
  set delays {}
  dict for {key value} $log {
    if { [regexp {^own_edge/sweep/(.*)$} $key -> c] } {
      lappend caps [expr {$c * 1e15}]
      lappend delays $value
    }
  }
  set own [vacap::interp::inverse $caps $delays [dict get $log own_edge/pin]]
  list [within_pct $c2 1.911 3] [within_pct $c1 1.900 3] \
    [within_pct $slew 2.210 3] [within_pct $slew 1.900 3] \
    [within_pct $own 1.74 3] [within_pct $own 1.911 3]
} -result {1 1 1 0 1 0}

test loadmatch-ebufn8-z {ebufn_8 Z at tt_025C_1v80 plain: the inverter drives Z with TE_B at the disable level and nothing holding Z, and C2 agrees with method 1} -body {
  set dir [test_dir loadmatch-ebufn8]
  set run [kit_run $dir ebufn_8]
  vacap::deck::write $dir $run {capacitance method2}
  puts "loadmatch.test: ngspice on ebufn_8"
  set log [run_ngspice $dir char.cir]
  set scripts [join [lmap stage {1 2 3 4} {vacap::read_text [file join $dir loadmatch$stage.cir]}] \n]
  set z [lmap record [vacap::loadmatch::records $run $log] {
    expr {[dict get $record pin] eq "Z" ? [dict get $record verdict] : [continue]}
  }]
  list [regexp -line {^alter rpin_z = 1$} $scripts] \
    [regexp -line {^alter @vin_te_b\[pulse\] = \[ 1\.80? 1\.80? 0 } $scripts] \
    [regexp -line {^alter @vhctl_z\[pulse\] = \[ 0 0 0 1p 1p 1 2 \]$} $scripts] \
    [lsort -unique $z] [llength $z]
} -result {1 1 1 AGREE 4}

################################################################
# vacap method2, the side-by-side report.

test loadmatch-report-table {the report gives each record's C1, C2, error and verdict, and the largest error} -body {
  set dir [test_dir loadmatch-report/plain/tt_025C_1v80/made_up]
  set record1 [dict create pin A edge rise key cap/A/rise/B:1 written 1 c1 0.002 c2 0.0021 \
                 error_pct 5.0 verdict AGREE driver inv_1 input_ramp_ps 700 reason ""]
  set record2 [dict replace $record1 key cap/A/rise/B:0 written 0 c1 0.001 c2 0.00094 error_pct -6.0 \
                 verdict METHODS_DISAGREE]
  write_case $dir meas.tcl [vacap::record_text "written by tests/loadmatch.test" \
    [dict create cell made_up_2 corner {name tt_025C_1v80} kind plain \
       method2 [list $record1 $record2] cost {capacitance_transients 8 capacitance_cpu_seconds 0.2 \
       method2_transients 60 method2_cpu_seconds 1.5}]]
  set md [file join [file dirname $dir] report.md]
  vacap::cmd_method2 -md $md -run "a test" $dir
  set text [vacap::read_text $md]
  list [regexp -line {^\| A \| rise \| B:0 \| 0 \| 1.0000 \| 0.9400 \| -6.00 \| METHODS_DISAGREE \| inv_1 \| 700 \|$} $text] \
    [string match "*Records: 1 AGREE, 1 not. Largest |error|: -6.00 %*" $text]
} -output "*1 records AGREE, 1 not*" -match glob -result {1 1}

test loadmatch-report-garbled {a run folder whose meas.tcl has no second method fails, naming it} -body {
  set dir [test_dir loadmatch-report-garbled]
  write_case $dir meas.tcl "cell made_up_2\nkind plain\n"
  vacap::cmd_method2 -md [file join $dir report.md] $dir
} -returnCodes error -match glob -result {method2: */meas.tcl holds no second method}

################################################################
# The CPU marks and the cost of each part.

test loadmatch-cpu-marks {a run's CPU marks are numbers, the end after the start, and the cost is their difference} -body {
  set log [vacap::ngspice_log::read [file join $::root build tests loadmatch-cap5f vacap.log]]
  set cost [vacap::liberty_write::cost $log]
  list [expr {[dict get $log cpu/capacitance/end] >= [dict get $log cpu/capacitance/start]}] \
    [expr {[dict get $log cpu/method2/end] >= [dict get $log cpu/method2/start]}] \
    [expr {abs([dict get $cost method2_cpu_seconds] - ([dict get $log cpu/method2/end] - [dict get $log cpu/method2/start])) < 0.006}] \
    [dict get $cost method2_transients] [expr {[dict get $cost capacitance_transients] == 2}]
} -match glob -result {1 1 1 * 1}

test loadmatch-cpu-mark-missing {a missing CPU mark makes that cost NOT_MEASURED, never 0} -body {
  set cost [vacap::liberty_write::cost [dict create cpu/method2/start 10.5 transients/method2 12]]
  list [dict get $cost method2_cpu_seconds] [dict get $cost method2_transients] \
    [dict get $cost capacitance_cpu_seconds] [dict get $cost capacitance_transients]
} -result {NOT_MEASURED 12 NOT_MEASURED NOT_MEASURED}

test loadmatch-cpu-mark-no-ngspice {vacap cpu-mark outside an ngspice run fails} -body {
  set dir [test_dir loadmatch-cpu-mark]
  vacap::cmd_cpu_mark $dir method2/start
} -returnCodes error -match glob -result {cpu-mark: no ngspice above process *}

cleanupTests
