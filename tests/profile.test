# CPU by phase
source [file join [file dirname [info script]] common.tcl]

# A run folder whose vacap.log holds the given marks, and GNU time's line
proc profile_run { name lines {cpu "20.00 1.00 80000"} } {
  set dir [test_dir profile-$name]
  write_case $dir vacap.log "[join $lines \n]\nvacap: transients = 40\n"
  write_case $dir cpu.txt "$cpu\n"
  return $dir
}

set marks {
  "vacap: ntran/capacitance/start = 0" "vacap: cpu/capacitance/start = 6.0"
  "vacap: ntran/capacitance/end = 10" "vacap: cpu/capacitance/end = 8.5"
  "vacap: ntran/stage1/screen/start = 10" "vacap: cpu/stage1/screen/start = 8.6"
  "vacap: ntran/stage1/screen/end = 25" "vacap: cpu/stage1/screen/end = 12.6"
  "vacap: ntran/stage2/round0/start = 25" "vacap: cpu/stage2/round0/start = 12.7"
  "vacap: ntran/stage2/round0/end = 40" "vacap: cpu/stage2/round0/end = 20.2"
}

puts "profile.test: phases of one run"

test profile-phases {phases by hand: load 6.0 s, capacitance 10 in 2.5 s, screen 15 in 4.0 s, round0 15 in 7.5 s, the rest 1.0 s} -body {
  lassign [vacap::report::run_phases [profile_run phases $marks]] sums transients total
  set out {}
  foreach phase {load capacitance screen round0 other} {
    lassign [dict get $sums $phase] n s
    lappend out $phase $n [format %.1f $s]
  }
  list $out $transients [format %.1f $total]
} -result {{load 0 6.0 capacitance 10 2.5 screen 15 4.0 round0 15 7.5 other 0 1.0} 40 21.0}

test profile-two-stages {a phase in two stages adds up} -body {
  set lines [concat $marks {
    "vacap: ntran/stage3/round0/start = 40" "vacap: cpu/stage3/round0/start = 20.3"
    "vacap: ntran/stage3/round0/end = 45" "vacap: cpu/stage3/round0/end = 20.8"}]
  lassign [vacap::report::run_phases [profile_run two $lines "25.00 0.00 80000"]] sums
  lassign [dict get $sums round0] n s
  list $n [format %.1f $s]
} -result {20 8.0}

test profile-grid-and-centres {the grid and the centres of a round are their own columns, and columns no run holds are left out} -body {
  set lines [concat [lrange $marks 0 7] {
    "vacap: ntran/stage2/grid0/start = 25" "vacap: cpu/stage2/grid0/start = 12.7"
    "vacap: ntran/stage2/grid0/end = 35" "vacap: cpu/stage2/grid0/end = 16.0"
    "vacap: ntran/stage3/centres0/start = 35" "vacap: cpu/stage3/centres0/start = 16.1"
    "vacap: ntran/stage3/centres0/end = 40" "vacap: cpu/stage3/centres0/end = 18.0"}]
  lindex [split [vacap::report::profile_text [list [profile_run grid-centres $lines]]] \n] 0
} -result {| run | transients | CPU s | load n / s | capacitance n / s | screen n / s | grid0 n / s | centres0 n / s | other n / s |}

test profile-unknown-phase {a phase that the profile has no column for fails, naming it} -body {
  set lines [concat [lrange $marks 0 7] {
    "vacap: ntran/stage2/grid9/start = 25" "vacap: cpu/stage2/grid9/start = 12.7"
    "vacap: ntran/stage2/grid9/end = 35" "vacap: cpu/stage2/grid9/end = 16.0"}]
  vacap::report::profile_text [list [profile_run unknown $lines]]
} -returnCodes error -match glob -result {profile: */profile-unknown: phase grid9 is none of *}

puts "profile.test: inputs that fail"

test profile-no-end {a start without its end fails, naming the mark} -body {
  vacap::report::run_phases [profile_run no-end [lrange $marks 0 end-2]]
} -returnCodes error -match glob -result {profile: */profile-no-end: cpu/stage2/round0/end is NOT_MEASURED}

test profile-no-marks {a log without marks fails} -body {
  vacap::report::run_phases [profile_run no-marks {}]
} -returnCodes error -match glob -result {profile: */profile-no-marks: no CPU marks in vacap.log}

test profile-garbled-cpu {a garbled cpu.txt fails} -body {
  vacap::report::run_phases [profile_run garbled-cpu $marks "Command exited with non-zero status 1"]
} -returnCodes error -match glob -result {profile: */cpu.txt does not read as user, system and memory: *}

test profile-missing-cpu {a run without cpu.txt fails} -body {
  set dir [profile_run missing-cpu $marks]
  file delete [file join $dir cpu.txt]
  vacap::report::run_phases $dir
} -returnCodes error -match glob -result {*no such file*cpu.txt}

cleanupTests
