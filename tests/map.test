# vacap map (lib/vacap/map.tcl): Yosys maps sta/map_small.v onto one
# library alone, proves the netlist equal to the design with a library's
# own functions, and OpenSTA links it. The libraries here are the made-up
# fixtures of tests/cases/map_*.lib (2x2 tables), and the committed
# samples.
source [file join [file dirname [info script]] common.tcl]

# vacap map with its output folder under build/tests/NAME.
proc map_case { name lib args } {
  return [vacap::cmd_map $lib -out [test_dir $name] {*}$args]
}

test map-base-passes {the mapping base alone maps, proves and links map_small} -body {
  map_case map-base-passes [case_file map_base.lib]
} -match glob -output "map PASS vacap_hd_map_base (*map_base.lib): sky130_fd_sc_hd__inv_1 *, sky130_fd_sc_hd__nand2_1 *; * cells, area *; yosys * s, proof * s, sta link * s (wall); netlist */build/tests/map-base-passes/map_small.v\n"

test map-index-length {a table whose index is longer than its template's fails in ABC, naming the library} -body {
  map_case map-index-length [case_file map_index_length.lib]
} -returnCodes error -match glob -result "map: [case_file map_index_length.lib]: yosys map: yosys exited with status 1;*Assertion*ERROR: ABC failed with status 6*"

test map-missing-file {a missing library fails and names it} -body {
  map_case map-missing-file /nonexistent/nokit.lib
} -returnCodes error -result {map: /nonexistent/nokit.lib: vacap: no such file /nonexistent/nokit.lib}

test map-garbled {a garbled library fails with its line} -body {
  map_case map-garbled [case_file map_garbled.lib]
} -returnCodes error -match glob -result "map: [case_file map_garbled.lib]: liberty: *map_garbled.lib: line 5: attribute area has no value"

test map-no-inv {a library without inv_1 fails naming inv_1, before Yosys runs} -body {
  set dir [test_dir map-no-inv]
  list [catch {vacap::cmd_map [case_file map_no_inv.lib] -out $dir} message] $message \
    [file exists [file join $dir map.log]]
} -result [list 1 "map: [case_file map_no_inv.lib]: lacks the mapping-base cell sky130_fd_sc_hd__inv_1; Yosys not run" 0]

test map-dff {a flip-flop, left a generic cell, fails} -body {
  map_case map-dff [case_file map_base.lib] -design [case_file map_dff.v] -top map_dff
} -returnCodes error -match glob -result "map: [case_file map_base.lib]: generic cell \$_DFF_P_ (1) left unmapped; netlist: line * not parsed: reg q;*"

test map-proof-fails {proved against a copy whose nand2_1 is a nor, the proof fails} -body {
  map_case map-proof-fails [case_file map_base.lib] -prove-lib [case_file map_nand2_nor.lib]
} -returnCodes error -match glob -result "map: [case_file map_base.lib]: proof failed: the mapped netlist differs from the design*"

test map-proof-lib-lacks-cell {proved against a library without a used cell, the proof fails} -body {
  map_case map-proof-lib-lacks-cell [case_file map_base.lib] -prove-lib [case_file map_no_inv.lib]
} -returnCodes error -match glob -result "map: [case_file map_base.lib]: proof: no verdict line in prove.log;*sky130_fd_sc_hd__inv_1' referenced in module *miter' in cell *is not part of the design*"

test map-undecided {a proof that runs past the timeout is undecided and fails} -body {
  map_case map-undecided [case_file map_base.lib] -design [case_file map_mult.v] -top map_mult -timeout 1
} -returnCodes error -match glob -result "map: [case_file map_base.lib]: proof undecided: SAT ran past 1 s;*"

