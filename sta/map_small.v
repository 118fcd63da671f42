// map_small: the small combinational design that `vacap map` maps onto each
// library vacap writes (vacap: architecture, section 7). Three blocks, the
// shapes the first cell set serves: a 4-bit ripple adder, an xnor tree of
// six inputs and a 4-to-1 mux. No flip-flops.
module map_small (
  input  [3:0] a,
  input  [3:0] b,
  input        ci,
  output [3:0] sum,
  output       co,
  input  [5:0] x,
  output       parity,
  input  [3:0] d,
  input  [1:0] s,
  output       y
);
  // 4-bit ripple adder: one full adder a bit, the carry passed on.
  wire [4:0] c;
  assign c[0] = ci;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : fa
      assign sum[i]  = a[i] ^ b[i] ^ c[i];
      assign c[i+1] = (a[i] & b[i]) | (c[i] & (a[i] ^ b[i]));
    end
  endgenerate
  assign co = c[4];

  // xnor tree of six inputs: two three-input xnors, then one two-input.
  wire x012 = ~(x[0] ^ x[1] ^ x[2]);
  wire x345 = ~(x[3] ^ x[4] ^ x[5]);
  assign parity = ~(x012 ^ x345);

  // 4-to-1 mux.
  assign y = s[1] ? (s[0] ? d[3] : d[2]) : (s[0] ? d[1] : d[0]);
endmodule
