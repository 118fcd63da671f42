// map_mult: a 12 by 12 multiplier. Mapped onto tests/cases/map_base.lib,
// its proof ran past 120 s here (vacap map -timeout 120, stopped undecided):
// a proof that runs past vacap map's -timeout is undecided and fails.
module map_mult (
  input  [11:0] a,
  input  [11:0] b,
  output [23:0] p
);
  assign p = a * b;
endmodule
