// OPHEL SAR control

module ophel_sar #(
  // Conversions after reset whose codes are not flagged by DRDY
  parameter int Discard = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       smp,
  output logic       link,
  output logic       ref_on,
  output logic       snd,
  output logic       lcen,
  output logic [9:1] sp,
  output logic [9:0] up,
  output logic [9:0] dn,
  output logic [9:0] dout,
  output logic       drdy
);

  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic [1:0] started;
  logic       valid;
  logic       done;
  logic [9:1] set_up;
  logic [9:1] set_down;
  logic       lsb;
  logic [2:0] phase_rise;
  logic [2:0] phase_fall;
  logic       load_output;
  logic       output_clk;

  assign next_cycle = cycle + 4'd1;
  assign valid = (started > 2'(Discard));

  // count cycles and conversions, release the bottom plates at cycle 4
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= 4'd14;
      started <= '0;
      link    <= 1'b0;
      drdy    <= 1'b0;
    end else begin
      cycle <= next_cycle;
      if (next_cycle == 4'd15) begin
        if (!valid) started <= started + 2'd1;
        link <= 1'b1;
        drdy <= done;
      end else if (next_cycle == 4'd4) begin
        link <= 1'b0;
      end else if (next_cycle == 4'd7) begin
        drdy <= 1'b0;
      end
    end
  end

  // Input gate, Send and reference phases: {smp, snd, ref_on}. Send, the section
  // switches and every Sp open at fall 2, the sampling instant. smp falls on the
  // same edge, and ctrlbuf holds the input gate closed until the tops float.
  always_comb begin
    phase_rise = {smp, snd, ref_on};
    if (next_cycle == 4'd15) phase_rise = 3'b110;
    phase_fall = {smp, snd, ref_on};
    if (cycle == 4'd2)  phase_fall = 3'b000;
    if (cycle == 4'd4)  phase_fall = 3'b001;
    if (cycle == 4'd14) phase_fall = 3'b000;
  end

  ophel_dual_edge #(.Width(3)) phase (
    .clk       (clk),
    .rst_n     (rst_n),
    .after_rise(phase_rise),
    .after_fall(phase_fall),
    .q         ({smp, snd, ref_on})
  );

  // decisions on the falling edge: decision k drives node 9-k
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      set_up   <= '0;
      set_down <= '0;
      lsb      <= 1'b0;
      done     <= 1'b0;
      lcen     <= 1'b0;
    end else begin
      lcen <= (cycle >= 4'd4 && cycle <= 4'd13);
      if (cycle == 4'd2) begin
        set_up   <= '0;
        set_down <= '0;
      end
      for (int k = 0; k <= 8; k++) begin
        if (cycle == 4'(k + 5)) begin
          set_up[9 - k]   <= ~cmp;
          set_down[9 - k] <= cmp;
        end
      end
      if (cycle == 4'd14) begin
        lsb  <= ~cmp;
        done <= valid;
      end
    end
  end

  // Each output below is an OR of registers that change on opposite edges,
  // or that fall together, so no switch line can glitch.
  always_comb begin
    for (int m = 1; m <= 9; m++)
      sp[m] = snd | set_up[10 - m] | set_down[10 - m];
    up = {set_up, 1'b0} | {10{link}};
    dn = {set_down, ref_on} | {10{link}};
  end

  // output register, clocked once a conversion
  assign load_output = (next_cycle == 4'd15);

  ophel_clock_gate output_gate (
    .clk   (clk),
    .enable(load_output),
    .gclk  (output_clk)
  );

  always_ff @(posedge output_clk or negedge rst_n)
    if (!rst_n) dout <= '0;
    else        dout <= {set_up, lsb};

endmodule
