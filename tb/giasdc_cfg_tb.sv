// Self-checking bench of giasdc_cfg (Icarus: iverilog -g2012).
//
// Two channels in a daisy chain (host -> u0.sdi, u0.sdo -> u1.sdi; clk, le and rst_n
// shared), driven by the host sequence of the load rule with clk stopped low between
// transfers, at 50 MHz (20 ns period). After every host action all six outputs (bw10, cal,
// sdo of both channels) are compared with a reference model of the rule written here as
// tasks on the bits the host has sent, apart from the RTL's registers; directed checks
// add the expected values of each test. Any x or z counts as a mismatch. Every mismatch
// is printed; the last line is the summary that benches/logic.sh reads.
//
// Tests: the host sequence from power-up with the frame 1, 0 (bw10 = 1, cal = 0); every
// frame loaded after every frame, in both orders; a daisy chain of two channels with every
// pair of frames and sdo after every edge; le high holding the shift register; a reset in
// the middle of a transfer (between edges and with clk high).
`timescale 1ns / 1ps
module giasdc_cfg_tb;
  localparam real T = 20.0;  // clk period, ns (50 MHz)

  logic clk = 1'b0, rst_n = 1'b1, sdi = 1'b0, le = 1'b0;
  wire  sdo0, sdo1, bw10_0, cal_0, bw10_1, cal_1;

  giasdc_cfg u0 (.clk(clk), .rst_n(rst_n), .sdi(sdi),  .sdo(sdo0), .le(le), .bw10(bw10_0), .cal(cal_0));
  giasdc_cfg u1 (.clk(clk), .rst_n(rst_n), .sdi(sdo0), .sdo(sdo1), .le(le), .bw10(bw10_1), .cal(cal_1));

  integer checks = 0, mismatches = 0;

  // ---- Reference model of the rule --------------------------------------------------
  // sent[0] is the bit the host shifted last, sent[k] the one shifted k edges before it.
  // A channel holds the last frame that reached it: channel 0 the bits sent[1] (its first,
  // bw10) and sent[0] (cal); channel 1 the frame before, sent[3] and sent[2]. A channel's
  // sdo is its first bit. After reset nothing has been sent (all 0); the two edges after
  // release and the edges while le is high send nothing; the rising edge of le shows
  // each channel's frame on its bw10 and cal.
  bit       m_sent [0:3];
  bit       m_bw10 [0:1];
  bit       m_cal  [0:1];
  bit       m_in_reset = 1'b0;
  integer   m_ignore = 0;   // clk edges still to be ignored after the release of rst_n
  bit       m_le = 1'b0;

  task automatic model_reset_assert;
    for (int k = 0; k < 4; k++) m_sent[k] = 1'b0;
    for (int c = 0; c < 2; c++) begin m_bw10[c] = 1'b0; m_cal[c] = 1'b0; end
    m_in_reset = 1'b1;
    m_ignore   = 2;
  endtask

  task automatic model_reset_release;
    m_in_reset = 1'b0;
    m_ignore   = 2;
  endtask

  task automatic model_clk_edge(input bit b);
    if (m_in_reset) return;
    if (m_ignore > 0) begin m_ignore--; return; end
    if (m_le) return;
    for (int k = 3; k > 0; k--) m_sent[k] = m_sent[k-1];
    m_sent[0] = b;
  endtask

  task automatic model_le(input bit level);
    if (level && !m_le && !m_in_reset && m_ignore == 0) begin
      m_bw10[0] = m_sent[1]; m_cal[0] = m_sent[0];
      m_bw10[1] = m_sent[3]; m_cal[1] = m_sent[2];
    end
    m_le = level;
  endtask

  // ---- Checks ------------------------------------------------------------------------
  task automatic check1(input string what, input logic got, input bit exp);
    checks++;
    if (got !== exp) begin
      mismatches++;
      $display("MISMATCH t=%0.3f ns %s: got %b, expected %b", $realtime, what, got, exp);
    end
  endtask

  task automatic check_model(input string ctx);
    check1({ctx, ": u0.bw10"}, bw10_0, m_bw10[0]);
    check1({ctx, ": u0.cal"},  cal_0,  m_cal[0]);
    check1({ctx, ": u0.sdo"},  sdo0,   m_sent[1]);
    check1({ctx, ": u1.bw10"}, bw10_1, m_bw10[1]);
    check1({ctx, ": u1.cal"},  cal_1,  m_cal[1]);
    check1({ctx, ": u1.sdo"},  sdo1,   m_sent[3]);
  endtask

  // ---- Host --------------------------------------------------------------------------
  // One clk pulse with sdi set a quarter period before the rising edge; clk is low
  // before and after (stopped between transfers).
  task automatic host_bit(input bit b, input string ctx);
    sdi = b;
    #(T/4) clk = 1'b1;
    model_clk_edge(b);
    #(T/4) check_model({ctx, " after a clk edge"});
    #(T/4) clk = 1'b0;
    #(T/4);
  endtask

  task automatic host_frame(input bit bw10_bit, input bit cal_bit, input string ctx);
    host_bit(bw10_bit, ctx);  // first bit: bw10
    host_bit(cal_bit,  ctx);  // last bit: cal
    #(2*T);                   // clk stopped
  endtask

  // le pulse with clk stopped: outputs checked right after the rising edge.
  task automatic host_load(input string ctx);
    le = 1'b1;
    model_le(1'b1);
    #1 check_model({ctx, " after le rose"});
    #(T-1) le = 1'b0;
    model_le(1'b0);
    #(T) check_model({ctx, " after le fell"});
  endtask

  task automatic host_reset_assert(input string ctx);
    rst_n = 1'b0;
    model_reset_assert();
    #1 check_model({ctx, " after rst_n fell"});
  endtask

  // Release, then the two clk edges with data ignored (sdi = 1 to show it is ignored).
  task automatic host_reset_release(input string ctx);
    #(T) rst_n = 1'b1;
    model_reset_release();
    #(T) check_model({ctx, " after rst_n rose"});
    host_bit(1'b1, {ctx, " ignored edge 1"});
    host_bit(1'b1, {ctx, " ignored edge 2"});
    #(2*T);
  endtask

  task automatic expect_frame(input int ch, input bit [1:0] f, input string ctx);
    check1($sformatf("%s: u%0d.bw10 of frame %b", ctx, ch, f), ch ? bw10_1 : bw10_0, f[1]);
    check1($sformatf("%s: u%0d.cal of frame %b",  ctx, ch, f), ch ? cal_1  : cal_0,  f[0]);
  endtask

  // ---- Tests -------------------------------------------------------------------------
  initial begin
    for (int k = 0; k < 4; k++) m_sent[k] = 1'b0;
    for (int c = 0; c < 2; c++) begin m_bw10[c] = 1'b0; m_cal[c] = 1'b0; end

    // 1. Host sequence from power-up: reset, two ignored edges, frame 1, 0, le.
    #(2*T);
    host_reset_assert("power-up reset");
    expect_frame(0, 2'b00, "reset state");
    expect_frame(1, 2'b00, "reset state");
    host_reset_release("power-up reset");
    expect_frame(0, 2'b00, "after the ignored edges");
    host_frame(1'b1, 1'b0, "frame 1,0");
    expect_frame(0, 2'b00, "frame 1,0 shifted, le not yet");
    host_load("frame 1,0");
    check1("frame 1,0: u0.bw10 = 1", bw10_0, 1'b1);
    check1("frame 1,0: u0.cal = 0",  cal_0,  1'b0);

    // 2. Every frame loaded after every frame, both orders (all 16 ordered pairs).
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++) begin
        string ctx;
        ctx = $sformatf("pair %b then %b", a[1:0], b[1:0]);
        host_frame(a[1], a[0], {ctx, ", first"});
        host_load({ctx, ", first"});
        expect_frame(0, a[1:0], ctx);
        host_frame(b[1], b[0], {ctx, ", second"});
        expect_frame(0, a[1:0], {ctx, ", second shifted, le not yet"});
        host_load({ctx, ", second"});
        expect_frame(0, b[1:0], ctx);
      end

    // 3. Daisy chain: four bits, the far channel's frame first; sdo checked every edge.
    for (int f1 = 0; f1 < 4; f1++)
      for (int f0 = 0; f0 < 4; f0++) begin
        string ctx;
        ctx = $sformatf("chain u1 %b, u0 %b", f1[1:0], f0[1:0]);
        host_bit(f1[1], ctx); host_bit(f1[0], ctx);
        check1({ctx, ": u0.sdo is u1's bw10 after two edges"}, sdo0, f1[1]);
        host_bit(f0[1], ctx); host_bit(f0[0], ctx);
        check1({ctx, ": u0.sdo is u0's bw10"}, sdo0, f0[1]);
        check1({ctx, ": u1.sdo is u1's bw10"}, sdo1, f1[1]);
        #(2*T);
        host_load(ctx);
        expect_frame(0, f0[1:0], ctx);
        expect_frame(1, f1[1:0], ctx);
      end

    // 4. le high holds the shift register: frame A loaded, frame B clocked while le is
    //    high, le pulsed again: still A; then B with le low.
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++) begin
        string ctx;
        ctx = $sformatf("le hold %b over %b", a[1:0], b[1:0]);
        host_frame(a[1], a[0], ctx);
        le = 1'b1; model_le(1'b1);
        #1 check_model({ctx, " le high"});
        expect_frame(0, a[1:0], {ctx, " le high"});
        #(T);
        host_bit(b[1], {ctx, " clk while le high"});
        host_bit(b[0], {ctx, " clk while le high"});
        check1({ctx, ": u0.sdo held"}, sdo0, a[1]);
        #(T) le = 1'b0; model_le(1'b0);
        #(2*T);
        host_load({ctx, " le again"});
        expect_frame(0, a[1:0], {ctx, " le again"});
        host_frame(b[1], b[0], ctx);
        host_load(ctx);
        expect_frame(0, b[1:0], ctx);
      end

    // 5. Reset in the middle of a transfer: with 1, 1 loaded, one bit shifted, then
    //    rst_n falls with clk stopped (between edges); everything clears with no edge.
    host_frame(1'b1, 1'b1, "mid-transfer reset, frame 1,1");
    host_load("mid-transfer reset, frame 1,1");
    host_frame(1'b1, 1'b1, "mid-transfer reset, second 1,1");
    host_bit(1'b1, "mid-transfer reset, one bit");
    host_reset_assert("mid-transfer reset");
    expect_frame(0, 2'b00, "mid-transfer reset");
    expect_frame(1, 2'b00, "mid-transfer reset");
    check1("mid-transfer reset: u0.sdo = 0", sdo0, 1'b0);
    check1("mid-transfer reset: u1.sdo = 0", sdo1, 1'b0);
    host_reset_release("mid-transfer reset");
    host_frame(1'b1, 1'b0, "after mid-transfer reset");
    host_load("after mid-transfer reset");
    expect_frame(0, 2'b10, "after mid-transfer reset");

    //    and rst_n falling while clk is high, in the middle of a frame
    host_frame(1'b1, 1'b1, "reset with clk high, frame 1,1");
    host_load("reset with clk high, frame 1,1");
    sdi = 1'b1;
    #(T/4) clk = 1'b1; model_clk_edge(1'b1);
    #(T/8) host_reset_assert("reset with clk high");
    expect_frame(0, 2'b00, "reset with clk high");
    #(T/8) clk = 1'b0;
    host_reset_release("reset with clk high");
    host_frame(1'b0, 1'b1, "after reset with clk high");
    host_load("after reset with clk high");
    expect_frame(0, 2'b01, "after reset with clk high");

    $display("SUMMARY giasdc_cfg_tb checks %0d mismatches %0d", checks, mismatches);
    $finish;
  end

  // Watchdog: a bench that stops early ends without its summary line.
  initial begin
    #1ms $display("TIMEOUT giasdc_cfg_tb");
    $finish;
  end
endmodule
