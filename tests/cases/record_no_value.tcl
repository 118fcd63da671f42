# Written here for tests/record.test: the key kind on line 4 has no value.
cell made_up_2
corner {name tt_025C_1v80 vdd 1.80 temp 25}
kind
pins {A {rise_capacitance 0.00231 fall_capacitance 0.00219}}
