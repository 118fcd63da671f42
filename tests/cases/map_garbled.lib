/* A garbled library for tests of vacap map: an attribute without a value. */
library ("vacap_hd_map_garbled") {
  time_unit : "1ns";
  cell ("sky130_fd_sc_hd__inv_1") {
    area : ;
  }
}
