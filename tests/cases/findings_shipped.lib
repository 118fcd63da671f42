/* Shipped-style input-pin capacitances of made-up cells, written here for
   tests/findings.test (no kit's figures). Every pin of made_up_ext and
   made_up_plain is measured at 0.001000 pF in the test; each capacitance
   lies just past or just inside the pass mark of its netlist kind. */
library ("findings_shipped") {
  cell ("made_up_ext") {
    pin ("A") { direction : "input"; capacitance : 0.0011001; rise_capacitance : 0.0011001; fall_capacitance : 0.0011001; }
    pin ("B") { direction : "input"; capacitance : 0.0010999; rise_capacitance : 0.0010999; fall_capacitance : 0.0010999; }
    pin ("C") { direction : "input"; capacitance : 0.0008999; rise_capacitance : 0.0008999; fall_capacitance : 0.0008999; }
    pin ("D") { direction : "input"; capacitance : 0.0009001; rise_capacitance : 0.0009001; fall_capacitance : 0.0009001; }
    pin ("Y") { direction : "output"; function : "A&B&C&D"; }
  }
  cell ("made_up_plain") {
    pin ("A") { direction : "input"; capacitance : 0.0012501; rise_capacitance : 0.0012501; fall_capacitance : 0.0012501; }
    pin ("B") { direction : "input"; capacitance : 0.0012499; rise_capacitance : 0.0012499; fall_capacitance : 0.0012499; }
    pin ("C") { direction : "input"; capacitance : 0.0007499; rise_capacitance : 0.0007499; fall_capacitance : 0.0007499; }
    pin ("D") { direction : "input"; capacitance : 0.0007501; rise_capacitance : 0.0007501; fall_capacitance : 0.0007501; }
    pin ("Y") { direction : "output"; function : "A&B&C&D"; }
  }
  cell ("made_up_1") {
    pin ("A") { direction : "input"; capacitance : 0.001700; rise_capacitance : 0.001800; fall_capacitance : 0.001600; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("made_up_2") {
    pin ("A") { direction : "input"; capacitance : 0.002100; rise_capacitance : 0.002200; fall_capacitance : 0.002000; }
    pin ("B") { direction : "input"; capacitance : 0.002300; rise_capacitance : 0.002400; }
    pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
  }
}
