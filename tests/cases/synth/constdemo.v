// -----------------------------------------------------------------------------
// constdemo.v    design that maps to no cell at all
// -----------------------------------------------------------------------------

module constdemo (
  input  wire a,
  output wire y
);

  assign y = a & ~a;

endmodule
