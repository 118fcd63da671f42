# Extracted capacitance against the layout
source [file join [file dirname [info script]] common.tcl]

# Read the made-up cell of tests/cases: couplings A-Y 20, A-n1 10 and
# Y-VPWR 5 aF, net n1 killed by extresist
proc layout_case {} {
  vacap::netlist::ext_capacitance [case_file extract_layout.ext]
}

proc pieces_case {} {
  vacap::netlist::res_ext_pieces [case_file extract_layout.res.ext]
}

proc spice_case {} {
  vacap::netlist::subckt_text [case_file extract_layout.spice] layout_cell
}

proc once_case {} {
  vacap::netlist::capacitors_once [spice_case] [layout_case] [pieces_case]
}

proc rounded_totals { totals } {
  set rounded {}
  foreach net [lsort [dict keys $totals]] {
    lappend rounded $net [format %.3f [dict get $totals $net]]
  }
  return $rounded
}

# Replace one capacitor's value in the mended text
proc with_value { text name value } {
  regsub -line "^($name \\S+ \\S+) \\S+" $text "\\1 $value" text
  return $text
}

test extract-layout-hand {the layout's totals by hand: A 100+20+10, Y 50+20+5, VPWR 40+5, n1 30+10 aF} -body {
  set totals [vacap::netlist::layout_totals [layout_case]]
  dict unset totals VNB
  rounded_totals $totals
} -result {A 130.000 VPWR 45.000 Y 75.000 n1 40.000}

test extract-once-hand {the couplings between nets go, and n1's own 30 aF goes on its pieces 6:4} -body {
  set text [once_case]
  list [regexp -all -line {^C0 |^C1 } $text] \
    [regexp -all -inline -line {^C9 .*$|^C10 .*$} $text] \
    [rounded_totals [vacap::netlist::net_totals [vacap::netlist::capacitors $text]]]
} -result {0 {{C9 n1.t0 VNB 0.018f} {C10 n1.t1 VNB 0.012f}} {A 130.000 VNB 290.000 VPWR 45.000 Y 75.000 n1 40.000}}

test extract-check-mended {the mended case meets the layout at every net} -body {
  format %.6f [vacap::netlist::check_capacitance layout_cell [once_case] [layout_case]]
} -result 0.000000

