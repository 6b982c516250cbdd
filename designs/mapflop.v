// -----------------------------------------------------------------------------
// mapflop.v    register design for the library mapping check
// -----------------------------------------------------------------------------

module mapflop (
  input  wire       clk,
  input  wire [3:0] d,
  input  wire       load,
  output reg  [3:0] count
);

  // loadable counter
  always @(posedge clk)
    if (load)
      count <= d;
    else
      count <= count + 4'd1;

endmodule
