// map_dff: a design with one flip-flop, which vacap map does not map (no
// dfflibmap): the generic cell it leaves must fail the map.
module map_dff (
  input      clk,
  input      a,
  input      b,
  output reg q
);
  always @(posedge clk)
    q <= a & b;
endmodule