test extract-check-doubled {ext2spice's text as written fails on the net furthest off, n1 at a quarter} -body {
  vacap::netlist::check_capacitance layout_cell [spice_case] [layout_case]
} -returnCodes error -result {extract: layout_cell: net n1 carries 10.00 aF against the layout's 40.00 aF, more than 1 % apart}

test extract-check-just-under {Y 0.74 aF high, 0.99 %, passes} -body {
  set text [with_value [once_case] C3 0.05074f]
  format %.4f [vacap::netlist::check_capacitance layout_cell $text [layout_case]]
} -result 0.0099

test extract-check-just-past {Y 0.76 aF high, 1.01 %, fails} -body {
  vacap::netlist::check_capacitance layout_cell [with_value [once_case] C3 0.05076f] [layout_case]
} -returnCodes error -result {extract: layout_cell: net Y carries 75.76 aF against the layout's 75.00 aF, more than 1 % apart}

test extract-check-worst-y {A 2 % low and Y 4 % high: Y is named} -body {
  set text [with_value [with_value [once_case] C2 0.1154f] C3 0.053f]
  vacap::netlist::check_capacitance layout_cell $text [layout_case]
} -returnCodes error -result {extract: layout_cell: net Y carries 78.00 aF against the layout's 75.00 aF, more than 1 % apart}

test extract-check-worst-a {A 4 % low and Y 2 % high: A is named} -body {
  set text [with_value [with_value [once_case] C2 0.1128f] C3 0.0515f]
  vacap::netlist::check_capacitance layout_cell $text [layout_case]
} -returnCodes error -result {extract: layout_cell: net A carries 124.80 aF against the layout's 130.00 aF, more than 1 % apart}

test extract-check-net-missing {a net of the layout with no capacitor fails} -body {
  set text [regsub -all -line {^C\d+ (Y\.t0|Y) .*\n} [once_case] {}]
  vacap::netlist::check_capacitance layout_cell $text [layout_case]
} -returnCodes error -result {extract: layout_cell: net Y carries 0.00 aF against the layout's 75.00 aF, more than 1 % apart}

test extract-check-net-extra {a capacitor on a net the layout lacks fails} -body {
  set text [regsub -line {^\.ends} [once_case] "C20 stray VNB 0.001f\n.ends"]
  vacap::netlist::check_capacitance layout_cell $text [layout_case]
} -returnCodes error -result {extract: layout_cell: net stray carries 1.00 aF against the layout's 0.00 aF, more than 1 % apart}

test extract-once-uncoupled {a capacitor between two nets the layout does not couple fails} -body {
  set text [regsub -line {^\.ends} [spice_case] "C20 A VPWR 0.001f\n.ends"]
  vacap::netlist::capacitors_once $text [layout_case] [pieces_case]
} -returnCodes error -result {netlist: a capacitor between A and VPWR, which the layout does not couple: C20 A VPWR 0.001f}

test extract-once-no-pieces {a killed net whose pieces are not in the netlist fails} -body {
  set text [string map {n1.t0 m1.t0 n1.t1 m1.t1} [spice_case]]
  vacap::netlist::capacitors_once $text [layout_case] [pieces_case]
} -returnCodes error -result {netlist: piece n1.t0 of killed net n1 is not in the netlist}

test extract-once-garbled-capacitor {a capacitor with five words fails} -body {
  set text [regsub -line {^C3 Y VNB 0.05f} [spice_case] {C3 Y VNB 0.05f 2}]
  vacap::netlist::capacitors_once $text [layout_case] [pieces_case]
} -returnCodes error -result {netlist: a capacitor that is not NAME NODE NODE VALUE: C3 Y VNB 0.05f 2}

test extract-once-garbled-value {a capacitor value that is no number fails} -body {
  set text [regsub -line {^C3 Y VNB 0.05f} [spice_case] {C3 Y VNB 0.05ff}]
  vacap::netlist::capacitors_once $text [layout_case] [pieces_case]
} -returnCodes error -result {netlist: not a number: 0.05ff}

test extract-ext-missing {a missing .ext fails} -body {
  vacap::netlist::ext_capacitance [file join [test_dir extract-ext-missing] x.ext]
} -returnCodes error -match glob -result {vacap: no such file *x.ext}

test extract-ext-garbled {a garbled node, cap or scale line, or no substrate, fails with its line} -body {
  set dir [test_dir extract-ext-garbled]
  set text [vacap::read_text [case_file extract_layout.ext]]
  set results {}
  foreach {name from to} {
    node {node "Y" 120 50} {node "Y" 120 fifty}
    cap {cap "A" "Y" 20} {cap "A" "Y"}
    scale {scale 1000 1 500000} {scale 1000 1}
    substrate {substrate "VNB" 0 0 0 0 pw 0 0} {}
  } {
    set path [write_case $dir $name.ext [string map [list $from $to] $text]]
    catch {vacap::netlist::ext_capacitance $path} message
    lappend results [string map [list $dir/ {}] $message]
  }
  set results
} -result {{netlist: node.ext:7: garbled node line: node "Y" 120 fifty 10 0 li 0 0} {netlist: cap.ext:11: garbled cap line: cap "A" "Y"} {netlist: scale.ext:5: garbled scale line: scale 1000 1} {netlist: substrate.ext has no substrate line}}

test extract-res-ext-garbled {a garbled rnode line and a missing .res.ext fail} -body {
  set dir [test_dir extract-res-ext-garbled]
  set text [vacap::read_text [case_file extract_layout.res.ext]]
  set path [write_case $dir x.res.ext [string map {{rnode "n1.t1" 0 4} {rnode "n1.t1" 0 four}} $text]]
  list [catch {vacap::netlist::res_ext_pieces $path} message] [string map [list $dir/ {}] $message] \
    [catch {vacap::netlist::res_ext_pieces [file join $dir none.res.ext]}]
} -result {1 {netlist: x.res.ext:4: garbled rnode line: rnode "n1.t1" 0 four 0 0 0} 1}

# Extract each built cell and compare every net with the .ext
foreach cell [vacap::config::cell_list built] {
  test extract-capacitance-$cell "$cell: each net's total capacitance within 1 % of Magic's capacitance-only extraction" -body {
    set dir [test_dir extract-capacitance-$cell]
    set out [file join $dir $cell.spice]
    puts "extract_capacitance.test: vacap extract $cell"
    vacap::cmd_extract $cell -out $out -dir [file join $dir run]
    set full [vacap::config::full_name $cell]
    set layout [vacap::netlist::ext_capacitance [file join $dir run $full.ext]]
    set worst [vacap::netlist::check_capacitance $full [vacap::netlist::subckt_text $out $full] $layout]
    expr {$worst <= 0.01}
  } -result 1
}

# Plant the coupling fault in a copy, where vacap extract must fail
test extract-fault-coupling-twice {with each coupling kept beside extresist's copies, vacap extract fails on inv_1's net Y} -body {
  set dir [test_dir extract-fault-coupling-twice]
  foreach name {bin lib config extract} {
    file copy [file join $::root $name] [file join $dir $name]
  }
  puts "extract_capacitance.test: patch -p1 < tests/faults/coupling_twice.patch in $dir"
  exec patch -d $dir -p1 -i [file join $::root tests faults coupling_twice.patch] 2>@1
  catch {exec tclsh [file join $dir bin vacap] extract inv_1 -out [file join $dir inv_1.spice] \
           -dir [file join $dir run] 2>@1} message
  list [file exists [file join $dir inv_1.spice]] [lindex [split [string trim $message] \n] 0]
} -result {0 {extract: sky130_fd_sc_hd__inv_1: net Y carries 681.69 aF against the layout's 388.90 aF, more than 1 % apart}}

cleanupTests
