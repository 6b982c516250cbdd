// -----------------------------------------------------------------------------
// leakdemo_map.v    sg13g2_stdcell cells of the kit-neutral modules
// -----------------------------------------------------------------------------

// ABC leaves a plain connection unbuffered
module leak_buf (
  input  wire a,
  output wire x
);
  sg13g2_buf_8 cell (.A(a), .X(x));
endmodule

// ABC does not map three-state drivers
module leak_tribuf (
  input  wire a,
  input  wire te_b,
  output wire z
);
  sg13g2_ebufn_2 cell (.A(a), .TE_B(te_b), .Z(z));
endmodule
