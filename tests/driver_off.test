# The driver-off proof (lib/vacap/driver_off.tcl): the bound on the holding
# source's current, the level of TE_B against the shipped three_state
# function, the driver-on twin, and a missing or garbled input.
source [file join [file dirname [info script]] common.tcl]

set outs [dict create Z [list (A) (TE_B)]]
set bound $vacap::driver_off::bound

# A log of one run a pin and edge, as the deck prints it: TE_B high for the
# whole run, 1 nA driver off and 1 mA driver on. changes: key -> value
# (value "" removes the key).
proc proof_log { {changes {}} } {
  set log [dict create]
  foreach {pin state} {A TE_B:1/held:Z:0 Z A:0,TE_B:1} {
    foreach edge {rise fall} {
      set tail $pin/$edge/$state
      dict set log cap/$tail 4e-15
      dict set log off/$tail/level/TE_B/min 1.8
      dict set log off/$tail/level/TE_B/max 1.8
      dict set log off/$tail/current/Z/start 1e-9
      dict set log off/$tail/current/Z/end 2e-9
      dict set log on/$tail/current/Z/start 2e-11
      dict set log on/$tail/current/Z/end 1e-3
    }
  }
  dict for {key value} $changes {
    if { $value eq "" } {
      dict unset log $key
    } else {
      dict set log $key $value
    }
  }
  return $log
}

proc prove { log } {
  return [dict get [vacap::driver_off::prove $log $::outs 1.8] failures]
}

test driver-off-pins {the pins that must be driver off come from the function and three_state: A and Z, not TE_B} -body {
  vacap::driver_off::pins_off $outs
} -result {A Z Z Z}

test driver-off-pass {TE_B at its disable level, 2 nA off and 1 mA on: every run counts} -body {
  set r [vacap::driver_off::prove [proof_log] $outs 1.8]
  list [dict get $r failures] [dict get $r runs] [dict get $r off_max] [dict get $r on_min]
} -result {{} 4 2e-9 0.001}

test driver-off-current-past {a holding current just past the bound fails, naming the pin} -body {
  prove [proof_log [list off/A/rise/TE_B:1/held:Z:0/current/Z/end [expr {$bound * 1.001}]]]
} -match glob -result {{pin A, cap/A/rise/TE_B:1/held:Z:0: the source that holds Z carries * A, not below the bound 3e-05 A}}

test driver-off-current-inside {a holding current just inside the bound passes} -body {
  prove [proof_log [list off/A/rise/TE_B:1/held:Z:0/current/Z/start [expr {$bound * 0.999}]]]
} -result {}

test driver-off-current-both-ends {the larger of the start and end currents counts, in both orders} -body {
  list [vacap::driver_off::end_current {x/start 3e-6 x/end 2e-5} x] \
    [vacap::driver_off::end_current {x/start 2e-5 x/end 3e-6} x] \
    [vacap::driver_off::end_current {x/start -2e-5 x/end 3e-6} x]
} -result {2e-5 2e-5 2e-5}

test driver-off-twin-below {a driver-on twin at or below the bound fails: the bound does not separate} -body {
  prove [proof_log [list on/Z/fall/A:0,TE_B:1/current/Z/end $bound]]
} -match glob -result {{pin Z, cap/Z/fall/A:0,TE_B:1: the driver-on twin carries only * A, not above the bound *}}

test driver-off-driver-on {TE_B at its enable level: the driver is on, and the proof fails on A} -body {
  prove [proof_log {off/A/fall/TE_B:1/held:Z:0/level/TE_B/min 0 off/A/fall/TE_B:1/held:Z:0/level/TE_B/max 0}]
} -result {{pin A, cap/A/fall/TE_B:1/held:Z:0: the driver is on: TE_B at 0 V, and three_state ((TE_B)) is then 0}}

