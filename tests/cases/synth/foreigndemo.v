// -----------------------------------------------------------------------------
// foreigndemo.v    one instance of a cell outside the library
// -----------------------------------------------------------------------------

(* blackbox *)
module foreign_inv (
  input  wire A,
  output wire Y
);
endmodule

module foreigndemo (
  input  wire a,
  input  wire b,
  output wire y,
  output wire z
);

  assign y = ~(a & b);

  foreign_inv u_foreign (.A(a), .Y(z));

endmodule
