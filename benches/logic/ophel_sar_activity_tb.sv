// SAR control activity for power, gate level
`timescale 1ns / 10ps

module ophel_sar_activity_tb;

  parameter real PERIOD = 312.5;
  parameter int WARMUP = 1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       smp, link, ref_on, snd, lcen, drdy;
  logic [9:1] sp;
  logic [9:0] up, dn, dout;
  logic [9:0] codes [0:15];
  int         count;
  string      path;

  ophel_sar dut (
    .clk, .rst_n, .cmp, .smp, .link, .ref_on, .snd, .lcen,
    .\sp[1] (sp[1]), .\sp[2] (sp[2]), .\sp[3] (sp[3]), .\sp[4] (sp[4]), .\sp[5] (sp[5]),
    .\sp[6] (sp[6]), .\sp[7] (sp[7]), .\sp[8] (sp[8]), .\sp[9] (sp[9]),
    .\up[0] (up[0]), .\up[1] (up[1]), .\up[2] (up[2]), .\up[3] (up[3]), .\up[4] (up[4]),
    .\up[5] (up[5]), .\up[6] (up[6]), .\up[7] (up[7]), .\up[8] (up[8]), .\up[9] (up[9]),
    .\dn[0] (dn[0]), .\dn[1] (dn[1]), .\dn[2] (dn[2]), .\dn[3] (dn[3]), .\dn[4] (dn[4]),
    .\dn[5] (dn[5]), .\dn[6] (dn[6]), .\dn[7] (dn[7]), .\dn[8] (dn[8]), .\dn[9] (dn[9]),
    .\dout[0] (dout[0]), .\dout[1] (dout[1]), .\dout[2] (dout[2]), .\dout[3] (dout[3]),
    .\dout[4] (dout[4]), .\dout[5] (dout[5]), .\dout[6] (dout[6]), .\dout[7] (dout[7]),
    .\dout[8] (dout[8]), .\dout[9] (dout[9]), .drdy
  );

  always #(PERIOD / 2) clk = ~clk;

  // Replay each conversion's decisions: the comparator answers while the
  // clock is high in cycles 5 to 14, and bit = not CMP.
  initial begin
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes file");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
    $readmemb(path, codes, 0, count - 1);
    #(PERIOD * 1.25) rst_n = 1'b1;
    @(posedge clk);
    for (int conversion = 0; conversion < count; conversion++) begin
      if (conversion == WARMUP) begin
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
      end
      repeat (6) @(posedge clk);
      for (int k = 0; k < 10; k++) begin
        #(PERIOD / 8) cmp = ~codes[conversion][9 - k];
        @(posedge clk);
      end
      if (conversion > 0 && dout !== codes[conversion - 1])
        $display("mismatch: conversion %0d gave %b, expected %b", conversion - 1, dout, codes[conversion - 1]);
    end
    @(posedge clk);
    $display("activity: %0d conversions, last code %b", count, dout);
    $finish;
  end

endmodule
