// giasdc_cfg: per-channel configuration register of giasdc (architecture.md, section 8).
//
// Load rule:
// - A frame is two bits shifted in from sdi on the rising edge of clk (up to 50 MHz),
//   bw10 first, then cal: after a frame, sr[1] holds bw10 and sr[0] holds cal.
// - sdo is sr[1]: the first bit shifted in comes out after two clk edges, so channels
//   daisy-chain (sdo of one channel to sdi of the next, one clk and le for all).
// - The rising edge of le copies the shift register into the output register by itself,
//   with clk stopped: le is the output register's clock, no clk edge is needed.
// - While le is high the shift register holds (clk edges are ignored).
// - rst_n low clears both registers at once (asynchronous assert). Its release is
//   synchronised to clk by two flip-flops: the host gives two clk edges after rst_n rises,
//   with data ignored, before the first data bit.
// - Reset state: bw10 = 0 (20 MHz mode), cal = 0.
`timescale 1ns / 1ps
module giasdc_cfg (
    input  logic clk,
    input  logic rst_n,
    input  logic sdi,
    output logic sdo,
    input  logic le,
    output logic bw10,
    output logic cal
);
  // Reset synchroniser: asserts with rst_n, releases on the second clk edge after it.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  logic rst_int_n;
  assign rst_int_n = rst_sync[1];

  // Shift register: sr[0] takes sdi, sr[1] takes sr[0]; held while le is high.
  logic [1:0] sr;
  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) sr <= 2'b00;
    else if (!le)   sr <= {sr[0], sdi};
  assign sdo = sr[1];

  // Output register, clocked by le: {bw10, cal} <= {sr[1], sr[0]} on le's rising edge.
  logic [1:0] q;
  always_ff @(posedge le or negedge rst_int_n)
    if (!rst_int_n) q <= 2'b00;
    else            q <= sr;
  assign bw10 = q[1];
  assign cal  = q[0];
endmodule
