// Latch-based clock gate

module ophel_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule
