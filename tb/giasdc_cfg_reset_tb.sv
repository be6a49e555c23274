// Reset test of giasdc_cfg (Icarus: iverilog -g2012). Fails on any unknown output.
//
// From power-up (registers x), rst_n is asserted with clk stopped; bw10, cal and sdo must
// be known (0 or 1, never x or z) right after it, through clk edges and an le pulse
// during reset with sdi = x, after the release, through the two clk edges after the
// release (sdi still x: the rule ignores their data) and through a first frame and its
// load. Each output read that is x or z counts once; every one is printed. The outputs
// just before rst_n falls are printed on a POWERUP line and not counted: they are x when
// the registers start unknown, which shows that the test starts from power-up. The last
// line is the summary that benches/logic.sh reads.
`timescale 1ns / 1ps
module giasdc_cfg_reset_tb;
  localparam real T = 20.0;  // clk period, ns (50 MHz)

  logic clk = 1'b0, rst_n = 1'b1, sdi = 1'bx, le = 1'b0;
  wire  sdo, bw10, cal;

  giasdc_cfg dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .sdo(sdo), .le(le), .bw10(bw10), .cal(cal));

  integer checks = 0, unknown = 0;

  task automatic known(input string ctx);
    logic [2:0] v;
    v = {bw10, cal, sdo};
    for (int i = 0; i < 3; i++) begin
      checks++;
      if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN t=%0.3f ns %s: %s = %b", $realtime, ctx,
                 i == 2 ? "bw10" : (i == 1 ? "cal" : "sdo"), v[i]);
      end
    end
  endtask

  task automatic clk_pulse(input logic b, input string ctx);
    sdi = b;
    #(T/4) clk = 1'b1;
    #(T/4) known(ctx);
    #(T/4) clk = 1'b0;
    #(T/4);
  endtask

  // Before reset: the outputs that are unknown, counted apart (the test starts from there)
  integer powerup_unknown = 0;
  task automatic powerup;
    logic [2:0] v;
    v = {bw10, cal, sdo};
    for (int i = 0; i < 3; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) powerup_unknown++;
    $display("POWERUP giasdc_cfg_reset_tb bw10 %b cal %b sdo %b unknown %0d",
             bw10, cal, sdo, powerup_unknown);
  endtask

  initial begin
    #(2*T-1) powerup();
    #1 rst_n = 1'b0;                      // assert with clk stopped
    #1 known("rst_n asserted");
    #(T) known("rst_n held");
    clk_pulse(1'bx, "clk edge 1 in reset, sdi x");
    clk_pulse(1'bx, "clk edge 2 in reset, sdi x");
    clk_pulse(1'bx, "clk edge 3 in reset, sdi x");
    le = 1'b1;
    #1 known("le high in reset");
    #(T) le = 1'b0;
    #(T) rst_n = 1'b1;                    // release with clk stopped
    #1 known("rst_n released");
    #(T) known("rst_n released, clk stopped");
    clk_pulse(1'bx, "ignored edge 1, sdi x");
    clk_pulse(1'bx, "ignored edge 2, sdi x");
    #(T) known("after the ignored edges");
    clk_pulse(1'b1, "first data bit");
    clk_pulse(1'b0, "second data bit");
    le = 1'b1;
    #1 known("le rose");
    #(T) le = 1'b0;
    #(T) known("le fell");
    if (bw10 !== 1'b1 || cal !== 1'b0)
      $display("NOTE frame 1,0 loaded as bw10 %b cal %b (the logic bench judges values)", bw10, cal);
    $display("SUMMARY giasdc_cfg_reset_tb checks %0d unknown %0d", checks, unknown);
    $finish;
  end

  initial begin
    #1ms $display("TIMEOUT giasdc_cfg_reset_tb");
    $finish;
  end
endmodule
