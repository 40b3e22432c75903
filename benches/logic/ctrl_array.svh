// =============================================================================
// ctrl_array.svh  Controller and array model, as the testbenches join them
// =============================================================================
// The including module declares clk, ra, ca, we, din, power_good and
// done_blocked, and the five delay parameters.

  wire  [3:0]  a;
  wire         wlen;
  wire  [3:0]  sel;
  wire  [3:0]  sel_b;
  wire  [3:0]  din_q;
  wire         wen;
  wire         we_q;
  wire         pre_b;
  wire  [15:0] wl;
  wire         rwl;
  wire         sae;
  wire         stop;
  wire         stop_b;
  wire  [3:0]  dout;

  watbank_ctrl dut (
      .clk(clk), .ra(ra), .ca(ca), .we(we), .din(din), .stop(stop), .rwl(rwl),
      .a(a), .wlen(wlen), .sel(sel), .sel_b(sel_b), .din_q(din_q), .wen(wen),
      .we_q(we_q), .pre_b(pre_b));

  watbank_array #(
      .DECODE_NS(DECODE_NS), .REPLICA_NS(REPLICA_NS), .DONE_TO_SAE_NS(DONE_TO_SAE_NS),
      .SENSE_NS(SENSE_NS), .PRECHARGE_NS(PRECHARGE_NS)
  ) array (
      .power_good(power_good), .done_blocked(done_blocked), .a(a), .wlen(wlen),
      .sel(sel), .sel_b(sel_b), .din_q(din_q), .wen(wen), .we_q(we_q), .pre_b(pre_b),
      .wl(wl), .rwl(rwl), .sae(sae), .stop(stop), .stop_b(stop_b), .dout(dout));
