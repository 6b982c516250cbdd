// -----------------------------------------------------------------------------
// leakdemo.v    design for the design-level leakage check
// -----------------------------------------------------------------------------

module leakdemo (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire d,
  input  wire s0,
  input  wire s1,
  input  wire en,
  input  wire gate,
  input  wire data,
  output wire y_nand4,
  output wire y_inv,
  output wire y_buf,
  output wire y_mux,
  output wire q,
  output wire y_q,
  output wire bus
);

  // nand4 driving an inverter and a buffer
  assign y_nand4 = ~(a & b & c & d);
  assign y_inv   = ~y_nand4;
`ifdef LEAK_BUF
  leak_buf buffer (.a(y_nand4), .x(y_buf));
`else
  assign y_buf = y_nand4;
`endif

  // 4:1 multiplexer
  assign y_mux = s1 ? (s0 ? d : c) : (s0 ? b : a);

  // latch, its output gated by b
`ifdef LEAK_LATCH
  reg stored;
  always @(*)
    if (gate)
      stored = data;
  assign q = stored;
`else
  assign q = 1'b0;
`endif
  assign y_q = ~(q & b);

  // Two three-state drivers share the bus, exactly one enabled, so the
  // disabled one's output is held at the other's level.
`ifdef LEAK_TRIBUF
  leak_tribuf drive_c (.a(c), .te_b(en),  .z(bus));
  leak_tribuf drive_d (.a(d), .te_b(~en), .z(bus));
`else
  assign bus = en ? d : c;
`endif

endmodule