test map-timeout-garbled {a timeout that is not a whole number above 0 fails} -body {
  list [catch {map_case map-timeout-garbled [case_file map_base.lib] -timeout 0} m0] $m0 \
    [catch {map_case map-timeout-garbled [case_file map_base.lib] -timeout 1.5} m1] $m1
} -result [list 1 "map: [case_file map_base.lib]: -timeout is not a whole number of seconds above 0: 0" \
             1 "map: [case_file map_base.lib]: -timeout is not a whole number of seconds above 0: 1.5"]

test map-multi-output {a two-output cell (fa_1) is kept out of ABC, named, and the map passes with no ABC warning} -body {
  map_case map-multi-output [case_file map_multi_output.lib]
  set dir [file join $::root build tests map-multi-output]
  list [regexp -line {^abc -liberty \S+ -dont_use sky130_fd_sc_hd__fa_1$} [vacap::read_text [file join $dir map.ys]]] \
    [string match "*Detected * multi-output cells*" [vacap::read_text [file join $dir map.log]]]
} -match glob -output "map PASS * area *; kept out of ABC, more than one output: sky130_fd_sc_hd__fa_1; yosys *" -result {1 0}

test map-multi-output-warning {ABC's multi-output warning, should a cell reach ABC, fails the map} -body {
  vacap::map::yosys_problems "" "ABC: Warning: Detected 1 multi-output cells (for example, \"sky130_fd_sc_hd__fa_1\").\nEnd of script." "yosys map" {}
} -result {{yosys map: ABC: Warning: Detected 1 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").}}

test map-sta-warning {a library that OpenSTA warns about fails at the link} -body {
  map_case map-sta-warning [case_file map_related_pin.lib]
} -returnCodes error -match glob -result "map: [case_file map_related_pin.lib]: sta: Warning *map_related_pin.lib line *, port Q not found.*"

test map-missing-design {a missing design file fails, naming the library} -body {
  map_case map-missing-design [case_file map_base.lib] -design /nonexistent/nokit.v
} -returnCodes error -result "map: [case_file map_base.lib]: no design file /nonexistent/nokit.v"

test map-out-is-design-folder {an output folder that would overwrite the design fails, leaving the design} -body {
  set dir [test_dir map-out-is-design-folder]
  file copy [case_file map_dff.v] $dir
  list [catch {vacap::cmd_map [case_file map_base.lib] -design [file join $dir map_dff.v] -top map_dff -out $dir} message] \
    $message [file exists [file join $dir map_dff.v]]
} -match glob -result "1 {map: [case_file map_base.lib]: the netlist */map_dff.v would overwrite the design} 1"

test map-blank-name {a top name with a blank fails before Yosys runs} -body {
  map_case map-blank-name [case_file map_base.lib] -top "map small"
} -returnCodes error -result "map: [case_file map_base.lib]: top holds a blank, ;, # or \": map small"

# A folder on PATH ahead of the tools, holding a stand-in for one.
proc with_stand_in { name tool text body } {
  set dir [test_dir $name-bin]
  write_case $dir $tool $text
  file attributes [file join $dir $tool] -permissions 0755
  set path $::env(PATH)
  set ::env(PATH) $dir:$path
  set status [catch {uplevel 1 $body} result]
  set ::env(PATH) $path
  return -code $status $result
}

test map-yosys-killed {a Yosys killed by a signal fails} -body {
  with_stand_in map-yosys-killed yosys "#!/bin/sh\nkill -SEGV \$\$\n" {
    map_case map-yosys-killed [case_file map_base.lib]
  }
} -returnCodes error -match glob -result "map: [case_file map_base.lib]: yosys map: yosys was killed by SIGSEGV; yosys map: the Yosys log does not reach \"End of script.\"*"

test map-sta-missing {an OpenSTA that is not on PATH fails} -body {
  set dir [test_dir map-sta-missing-bin]
  file link -symbolic [file join $dir yosys] [lindex [auto_execok yosys] 0]
  set path $::env(PATH)
  set ::env(PATH) $dir:/usr/bin:/bin
  set status [catch {map_case map-sta-missing [case_file map_base.lib]} result]
  set ::env(PATH) $path
  list $status $result
} -match glob -result "1 {map: [case_file map_base.lib]: sta: sta did not run: couldn't execute \"sta\": no such file or directory; sta: no \"vacap: linked\" line (see *sta.log)}"

test map-sta-clean-exit-with-warning {an OpenSTA that exits 0 after a warning fails} -body {
  with_stand_in map-sta-clean-exit-with-warning sta "#!/bin/sh\necho 'Warning 1: made up.'\necho 'vacap: linked 85 instances'\n" {
    map_case map-sta-clean-exit-with-warning [case_file map_base.lib]
  }
} -returnCodes error -match glob -result "map: [case_file map_base.lib]: sta: Warning 1: made up. (see *sta.log)"

################################################################
# The parsers, on text.

test map-missing-base {each mapping-base cell that a library lacks, in the order of config/cells.tcl} -body {
  list [vacap::map::missing_base {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1}] \
    [vacap::map::missing_base {sky130_fd_sc_hd__inv_1}] \
    [vacap::map::missing_base {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1}]
} -result {{} {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1} sky130_fd_sc_hd__inv_1}

test map-fill {placeholders are filled in on command lines, not in comments} -body {
  vacap::map::fill "# TOP of DESIGN\nread_verilog DESIGN\nsynth -top TOP\nread_liberty PROVE_LIB" \
    {DESIGN /a/d.v TOP t MAP_LIB /a/m.lib PROVE_LIB /a/p.lib}
} -result "# TOP of DESIGN\nread_verilog /a/d.v\nsynth -top t\nread_liberty /a/p.lib"

set stat_text {
5. Printing statistics.

=== map_small ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       58        - wires
       10        - ports
       54  315.302 cells
       16   60.058   sky130_fd_sc_hd__inv_1
       38  255.244   sky130_fd_sc_hd__nand2_1

   Chip area for module '\map_small': 315.302400
     of which used for sequential elements: 0.000000 (0.00%)
}

test map-stat-parsed {stat's section gives module, cells, total and area} -body {
  set stat [vacap::map::parse_stat $stat_text]
  list [dict get $stat module] [dict get $stat cells] [dict get $stat total] [dict get $stat area]
} -result {map_small {sky130_fd_sc_hd__inv_1 16 sky130_fd_sc_hd__nand2_1 38} 54 315.302400}

test map-stat-unparsed {a stat line of no known form fails} -body {
  vacap::map::parse_stat [string map {"       10        - ports" "       10        - pots"} $stat_text]
} -returnCodes error -match glob -result {stat: line * not parsed: 10        - pots}

test map-stat-no-area {a stat section without its chip area fails} -body {
  vacap::map::parse_stat [regsub -line {^.*Chip area.*$} $stat_text ""]
} -returnCodes error -result {stat: no chip area}

test map-stat-empty {an empty stat file fails} -body {
  vacap::map::parse_stat ""
} -returnCodes error -result {stat: no "Printing statistics." line}

test map-stat-sum {cell types that do not add up to the cells line fail, in both orders} -body {
  list [catch {vacap::map::parse_stat [string map {"       54  315.302 cells" "       55  315.302 cells"} $stat_text]} m1] $m1 \
    [catch {vacap::map::parse_stat [string map {"       54  315.302 cells" "       53  315.302 cells"} $stat_text]} m2] $m2
} -result {1 {stat: the cell types add up to 54, the cells line says 55} 1 {stat: the cell types add up to 54, the cells line says 53}}

test map-stat-problems {a generic cell, a cell the library lacks, no cell: each a problem} -body {
  set stat [dict create module map_small cells [dict create {$_AND_} 2 sky130_fd_sc_hd__nokit_1 1] unknown_area {}]
  set empty [dict create module other cells [dict create] unknown_area {}]
  list [vacap::map::stat_problems $stat {sky130_fd_sc_hd__inv_1} map_small] \
    [vacap::map::stat_problems $empty {sky130_fd_sc_hd__inv_1} map_small]
} -result {{{generic cell $_AND_ (2) left unmapped} {cell sky130_fd_sc_hd__nokit_1 (1) is not in the library}} {{stat: module other, not map_small} {the mapped netlist holds no cell}}}

set netlist_text {/* Generated by Yosys */

module map_small(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
  assign { c[1], c[0] } = { y, 1'h0 };
endmodule
}

test map-netlist-parsed {the netlist gives its module and cells} -body {
  vacap::map::parse_netlist $netlist_text
} -result {module map_small cells {sky130_fd_sc_hd__nand2_1 1 sky130_fd_sc_hd__inv_1 1}}

test map-netlist-generic-logic {an assign with an operator fails} -body {
  vacap::map::parse_netlist [string map {"{ y, 1'h0 }" "{ y, a[0] & a[1] }"} $netlist_text]
} -returnCodes error -match glob -result {netlist: line 18 holds generic logic: assign *}

test map-netlist-unclosed {an instance that is not closed fails} -body {
  vacap::map::parse_netlist [string range $netlist_text 0 [string first "    .Y(y)" $netlist_text]-1]
} -returnCodes error -result {netlist: the last instance is not closed}

test map-netlist-against-stat {a netlist whose counts differ from stat's fails} -body {
  set netlist [vacap::map::parse_netlist $netlist_text]
  vacap::map::netlist_problems $netlist [dict create cells {sky130_fd_sc_hd__nand2_1 1 sky130_fd_sc_hd__inv_1 2}] map_small
} -result {{the netlist's cells (sky130_fd_sc_hd__nand2_1 1, sky130_fd_sc_hd__inv_1 1) differ from stat's (sky130_fd_sc_hd__nand2_1 1, sky130_fd_sc_hd__inv_1 2)}}

test map-log-lines {the benign ABC line passes; any other warning, error or abort fails} -body {
  vacap::map::failure_lines [join {
    {Executing script file `/project/error/warning_abort/map.ys'}
    {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    {Warning: Cell sky130_fd_sc_hd__nokit_1 has no area.}
    {Lexer warning: something}
    {Aborted}
    {ERROR: ABC failed with status 6}
    {ERROR: ABC failed with status 6}
    {Found and reported 0 problems.}
  } \n] /project/error/warning_abort
} -result {{Warning: Cell sky130_fd_sc_hd__nokit_1 has no area.} {Lexer warning: something} Aborted {ERROR: ABC failed with status 6}}

test map-link-lines {OpenSTA: any other line, no line, or another count fails} -body {
  list [vacap::map::link_problems "vacap: linked 2 instances\n" 2] \
    [vacap::map::link_problems "Warning 198: x.v line 3, module m not found.\nvacap: linked 2 instances\n" 2] \
    [vacap::map::link_problems "" 2] \
    [vacap::map::link_problems "vacap: linked 3 instances\n" 2]
} -result {{} {{sta: Warning 198: x.v line 3, module m not found.}} {{sta: no "vacap: linked" line}} {{sta: linked 3 instances, the netlist holds 2}}}

################################################################
# The committed samples: each maps, proves and links. Fails until the
# writer gives each table shape its own template (vacap: design review,
# R1): ABC aborts on the committed samples.

test map-samples {each committed sample library maps, proves and links map_small} -body {
  set lines {}
  foreach lib [lsort [glob -directory [file join $::root samples] vacap_hd_*.lib]] {
    set name [file rootname [file tail $lib]]
    if { [catch {vacap::map::map $lib [dict create -out [test_dir map-samples/$name]]} message] } {
      lappend lines "FAIL $name: [string range $message 0 200]"
    } else {
      lappend lines [string range $message 0 8]
    }
  }
  join $lines \n
} -result [join [lrepeat [llength [glob -directory [file join $::root samples] vacap_hd_*.lib]] "map PASS "] \n]

cleanupTests
