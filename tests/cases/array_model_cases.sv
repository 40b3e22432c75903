// =============================================================================
// array_model_cases.sv  Known-answer cases of the array model
// =============================================================================

`timescale 1ns / 1ps

module array_model_cases;

  localparam real DECODE_NS    = 0.5;
  localparam real REPLICA_NS   = 0.5;
  localparam real SAE_NS       = 0.2;
  localparam real SENSE_NS     = 0.4;
  localparam real PRECHARGE_NS = 1.0;

  logic        power_good   = 1'b0;
  logic        done_blocked = 1'b0;
  logic [3:0]  a            = 4'd0;
  logic        wlen         = 1'b0;
  logic [3:0]  sel          = 4'b0001;
  logic [3:0]  sel_b        = 4'b1110;
  logic [3:0]  din_q        = 4'd0;
  logic        wen          = 1'b0;
  logic        we_q         = 1'b0;
  logic        pre_b        = 1'b0;
  wire  [15:0] wl;
  wire         rwl;
  wire         sae;
  wire         stop;
  wire         stop_b;
  wire  [3:0]  dout;

  watbank_array #(
      .DECODE_NS(DECODE_NS), .REPLICA_NS(REPLICA_NS), .DONE_TO_SAE_NS(SAE_NS),
      .SENSE_NS(SENSE_NS), .PRECHARGE_NS(PRECHARGE_NS)
  ) array (
      .power_good(power_good), .done_blocked(done_blocked), .a(a), .wlen(wlen),
      .sel(sel), .sel_b(sel_b), .din_q(din_q), .wen(wen), .we_q(we_q), .pre_b(pre_b),
      .wl(wl), .rwl(rwl), .sae(sae), .stop(stop), .stop_b(stop_b), .dout(dout));

  int passed = 0;
  int failed = 0;
  int hazards_before;

  // ---------------------------------------------------------------------------
  // Access steps
  // ---------------------------------------------------------------------------
  task automatic precharge(input real low_ns = 2.0);
    wlen  = 1'b0;
    wen   = 1'b0;
    #(DECODE_NS + 0.1);
    pre_b = 1'b0;
    #(low_ns);
    pre_b = 1'b1;
    #0.1;
  endtask

  task automatic select(input int row, input int word);
    a     = row[3:0];
    sel   = 4'b0001 << word;
    sel_b = ~(4'b0001 << word);
  endtask

  // Read ended by stop as the controller ends it, or after 3 ns without DONE
  task automatic read(input int row, input int word);
    select(row, word);
    we_q = 1'b0;
    #0.1;
    wlen = 1'b1;
    fork
      @(posedge stop);
      #3;
    join_any
    disable fork;
    wlen = 1'b0;
    #(DECODE_NS + SENSE_NS + 0.1);
  endtask

  task automatic write(input int row, input int word, input logic [3:0] data);
    select(row, word);
    din_q = data;
    we_q  = 1'b1;
    #0.1;
    wlen = 1'b1;
    #(DECODE_NS + 0.1);
    wen = 1'b1;
    #1;
    wen  = 1'b0;
    wlen = 1'b0;
    #(DECODE_NS + 0.1);
  endtask

  task automatic start(input int row, input int word, input logic [3:0] data);
    hazards_before = array.hazards;
    array.load_word(row, word, data);
  endtask

  task automatic judge(input string name, input int want_hazards, input logic [3:0] want_dout);
    int  got;
    bit  ok;
    got = array.hazards - hazards_before;
    ok  = (got == want_hazards) && (dout === want_dout);
    if (ok) passed++; else failed++;
    $display("%-6s %-28s hazards %0d (want %0d), DOUT %b (want %b)",
             ok ? "pass" : "MISS", name, got, want_hazards, dout, want_dout);
    precharge();
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    #5;
    power_good = 1'b1;
    pre_b      = 1'b1;
    #0.1;

    start(3, 1, 4'b1010);
    read(3, 1);
    judge("clean read", 0, 4'b1010);

    start(4, 2, 4'b0000);
    write(4, 2, 4'b0110);
    precharge();
    read(4, 2);
    judge("write, precharge, read", 0, 4'b0110);

    // The written column's low lines win over the new cell's split, so the
    // read returns the written word. DONE is withheld in the write, or the
    // replica line, left down too, would fire sae before any word line.
    start(3, 1, 4'b1010);
    done_blocked = 1'b1;
    write(2, 1, 4'b0101);
    done_blocked = 1'b0;
    read(3, 1);
    judge("read on unrestored lines", 2, 4'b0101);

    start(3, 1, 4'b1010);
    done_blocked = 1'b1;
    write(2, 1, 4'b0101);
    done_blocked = 1'b0;
    precharge(PRECHARGE_NS / 2);
    read(3, 1);
    judge("precharge cut short", 2, 4'b0101);

    start(5, 0, 4'b1100);
    read(5, 0);
    judge("DOUT held", 0, 4'b1100);
    done_blocked = 1'b1;
    start(6, 0, 4'b0011);
    read(6, 0);
    done_blocked = 1'b0;
    judge("read without DONE", 0, 4'b1100);

    start(5, 0, 4'b1100);
    din_q = 4'b0000;
    wen   = 1'b1;
    #1;
    wen   = 1'b0;
    judge("drive with no word line", 2, 4'b1100);

    // Drive ahead of the word line also leaves its column low when it rises
    start(5, 0, 4'b1100);
    select(5, 0);
    we_q = 1'b1;
    wlen = 1'b1;
    #0.1;
    wen  = 1'b1;
    #1;
    judge("wen before rwl", 3, 4'b1100);

    start(5, 0, 4'b1100);
    we_q = 1'b1;
    wlen = 1'b1;
    #(DECODE_NS + 0.1);
    wen   = 1'b1;
    #0.5;
    pre_b = 1'b0;
    #0.5;
    judge("drive under precharge", 2, 4'b1100);

    // Row 8 rises on row 7's split, so the amplifiers get no decision
    start(7, 3, 4'b1001);
    array.load_word(8, 3, 4'b0110);
    select(7, 3);
    we_q = 1'b0;
    #0.1;
    wlen = 1'b1;
    #(DECODE_NS + 0.1);
    a = 4'd8;
    #3;
    judge("address change in an access", 2, 4'bxxxx);

    start(7, 3, 4'b1001);
    read(7, 3);
    precharge();
    a     = 4'd7;
    sel   = 4'b1001;
    sel_b = 4'b0110;
    #0.1;
    wlen = 1'b1;
    #3;
    judge("select not one-hot", 1, 4'bxxxx);

    start(7, 3, 4'b1001);
    read(7, 3);
    precharge();
    a     = 4'd7;
    sel   = 4'b1000;
    sel_b = 4'b1111;
    #0.1;
    wlen = 1'b1;
    #3;
    judge("sel_b not complement", 1, 4'b1001);

    start(7, 3, 4'b1001);
    wen = 1'bx;
    #0.5;
    judge("unknown wen", 1, 4'b1001);

    // The replica line is left down by a write, so clearing we_q fires sae
    start(7, 3, 4'b1001);
    select(7, 3);
    we_q = 1'b1;
    wlen = 1'b1;
    #(DECODE_NS + REPLICA_NS + 0.1);
    wlen = 1'b0;
    #(DECODE_NS + 0.1);
    we_q = 1'b0;
    #1;
    judge("sae with no word line", 1, 4'b1001);

    // A second word line can only come from a broken decoder, so it is forced
    start(5, 0, 4'b1100);
    read(5, 0);
    precharge();
    done_blocked = 1'b1;
    select(5, 0);
    #0.1;
    wlen = 1'b1;
    #(DECODE_NS + 0.1);
    force array.wl[3] = 1'b1;
    #0.5;
    release array.wl[3];
    #0.5;
    done_blocked = 1'b0;
    judge("two word lines", 2, 4'b1100);

    // Precharge fights the word line and erases its split
    start(5, 0, 4'b1100);
    pre_b = 1'b0;
    read(5, 0);
    judge("word line under precharge", 1, 4'bxxxx);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
