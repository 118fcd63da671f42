// study_grow: the empty design that the flip-fanout searches of vacap study
// grow their nets in, with make_instance and connect_pin.
module study_grow (in);
  input in;
endmodule
