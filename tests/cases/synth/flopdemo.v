// -----------------------------------------------------------------------------
// flopdemo.v    one flip-flop that no library cell can map
// -----------------------------------------------------------------------------

module flopdemo (
  input  wire clk,
  input  wire a,
  input  wire b,
  output reg  q
);

  always @(posedge clk)
    q <= ~(a & b);

endmodule