test driver-off-rail-share {TE_B 9.9 % below the supply is at its rail; 10.1 % below is not} -body {
  list [prove [proof_log {off/A/rise/TE_B:1/held:Z:0/level/TE_B/min 1.6218}]] \
    [prove [proof_log {off/A/rise/TE_B:1/held:Z:0/level/TE_B/min 1.6182}]]
} -result {{} {{pin A, cap/A/rise/TE_B:1/held:Z:0: TE_B moved between 1.6182 and 1.8 V, off its rails}}}

test driver-off-missing-level {a missing TE_B line fails} -body {
  prove [proof_log {off/Z/rise/A:0,TE_B:1/level/TE_B/max ""}]
} -result {{pin Z, cap/Z/rise/A:0,TE_B:1: the level of TE_B is not in the log}}

test driver-off-missing-current {a missing current line fails, never passes} -body {
  list [prove [proof_log {off/A/rise/TE_B:1/held:Z:0/current/Z/start ""}]] \
    [prove [proof_log {on/A/rise/TE_B:1/held:Z:0/current/Z/end ""}]]
} -result {{{pin A, cap/A/rise/TE_B:1/held:Z:0: the current of the source that holds Z is not in the log}} {{pin A, cap/A/rise/TE_B:1/held:Z:0: the driver-on twin's current is not in the log}}}

test driver-off-no-run {a pin with no capacitance run on an edge fails} -body {
  prove [proof_log {cap/A/fall/TE_B:1/held:Z:0 ""}]
} -result {{pin A, fall edge: no driver-off capacitance run}}

test driver-off-garbled-log {a garbled proof line fails the read} -body {
  vacap::ngspice_log::parse "vacap: off/A/rise/TE_B:1/held:Z:0/level/TE_B/min = high\n"
} -returnCodes error -match glob -result {*has no number: high}

test driver-off-command-fails {vacap driver-off on a run whose A ran with the driver on exits with the cell and pin} -body {
  set dir [test_dir driver-off-command]
  set run [dict create cell sky130_fd_sc_hd__ebufn_8 corner [vacap::config::corner tt_025C_1v80] \
             kind plain vdd 1.8]
  write_case $dir run.tcl "$run\n"
  set text ""
  dict for {key value} [proof_log {off/A/rise/TE_B:1/held:Z:1/level/TE_B/min 0 off/A/rise/TE_B:1/held:Z:1/level/TE_B/max 0
    cap/A/rise/TE_B:1/held:Z:1 4e-15}] {
    append text "vacap: $key = $value\n"
  }
  write_case $dir vacap.log $text
  list [catch {vacap::cmd_driver_off $dir} message] $message [file exists [file join $dir driver_off.tcl]]
} -match glob -result {1 {*sky130_fd_sc_hd__ebufn_8 at tt_025C_1v80, plain: FAIL*pin A, cap/A/rise/TE_B:1/held:Z:1: the driver is on*} 0}

test driver-off-command-nothing {a cell with no three-state output passes with nothing to prove} -body {
  set dir [test_dir driver-off-nothing]
  write_case $dir run.tcl "[dict create cell sky130_fd_sc_hd__inv_1 \
    corner [vacap::config::corner tt_025C_1v80] kind plain vdd 1.8]\n"
  write_case $dir vacap.log "vacap: cap/A/rise/- = 2e-15\n"
  vacap::cmd_driver_off $dir
  string trim [vacap::read_text [file join $dir driver_off.tcl]]
} -match glob -output {*no three-state output*} -result {*verdict PASS runs 0*}

test driver-off-free-runs-not-counted {A's runs with the driver on and Z free (the Miller report's) are not judged; with no held run left, A fails} -body {
  set log [proof_log {cap/A/rise/TE_B:0 4e-15 cap/A/fall/TE_B:0 4e-15}]
  set with [prove $log]
  dict unset log cap/A/rise/TE_B:1/held:Z:0
  list $with [prove $log]
} -result {{} {{pin A, rise edge: no driver-off capacitance run}}}

cleanupTests
