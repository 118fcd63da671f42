# Written here for tests/record.test: the open brace of pins on line 4 is
# never closed.
cell made_up_2
pins {
  A {rise_capacitance 0.00231 fall_capacitance 0.00219}
  B {rise_capacitance 0.0024 fall_capacitance 0.00227}
kind plain
