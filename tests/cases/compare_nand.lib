/* A made-up cell group for tests/compare.test, written here. */
cell ("made_up_1") {
  area : 3.75;
  pin ("A") {
    direction : "input";
    capacitance : 0.002;
    rise_capacitance : 0.0021;
    fall_capacitance : 0.0019;
  }
  pin ("Y") {
    direction : "output";
    max_capacitance : 0.15;
    timing () {
      related_pin : "A";
      timing_sense : "negative_unate";
      cell_rise (vacap_delay_2x2) {
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.15");
        values ( \
          "0.01, 0.5", \
          "0.2, 0.9" \
        );
      }
    }
  }
}
