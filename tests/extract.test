# vacap extract: Magic's R and C extraction of the kit's layout, compared
# with the kit's subcircuit by ports (in order) and by devices (model and
# size); a difference or a missing input fails with the cell's name.
source [file join [file dirname [info script]] common.tcl]

set kit_spice [vacap::config::kit_file spice]

test extract-number-kit {the kit's spelling of a size: 650000u is 0.65, 1e+06u is 1} -body {
  list [vacap::netlist::spice_number 650000u] [vacap::netlist::spice_number 1e+06u] \
    [vacap::netlist::spice_number 0.15] [vacap::netlist::spice_number 2meg]
} -result {0.65 1.0 0.15 2000000.0}

test extract-number-garbled {a size that is no number fails} -body {
  vacap::netlist::spice_number 0.65um
} -returnCodes error -result {netlist: not a number: 0.65um}

test extract-compare-same {inv_1 as the kit has it, Magic's spelling and parasitics: equal} -body {
  vacap::netlist::compare sky130_fd_sc_hd__inv_1 $kit_spice [case_file extract_same.spice]
} -result {}

test extract-compare-ports-swapped {ports in another order fail, with the cell's name} -body {
  vacap::netlist::compare sky130_fd_sc_hd__inv_1 $kit_spice [case_file extract_ports_swapped.spice]
} -returnCodes error -result {extract: sky130_fd_sc_hd__inv_1: ports "Y VGND VNB VPB VPWR A" differ from the kit's "A VGND VNB VPB VPWR Y"}

test extract-compare-wider {a device 0.01 um wider than the kit's fails} -body {
  vacap::netlist::compare sky130_fd_sc_hd__inv_1 $kit_spice [case_file extract_device_wider.spice]
} -returnCodes error -result {extract: sky130_fd_sc_hd__inv_1: 2 devices differ from the kit's 2: the kit's sky130_fd_pr__nfet_01v8 0.65 0.15 is missing}

test extract-compare-missing-device {a device missing fails} -body {
  vacap::netlist::compare sky130_fd_sc_hd__inv_1 $kit_spice [case_file extract_device_missing.spice]
} -returnCodes error -result {extract: sky130_fd_sc_hd__inv_1: 1 devices differ from the kit's 2: the kit's sky130_fd_pr__pfet_01v8_hvt 1 0.15 is missing}

test extract-compare-extra-device {a device more than the kit's fails} -body {
  vacap::netlist::compare sky130_fd_sc_hd__inv_1 $kit_spice [case_file extract_device_extra.spice]
} -returnCodes error -result {extract: sky130_fd_sc_hd__inv_1: 3 devices differ from the kit's 2: sky130_fd_pr__nfet_01v8 0.65 0.15 is extra}

test extract-compare-no-subckt {a netlist without the cell's subcircuit fails} -body {
  vacap::netlist::compare sky130_fd_sc_hd__nand2_1 $kit_spice [case_file extract_same.spice]
} -returnCodes error -match glob -result {extract: sky130_fd_sc_hd__nand2_1: netlist: *extract_same.spice has no subcircuit sky130_fd_sc_hd__nand2_1}

test extract-no-layout {a cell with no .mag view in the kit fails with its name} -body {
  vacap::cmd_extract nokit_1 -out [file join [test_dir extract-no-layout] x.spice] \
    -dir [file join [test_dir extract-no-layout-run] run]
} -returnCodes error -match glob -result {config: the kit has no mag file */sky130_fd_sc_hd__nokit_1.mag}

# A stand-in for magic on PATH, for the failures of the tool itself: it
# prints VERSION to --version and otherwise runs BODY (sh).
proc fake_magic { name version body } {
  set dir [test_dir $name]
  set path [file join $dir magic]
  write_case $dir magic "#!/bin/sh\nif \[ \"\$1\" = --version \]; then echo $version; exit 0; fi\n$body\n"
  file attributes $path -permissions 0755
  return $dir
}

proc with_path { dir script } {
  set saved $::env(PATH)
  set ::env(PATH) $dir:$saved
  set code [catch {uplevel 1 $script} result]
  set ::env(PATH) $saved
  return -code $code $result
}

test extract-magic-version {a Magic that is not 8.3 fails with the cell's name} -body {
  set bin [fake_magic extract-magic-8-2 8.2.194 {exit 0}]
  with_path $bin {
    vacap::cmd_extract inv_1 -out [file join $bin x.spice] -dir [file join $bin run]
  }
} -returnCodes error -result {extract: sky130_fd_sc_hd__inv_1: Magic 8.2.194 is not 8.3}

test extract-magic-crash {a Magic that exits with an error fails with the cell's name} -body {
  set bin [fake_magic extract-magic-crash 8.3.629 {echo "Segmentation fault"; exit 139}]
  with_path $bin {
    vacap::cmd_extract inv_1 -out [file join $bin x.spice] -dir [file join $bin run]
  }
} -returnCodes error -match glob -result {extract: sky130_fd_sc_hd__inv_1: Magic exited with an error (*); see */magic.log}

test extract-magic-no-netlist {a Magic that exits cleanly and writes nothing fails} -body {
  set bin [fake_magic extract-magic-silent 8.3.629 {exit 0}]
  with_path $bin {
    vacap::cmd_extract inv_1 -out [file join $bin x.spice] -dir [file join $bin run]
  }
} -returnCodes error -match glob -result {extract: sky130_fd_sc_hd__inv_1: Magic wrote no netlist; see */magic.log}

test extract-magic-script-error {an error inside the Magic script fails with its message} -body {
  set bin [fake_magic extract-magic-script 8.3.629 {echo "vacap extract: Magic failed on sky130_fd_sc_hd__inv_1: invalid command name \"extresist\""; exit 0}]
  with_path $bin {
    vacap::cmd_extract inv_1 -out [file join $bin x.spice] -dir [file join $bin run]
  }
} -returnCodes error -result {extract: sky130_fd_sc_hd__inv_1: vacap extract: Magic failed on sky130_fd_sc_hd__inv_1: invalid command name "extresist"}

test extract-no-magic {no magic on PATH fails} -body {
  set saved $::env(PATH)
  set ::env(PATH) [test_dir extract-no-magic]
  set code [catch {vacap::cmd_extract inv_1 -out [file join [test_dir extract-no-magic-out] x.spice] \
                     -dir [file join [test_dir extract-no-magic-run] run]} result]
  set ::env(PATH) $saved
  list $code [string match {extract: sky130_fd_sc_hd__inv_1: Magic does not run: *} $result]
} -result {1 1}

# One real Magic run of inv_1, twice: the kit's ports and devices, and the
# same file both times.
test extract-inv-1 {inv_1 from the kit's layout: the kit's ports, resistors and capacitors, the same file twice} -body {
  set dir [test_dir extract-inv-1]
  foreach n {1 2} {
    vacap::cmd_extract inv_1 -out [file join $dir inv_1.$n.spice] -dir [file join $dir run$n]
  }
  set text [vacap::read_text [file join $dir inv_1.1.spice]]
  list [vacap::netlist::ports [file join $dir inv_1.1.spice] sky130_fd_sc_hd__inv_1] \
    [expr {[regexp -all -line {^R} $text] > 0}] [expr {[regexp -all -line {^C} $text] > 0}] \
    [string equal $text [vacap::read_text [file join $dir inv_1.2.spice]]]
} -result {{A VGND VNB VPB VPWR Y} 1 1 1}

# Compare two netlists of one cell from two run folders: even under
# setarch -R, Magic's extresist can write a value of fa_1 that differs in
# its sixth significant digit from one folder to another. Hold them to the
# same elements, each value within 1e-5 of the other.
proc same_but_digits { a b } {
  set la [split [string trim [vacap::read_text $a]] \n]
  set lb [split [string trim [vacap::read_text $b]] \n]
  if { [llength $la] != [llength $lb] } {
    return "[llength $la] lines against [llength $lb]"
  }
  foreach x $la y $lb {
    if { $x eq $y } {
      continue
    }
    set wx [split $x]
    set wy [split $y]
    if { [lrange $wx 0 end-1] ne [lrange $wy 0 end-1] || ![string match C* $x] } {
      return "line differs: $x / $y"
    }
    set vx [vacap::netlist::spice_number [lindex $wx end]]
    set vy [vacap::netlist::spice_number [lindex $wy end]]
    if { abs($vx - $vy) > 1e-5 * max(abs($vx), abs($vy)) } {
      return "value differs: $x / $y"
    }
  }
  return same
}

test extract-fa-1-two-folders {fa_1 in a short and a long run folder: the same elements, each value within 1e-5} -body {
  set dir [test_dir extract-fa-1-two-folders]
  set short [file join $dir a]
  set long [file join $dir a_much_longer_run_folder_name]
  foreach run [list $short $long] {
    vacap::cmd_extract fa_1 -out $run.spice -dir $run
  }
  same_but_digits $short.spice $long.spice
} -result same

test extract-two-folders-digit {a value 2e-5 off, in either file, is named} -body {
  set dir [test_dir extract-two-folders-digit]
  vacap::write_text [file join $dir a.spice] "R1 A A.t0 12.5\nC1 A.t0 VNB 0.0039017f\n"
  vacap::write_text [file join $dir b.spice] "R1 A A.t0 12.5\nC1 A.t0 VNB 0.00390178f\n"
  list [same_but_digits [file join $dir a.spice] [file join $dir b.spice]] \
    [same_but_digits [file join $dir b.spice] [file join $dir a.spice]]
} -result {{value differs: C1 A.t0 VNB 0.0039017f / C1 A.t0 VNB 0.00390178f} {value differs: C1 A.t0 VNB 0.00390178f / C1 A.t0 VNB 0.0039017f}}

test extract-two-folders-line {a resistor that differs is named, not read as a digit} -body {
  set dir [test_dir extract-two-folders-line]
  vacap::write_text [file join $dir a.spice] "R1 A A.t0 12.5\n"
  vacap::write_text [file join $dir b.spice] "R1 A A.t0 12.6\n"
  same_but_digits [file join $dir a.spice] [file join $dir b.spice]
} -result {line differs: R1 A A.t0 12.5 / R1 A A.t0 12.6}

cleanupTests
