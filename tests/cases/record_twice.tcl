# Written here for tests/record.test: the key kind is given again on line 6.
cell made_up_2
kind plain
pins {A {rise_capacitance 0.00231 fall_capacitance 0.00219}}
problems {}
kind extracted
