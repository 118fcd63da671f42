# Written here for tests/record.test: a stray close brace ends pins on line 4.
cell made_up_2
kind plain
pins {A {rise_capacitance 0.00231 fall_capacitance 0.00219}}}
problems {}
