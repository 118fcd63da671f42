# Job control
source [file join [file dirname [info script]] common.tcl]

# The commands of make -n -B TARGET with the built list widened; -B prints
# every command, built or not.
proc make_commands { target cells } {
  puts "make.test: make -n -B $target with CELLS = $cells"
  return [exec make -n -B $target "CELLS=$cells" 2>@1]
}

proc named_cells { text cells } {
  set named {}
  foreach cell $cells {
    if { [regexp "\\m$cell\\M" $text] } {
      lappend named $cell
    }
  }
  return $named
}

test make-sample-own-cells {make sample names every cell of ci_sample and no other, with the built cells outside the sample and a made-up cell in the built list} -body {
  set sample [vacap::config::cell_list ci_sample]
  set outside [lmap cell [vacap::config::cell_list built] {expr {$cell in $sample ? [continue] : $cell}}]
  set text [make_commands sample [concat [vacap::config::cell_list built] made_up_9]]
  list [expr {[named_cells $text $sample] eq $sample}] [llength $outside] [named_cells $text [concat $outside made_up_9]]
} -result {1 2 {}}

test make-sample-libraries {the CI sample merges its own libraries under build/sample} -body {
  set text [make_commands sample [concat [vacap::config::cell_list built] made_up_9]]
  lsort [regexp -all -inline {build/sample/\S+/lib/\S+\.lib} $text]
} -result {build/sample/extracted/lib/ss_100C_1v60.lib build/sample/extracted/lib/ss_125C_1v60.lib build/sample/plain/lib/tt_025C_1v80.lib}

test make-libraries-every-built-cell {the main job's library names every cell of the built list, those outside the CI sample too} -body {
  set built [vacap::config::cell_list built]
  set text [make_commands build/plain/lib/tt_025C_1v80.lib $built]
  expr {[named_cells $text $built] eq $built}
} -result 1

test make-tables-after-maxcap {a tables run's deck waits for its cell's max_capacitance record} -body {
  set text [make_commands build/run/plain/tt_025C_1v80/inv_1/pin_A/ngspice.done [vacap::config::cell_list built]]
  set record [string first "maxcap-record build/run/plain/tt_025C_1v80/inv_1/maxcap" $text]
  set deck [string first "deck inv_1 tt_025C_1v80 plain -dir build/run/plain/tt_025C_1v80/inv_1/pin_A -run pin_A" $text]
  list [expr {$record >= 0}] [expr {$deck > $record}]
} -result {1 1}

test make-maxcap-check-left-out {the main job's max_capacitance check of a cell that vacap liberty left out says so and finishes its target} -body {
  set dir [test_dir make-maxcap-check-left-out]
  foreach name {Makefile bin lib config templates extract} {
    file link -symbolic [file join $dir $name] [file join $::root $name]
  }
  set cells [file join $dir build/extracted/tt_025C_1v80/cells]
  file mkdir $cells
  close [open [file join $cells ebufn_8.stamp] w]
  write_case $cells ebufn_8.missing "two methods disagree: made up for this test\n"
  set target build/maxcap_check/extracted/tt_025C_1v80/ebufn_8/check.done
  puts "make.test: make $target in $dir, its cell group left out"
  set text [exec make -C $dir -o build/extracted/tt_025C_1v80/cells/ebufn_8.stamp $target 2>@1]
  list [string match "*ebufn_8 not written, nothing to check*" $text] [file exists [file join $dir $target]]
} -result {1 1}

test make-tables-after-cut-maxcap {a tables run's goal still finds its max_capacitance record's rule when that run's deck was written and the run was cut short} -body {
  set dir [test_dir make-tables-after-cut-maxcap]
  foreach name {Makefile bin lib config templates extract} {
    file link -symbolic [file join $dir $name] [file join $::root $name]
  }
  set maxcap [file join $dir build/run/plain/tt_025C_1v80/inv_1/maxcap]
  file mkdir $maxcap
  close [open [file join $maxcap char.cir] w]
  puts "make.test: make -n -B a pin_A run in $dir, its cell's maxcap/char.cir alone written"
  set text [exec make -C $dir -n -B build/run/plain/tt_025C_1v80/inv_1/pin_A/ngspice.done 2>@1]
  expr {[string first "maxcap-record build/run/plain/tt_025C_1v80/inv_1/maxcap" $text] >= 0}
} -result 1

# A copy of the project's sources in dir, with the doubled-length patch
# applied to it.
proc patched_copy { dir } {
  foreach name {Makefile bin lib config templates extract tests} {
    file copy [file join $::root $name] [file join $dir $name]
  }
  puts "make.test: patch -p1 < tests/faults/doubled_length.patch in $dir"
  exec patch -d $dir -p1 -i [file join $::root tests faults doubled_length.patch] 2>@1
}

test make-fault-doubled-length-own-cell {make -n of the doubled-length fault's build, in a patched copy, names nand4b_2's own runs and no run of another cell} -body {
  set dir [test_dir make-fault-doubled-length]
  patched_copy $dir
  puts "make.test: make -n relib-nand4b2 in $dir"
  set text [exec make -C $dir -n relib-nand4b2 2>@1]
  set runs [regexp -all -inline {build/run/plain/tt_025C_1v80/[^/ ]+(?:/[^/ ]+)?} $text]
  set others [lsort -unique [lmap run $runs {expr {[string match */nand4b_2* $run] ? [continue] : $run}}]]
  set decks [regexp -all -inline {vacap deck (\S+) tt_025C_1v80 plain -dir (\S+)} $text]
  set own {}
  foreach {match cell folder} $decks {
    lappend own "$cell [file tail $folder]"
  }
  list $others [lsort $own]
} -result {{} {{nand4b_2 maxcap} {nand4b_2 nand4b_2} {nand4b_2 pin_A_N} {nand4b_2 pin_B} {nand4b_2 pin_C} {nand4b_2 pin_D}}}

test make-fault-doubled-length-netlist {the doubled-length patch applies to a clean copy and changes one line of nand4b_2's plain netlist: B's first device, 0.15 um to 0.30 um} -body {
  set dir [test_dir make-fault-doubled-length-netlist]
  patched_copy $dir
  set clean [file join $dir clean.spice]
  set patched [file join $dir patched.spice]
  vacap::cmd_netlist nand4b_2 -out $clean
  puts "make.test: vacap netlist nand4b_2 in the patched copy"
  exec tclsh [file join $dir bin vacap] netlist nand4b_2 -out $patched 2>@1
  set changed {}
  foreach a [split [vacap::read_text $clean] \n] b [split [vacap::read_text $patched] \n] {
    if { $a ne $b } {
      lappend changed $a $b
    }
  }
  set changed
} -result {{X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u} {X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u}}

cleanupTests
