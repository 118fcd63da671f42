# Liberty functions and the side-state enumerator (part 2).
source [file join [file dirname [info script]] common.tcl]

test func-parse-precedence {! binds tighter than ^, ^ than &, & than |} -body {
  vacap::func::parse {!A ^ B & C | D}
} -result {or {and {xor {not {var A}} {var B}} {var C}} {var D}}

test func-parse-space-and-quote {a space is an and; ' is a not} -body {
  vacap::func::parse {A B' + C}
} -result {or {and {var A} {not {var B}}} {var C}}

test func-parse-garbled {an unbalanced expression fails} -body {
  vacap::func::parse {(A & B}
} -returnCodes error -result {func: missing ')' in "(A & B"}

test func-eval-missing {a pin without a value fails, never a default} -body {
  vacap::func::evaluate [vacap::func::parse {A & B}] {A 1}
} -returnCodes error -result {func: no value for B}

test func-difference {the Boolean difference of nand2 A is B} -body {
  set ast [vacap::func::parse {(!A) | (!B)}]
  list [vacap::func::difference $ast A {B 0}] [vacap::func::difference $ast A {B 1}] \
    [vacap::func::sense $ast A {B 1}]
} -result {0 1 negative_unate}

set tt [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]
proc shipped_arcs { cell } {
  set group [dict get [vacap::liberty::read_cells $::tt [list $cell]] $cell]
  return [vacap::arcs::derive $group]
}

test arcs-nand4b2-B {nand4b_2 B switches Y only with A_N=0, C=D=1, negative} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__nand4b_2]
  list [dict get $arcs pins B switch] [llength [dict get $arcs pins B hold]]
} -result {{{A_N:0,C:1,D:1 Y negative_unate}} 7}

test arcs-nand4b2-AN {nand4b_2 A_N is positive unate, with B=C=D=1} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__nand4b_2]
  dict get $arcs pins A_N switch
} -result {{B:1,C:1,D:1 Y positive_unate}}

test arcs-xnor3-no-hold {every side state of xnor3_1 switches X: no holding state} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__xnor3_1]
  set result {}
  foreach pin {A B C} {
    lappend result $pin [llength [dict get $arcs pins $pin switch]] [llength [dict get $arcs pins $pin hold]]
  }
  set result
} -result {A 4 0 B 4 0 C 4 0}

test arcs-xnor3-groups {xnor3_1: one group a pin and sense, six in all, as the kit writes} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__xnor3_1]
  set result {}
  foreach g [dict get $arcs groups] {
    lappend result "[dict get $g pin] [dict get $g sense] [dict get $g states]"
  }
  set result
} -result {{A negative_unate B:0,C:0 B:1,C:1} {A positive_unate B:0,C:1 B:1,C:0} {B negative_unate A:0,C:0 A:1,C:1} {B positive_unate A:0,C:1 A:1,C:0} {C negative_unate A:0,B:0 A:1,B:1} {C positive_unate A:0,B:1 A:1,B:0}}

test arcs-fa1-clamps-switching-only {fa_1 A: each clamped run clamps the outputs that switch in its state and leaves COUT free where COUT holds} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__fa_1]
  lmap run [dict get $arcs miller_runs A] {lindex $run 2}
} -result {clamp:SUM:0 clamp:SUM:1 clamp:COUT:0,clamp:SUM:1 clamp:COUT:1,clamp:SUM:0 clamp:COUT:0,clamp:SUM:1 clamp:COUT:1,clamp:SUM:0 clamp:SUM:0 clamp:SUM:1}

test arcs-ebufn8-enable-disable {ebufn_8: enable on TE_B falling, disable on rising, each edge's side state from the function} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__ebufn_8]
  set result {}
  foreach g [dict get $arcs three_state_groups] {
    lappend result [dict get $g type] [dict get $g sense] [dict get $g input_edge] \
      [dict get $g rise] [dict get $g fall]
  }
  set result
} -result {three_state_enable negative_unate fall A:1 A:0 three_state_disable positive_unate rise A:0 A:1}

test arcs-ebufn8-combinational {ebufn_8: A to Z with TE_B low only; TE_B high leaves Z off} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__ebufn_8]
  list [dict get $arcs groups] [dict get $arcs pins A off] [dict get $arcs pins TE_B enable]
} -result {{{pin A output Z sense positive_unate states TE_B:0}} TE_B:1 {A:0 A:1}}

test arcs-ebufn8-cap-runs {ebufn_8: A driver off with Z held at each rail; Z driver off; TE_B's enabling edge starts Z at the other rail} -body {
  set runs [dict get [shipped_arcs sky130_fd_sc_hd__ebufn_8] cap_runs]
  list [dict get $runs A] [dict get $runs TE_B] [llength [dict get $runs Z]] \
    [lsort -unique [lmap r [dict get $runs Z] {lindex $r 1}]]
} -result {{{rise TE_B:1 held:Z:0} {rise TE_B:1 held:Z:1} {fall TE_B:1 held:Z:0} {fall TE_B:1 held:Z:1}} {{rise A:0 {}} {fall A:0 start:Z:1} {rise A:1 {}} {fall A:1 start:Z:0}} 4 {A:0,TE_B:1 A:1,TE_B:1}}

test arcs-enable-active-high {a made-up output enabled by EN high: enable on EN rising (positive), disable on falling (negative)} -body {
  set arcs [vacap::arcs::derive_from {A EN} {Z {!A}} {Z {!EN}}]
  set result {}
  foreach g [dict get $arcs three_state_groups] {
    lappend result [dict get $g type] [dict get $g sense] [dict get $g input_edge] \
      [dict get $g rise] [dict get $g fall]
  }
  set result
} -result {three_state_enable positive_unate rise A:0 A:1 three_state_disable negative_unate fall A:1 A:0}

test arcs-no-three-state {a cell with no three-state output gets no enable or disable state, and no hold} -body {
  set arcs [shipped_arcs sky130_fd_sc_hd__nand2_1]
  list [dict exists $arcs three_state_groups] [dict exists $arcs pins A off] \
    [lsort -unique [lmap r [dict get $arcs cap_runs A] {lindex $r 2}]]
} -result {0 0 {{}}}

test arcs-driver-on-state {the driver-on twin of A's driver-off run moves TE_B to its enable level} -body {
  vacap::arcs::driver_on_state [shipped_arcs sky130_fd_sc_hd__ebufn_8] Z A TE_B:1
} -result {TE_B:0}

test arcs-hold-garbled {a garbled hold fails} -body {
  vacap::arcs::holds held:Z:2
} -returnCodes error -result {arcs: bad hold 'held:Z:2'}

test arcs-three-state-no-function {a three_state on an output with no function fails} -body {
  vacap::arcs::derive_from {A EN} {Y A} {Z EN}
} -returnCodes error -result {arcs: three_state of Z, which has no function}

test arcs-state-label-garbled {a garbled side state fails} -body {
  vacap::arcs::state_from_label {A:2}
} -returnCodes error -result {arcs: bad side state 'A:2'}

cleanupTests
