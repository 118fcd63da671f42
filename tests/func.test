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

test arcs-three-state-refused {ebufn_8's three-state output is refused until it is built} -body {
  shipped_arcs sky130_fd_sc_hd__ebufn_8
} -returnCodes error -match glob -result {arcs: sky130_fd_sc_hd__ebufn_8 pin Z is three-state*}

test arcs-state-label-garbled {a garbled side state fails} -body {
  vacap::arcs::state_from_label {A:2}
} -returnCodes error -result {arcs: bad side state 'A:2'}

cleanupTests
