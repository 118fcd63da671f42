# Written here for tests/record.test: a good record, nothing wrong with it (pins spans lines).
cell made_up_2
corner {name tt_025C_1v80 vdd 1.80 temp 25}
kind plain
pins {
  A {rise_capacitance 0.00231 fall_capacitance 0.00219}

  B {rise_capacitance 0.0024 fall_capacitance NOT_MEASURED}
}
problems {}
