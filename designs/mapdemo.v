// -----------------------------------------------------------------------------
// mapdemo.v    combinational design for the library mapping check
// -----------------------------------------------------------------------------

module mapdemo (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire [3:0] c,
  input  wire [3:0] d,
  input  wire [1:0] sel,
  output wire       a_gt_b,
  output wire       a_eq_b,
  output wire       a_lt_b,
  output wire       parity,
  output reg  [3:0] y
);

  // magnitude comparator
  assign a_gt_b = a >  b;
  assign a_eq_b = a == b;
  assign a_lt_b = a <  b;

  // parity of both operands
  assign parity = ^{a, b};

  // word mux
  always @(*) begin
    case (sel)
      2'd0:    y = a;
      2'd1:    y = b;
      2'd2:    y = c;
      default: y = d;
    endcase
  end

endmodule
