// =============================================================================
// ctrl_reset_tb.sv  Power-up test of the controller with unknown flops
// =============================================================================

`timescale 1ns / 1ps

module ctrl_reset_tb #(
    parameter real DECODE_NS      = -1.0,
    parameter real REPLICA_NS     = -1.0,
    parameter real DONE_TO_SAE_NS = -1.0,
    parameter real SENSE_NS       = -1.0,
    parameter real PRECHARGE_NS   = -1.0
);

  localparam real PERIOD_NS   = 20.0;
  localparam real HIGH_NS     = 10.0;
  localparam real POWER_UP_NS = 40.0;
  localparam real SETTLE_NS   = 10.0;
  localparam real CLOCK_Q_NS  = 2.0;
  localparam real STEP_NS     = 0.5;

  logic        clk = 1'b0;
  logic [3:0]  ra  = 4'b0101;
  logic [1:0]  ca  = 2'd2;
  logic        we  = 1'b0;
  logic [3:0]  din = 4'b1010;

  logic        power_good   = 1'b0;
  logic        done_blocked = 1'b0;

  // The array's own checks stay off: this test counts unknown outputs only
  `include "ctrl_array.svh"

  wire [19:0] outputs = {a, wlen, sel, sel_b, din_q, wen, we_q, pre_b};
  wire [15:0] registered = {a, sel, sel_b, din_q};

  int  power_up_faults = 0;
  int  unknown_bits    = 0;
  bit  wlen_bad;
  bit  wen_bad;
  bit  sae_bad;
  bit  pre_b_bad;
  logic [19:0] unknown_seen = 20'd0;

  // Two cycles after power-up
  initial begin
    #(POWER_UP_NS);
    repeat (2) begin
      clk = 1'b1;
      #(HIGH_NS);
      clk = 1'b0;
      #(PERIOD_NS - HIGH_NS);
    end
  end

  initial begin
    // The flops must come up unknown, or the test proves nothing
    #(SETTLE_NS / 2);
    if (registered !== 16'bx || we_q !== 1'bx)
      $fatal(1, "ctrl_reset_tb: registered outputs %b, we_q %b are known before any edge",
             registered, we_q);

    // Clock low. The check starts once the precharge has restored the replica
    // line, because DONE and so sae are unknown until it has.
    #(SETTLE_NS / 2);
    while ($realtime < POWER_UP_NS - STEP_NS / 2) begin
      if (wlen  !== 1'b0) wlen_bad  = 1'b1;
      if (wen   !== 1'b0) wen_bad   = 1'b1;
      if (sae   !== 1'b0) sae_bad   = 1'b1;
      if (pre_b !== 1'b0) pre_b_bad = 1'b1;
      #(STEP_NS);
    end
    power_up_faults = wlen_bad + wen_bad + sae_bad + pre_b_bad;
    if (wlen_bad)  $display("wlen unknown or high with the clock low");
    if (wen_bad)   $display("wen unknown or high with the clock low");
    if (sae_bad)   $display("sae unknown or high with the clock low");
    if (pre_b_bad) $display("pre_b unknown or high with the clock low");

    // First edge at 40 ns, a read. The second edge writes.
    #(CLOCK_Q_NS);
    we  = 1'b1;
    ra  = 4'b1010;
    ca  = 2'd1;
    din = 4'b0110;
    while ($realtime < POWER_UP_NS + 2 * PERIOD_NS) begin
      for (int index = 0; index < 20; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_seen[index] = 1'b1;
      #(STEP_NS);
    end
    unknown_bits = $countones(unknown_seen);
    if (unknown_bits > 0)
      $display("unknown after the first edge, bits of {a, wlen, sel, sel_b, din_q, wen, we_q, pre_b}: %b",
               unknown_seen);

    $display("unknown_outputs = %0d", unknown_bits + power_up_faults);
    $finish;
  end

endmodule
