# Extracted capacitance against the layout
source [file join [file dirname [info script]] common.tcl]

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

cleanupTests
