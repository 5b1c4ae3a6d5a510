// SAR control reset test
`timescale 1ns / 1ps

module ophel_sar_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic       smp, link, ref_on, snd, lcen, drdy;
  logic [9:1] sp;
  logic [9:0] up, dn, dout;
  int         failures = 0;
  int         checks = 0;

  ophel_sar dut (.*);

  always #156.25 clk = ~clk;

  // Check every output on both clock edges and count what is unknown.
  task automatic check_known(input string when);
    logic [55:0] outputs;
    outputs = {smp, link, ref_on, snd, lcen, sp, up, dn, dout, drdy};
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL %s at %0t ns: unknown output %b", when, $time, outputs);
    end
  endtask

  always @(clk) if (rst_n !== 1'bx) check_known("running");

  initial begin
    $display("reset test: unknown inputs, then reset with the clock running");
    #400;
    rst_n = 1'b0;
    cmp = 1'b0;
    #1;
    check_known("reset asserted");
    if ({smp, link, ref_on, snd, sp, up, dn, lcen, drdy} !== '0) begin
      failures++;
      $display("FAIL reset leaves a switch closed");
    end

    #2000;
    $display("reset test: release, comparator toggling");
    @(negedge clk) rst_n = 1'b1;
    repeat (16 * 4) begin
      @(posedge clk) cmp = $urandom_range(1);
      if (drdy && $time < 400 + 2000 + 2 * 16 * 312.5) begin
        failures++;
        $display("FAIL ready before the discarded and one whole conversion at %0t ns", $time);
      end
    end

    $display("reset test: reset in mid conversion");
    @(negedge clk) #40 rst_n = 1'b0;
    #1;
    check_known("reset mid conversion");
    if ({smp, link, ref_on, snd, sp, up, dn, lcen, drdy} !== '0) begin
      failures++;
      $display("FAIL reset in mid conversion leaves a switch closed");
    end
    #1000 rst_n = 1'b1;
    repeat (40) @(posedge clk);

    $display("reset test: %0d checks, %0d failures", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
