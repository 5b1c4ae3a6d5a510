// Register updated on both clock edges

module ophel_dual_edge #(
  parameter int Width = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] after_rise,
  input  logic [Width-1:0] after_fall,
  output logic [Width-1:0] q
);

  logic [Width-1:0] rise_half;
  logic [Width-1:0] fall_half;

  // Each edge toggles its own half so that q = rise_half ^ fall_half changes
  // on one flip-flop at a time and never glitches.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_half <= '0;
    else        rise_half <= after_rise ^ fall_half;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_half <= '0;
    else        fall_half <= after_fall ^ rise_half;

  assign q = rise_half ^ fall_half;

endmodule
