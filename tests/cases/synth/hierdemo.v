// -----------------------------------------------------------------------------
// hierdemo.v    two instances of a submodule, flattened before mapping
// -----------------------------------------------------------------------------

module hier_xor (
  input  wire a,
  input  wire b,
  output wire y
);

  assign y = a ^ b;

endmodule

module hierdemo (
  input  wire a,
  input  wire b,
  input  wire c,
  output wire y,
  output wire z
);

  hier_xor u_first  (.a(a), .b(b), .y(y));
  hier_xor u_second (.a(b), .b(c), .y(z));

endmodule
