// =============================================================================
// ctrl_tb.sv  Self-checking testbench of the controller
// =============================================================================

`timescale 1ns / 1ps

module ctrl_tb #(
    parameter real DECODE_NS      = -1.0,
    parameter real REPLICA_NS     = -1.0,
    parameter real DONE_TO_SAE_NS = -1.0,
    parameter real SENSE_NS       = -1.0,
    parameter real PRECHARGE_NS   = -1.0
);

  localparam real PERIOD_NS   = 20.0;
  localparam real HIGH_NS     = 10.0;
  localparam real INPUT_NS    = 2.0;
  localparam real RAMP_NS     = 10.0;
  localparam real POWER_UP_NS = 40.0;
  localparam int  SEED        = 1;
  localparam int  RANDOM_RUN  = 256;

  // ---------------------------------------------------------------------------
  // Controller and array
  // ---------------------------------------------------------------------------
  logic        clk          = 1'b0;
  logic [3:0]  ra;
  logic [1:0]  ca;
  logic        we;
  logic [3:0]  din;
  logic        power_good   = 1'b0;
  logic        done_blocked = 1'b0;

  `include "ctrl_array.svh"

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  // Held low through power-up, then 50 MHz
  initial begin
    #(POWER_UP_NS);
    forever begin
      clk = 1'b1;
      #(HIGH_NS);
      clk = 1'b0;
      #(PERIOD_NS - HIGH_NS);
    end
  end

  // ---------------------------------------------------------------------------
  // Reference memory and counts
  // ---------------------------------------------------------------------------
  logic [3:0] reference [16][4];
  int         data_errors     = 0;
  int         sequence_errors = 0;
  int         reads           = 0;
  int         writes          = 0;
  int         withheld        = 0;

  task automatic sequence_error(input string where, input string what);
    sequence_errors++;
    $display("sequence error at %0.1f ns (%s): %s", $realtime, where, what);
  endtask

  // ---------------------------------------------------------------------------
  // Event counts within a cycle
  // ---------------------------------------------------------------------------
  int  word_line_rises [16];
  int  rwl_rises;
  int  sae_rises;
  int  stop_rises;
  int  wen_rises;
  int  pre_b_falls;
  int  dout_changes;
  real word_line_fall_ns;
  real wlen_fall_ns;

  for (genvar row = 0; row < 16; row++) begin : monitor
    always @(posedge wl[row]) word_line_rises[row]++;
    always @(negedge wl[row]) word_line_fall_ns = $realtime;
  end

  always @(negedge wlen)  wlen_fall_ns = $realtime;
  always @(posedge rwl)   rwl_rises++;
  always @(posedge sae)   sae_rises++;
  always @(posedge stop)  stop_rises++;
  always @(posedge wen)   wen_rises++;
  always @(negedge pre_b) pre_b_falls++;
  always @(dout)          dout_changes++;

  // ---------------------------------------------------------------------------
  // Access driver
  // ---------------------------------------------------------------------------
  // The inputs of an access are set 2 ns after the edge before it. The checker
  // takes them at its own edge from the next_ values.
  logic       next_write;
  int         next_row;
  int         next_word;
  logic [3:0] next_data;
  logic       next_blocked;
  string      next_case;

  task automatic access(input string name, input logic write, input int row, input int word,
                        input logic [3:0] data, input logic blocked = 1'b0);
    ra           = row[3:0];
    ca           = word[1:0];
    we           = write;
    din          = data;
    next_write   = write;
    next_row     = row;
    next_word    = word;
    next_data    = data;
    next_blocked = blocked;
    next_case    = name;
    @(posedge clk);
    #(INPUT_NS);
  endtask

  task automatic write_word(input string name, input int row, input int word, input logic [3:0] data);
    access(name, 1'b1, row, word, data);
  endtask

  // Reads drive din with the complement of the stored word, so that a read
  // which writes by mistake shows in a later read
  task automatic read_word(input string name, input int row, input int word,
                           input logic blocked = 1'b0);
    access(name, 1'b0, row, word, ~reference[row][word], blocked);
  endtask

  // ---------------------------------------------------------------------------
  // Checker
  // ---------------------------------------------------------------------------
  logic [3:0] last_read = 4'bxxxx;

  always @(posedge clk) begin : cycle_check
    logic       write;
    int         row;
    int         word;
    logic [3:0] data;
    logic       blocked;
    string      name;
    logic [3:0] expected;
    real        edge_ns;
    bit         read_wrong;

    write   = next_write;
    row     = next_row;
    word    = next_word;
    data    = next_data;
    blocked = next_blocked;
    name    = next_case;
    edge_ns = $realtime;

    done_blocked = blocked;
    for (int index = 0; index < 16; index++) word_line_rises[index] = 0;
    rwl_rises         = 0;
    sae_rises         = 0;
    stop_rises        = 0;
    wen_rises         = 0;
    pre_b_falls       = 0;
    dout_changes      = 0;
    word_line_fall_ns = -1.0;
    wlen_fall_ns      = -1.0;

    if (write) begin
      reference[row][word] = data;
      expected             = last_read;
      writes++;
    end else if (blocked) begin
      expected = last_read;
      withheld++;
    end else begin
      expected  = reference[row][word];
      last_read = expected;
      reads++;
    end

    // Read data before the clock falls
    #(HIGH_NS - 0.1);
    read_wrong = (dout !== expected);

    // End of the cycle
    #(PERIOD_NS - HIGH_NS - 0.9);
    if (dout !== expected) read_wrong = 1'b1;
    if (read_wrong) begin
      data_errors++;
      $display("data error at %0.1f ns (%s): %s row %0d word %0d, DOUT %b, expected %b",
               edge_ns, name, write ? "write" : (blocked ? "read without DONE" : "read"),
               row, word, dout, expected);
    end

    for (int index = 0; index < 16; index++)
      if (word_line_rises[index] != (index == row ? 1 : 0))
        sequence_error(name, $sformatf("word line %0d rose %0d times for row %0d",
                                       index, word_line_rises[index], row));
    if (rwl_rises != 1)
      sequence_error(name, $sformatf("rwl rose %0d times", rwl_rises));
    if (wen_rises != (write ? 1 : 0))
      sequence_error(name, $sformatf("wen rose %0d times", wen_rises));
    if (sae_rises != ((write || blocked) ? 0 : 1))
      sequence_error(name, $sformatf("sae rose %0d times", sae_rises));
    if (stop_rises != ((write || blocked) ? 0 : 1))
      sequence_error(name, $sformatf("stop rose %0d times", stop_rises));
    if (dout_changes > ((write || blocked) ? 0 : 1))
      sequence_error(name, $sformatf("DOUT changed %0d times", dout_changes));
    if (pre_b_falls != 1)
      sequence_error(name, $sformatf("pre_b fell %0d times", pre_b_falls));
    if (!write && !blocked && (wlen_fall_ns < edge_ns || wlen_fall_ns >= edge_ns + HIGH_NS))
      sequence_error(name, "wlen did not fall before the clock in a read");
    if ((write || blocked) && wlen_fall_ns < edge_ns + HIGH_NS)
      sequence_error(name, "wlen fell before the clock in a write or with DONE withheld");
    if (blocked && word_line_fall_ns < edge_ns + HIGH_NS)
      sequence_error(name, "word line fell before the clock with DONE withheld");
    if (wl !== 16'd0 || rwl !== 1'b0 || wlen !== 1'b0 || wen !== 1'b0)
      sequence_error(name, "word line, rwl, wlen or wen still on at the end of the cycle");
    if (pre_b !== 1'b0 || sae !== 1'b0 || stop !== 1'b0 || stop_b !== 1'b1)
      sequence_error(name, "precharge off, or sae or stop still on, at the end of the cycle");
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  initial begin : stimulus
    int         seed;
    string      first;
    logic [3:0] data;
    int         row;
    int         word;

    if (!$value$plusargs("first=%s", first) || (first != "write" && first != "read"))
      $fatal(1, "ctrl_tb: +first=write or +first=read is required");
    $display("ctrl_tb: decode %0.2f, replica %0.2f, done to sae %0.2f, sense %0.2f, precharge %0.2f ns, first access a %s",
             DECODE_NS, REPLICA_NS, DONE_TO_SAE_NS, SENSE_NS, PRECHARGE_NS, first);

    // Power-up state of the cells, fixed seed
    seed = SEED;
    for (int r = 0; r < 16; r++)
      for (int w = 0; w < 4; w++) reference[r][w] = $random(seed);

    // Inputs known from time 0, flops unknown, clock low. The array takes its
    // power-up state and starts its checks at the end of the supply ramp.
    ra = 4'd5;
    ca = 2'd2;
    we = (first == "write");
    din = ~reference[5][2];
    #(RAMP_NS);
    for (int r = 0; r < 16; r++)
      for (int w = 0; w < 4; w++) array.load_word(r, w, reference[r][w]);
    power_good = 1'b1;

    // First access after power-up
    if (first == "write") begin
      write_word("first access after power-up", 5, 2, ~reference[5][2]);
      read_word ("first access after power-up", 5, 2);
    end else begin
      read_word ("first access after power-up", 5, 2);
      write_word("first access after power-up", 5, 2, ~reference[5][2]);
      read_word ("first access after power-up", 5, 2);
    end

    // Read after write, opposite data on the same bit lines
    write_word("read after write", 7, 1, 4'b0101);
    write_word("read after write", 3, 1, 4'b1010);
    read_word ("read after write", 7, 1);
    read_word ("read after write", 3, 1);
    write_word("read after write", 3, 1, 4'b0101);
    read_word ("read after write", 3, 1);

    // Write after read
    read_word ("write after read", 7, 1);
    write_word("write after read", 7, 1, 4'b1010);
    read_word ("write after read", 7, 1);
    read_word ("write after read", 3, 1);
    write_word("write after read", 12, 1, 4'b1010);
    read_word ("write after read", 12, 1);

    // Same row, other column
    write_word("same row, other column", 9, 0, 4'b1100);
    write_word("same row, other column", 9, 3, 4'b0011);
    read_word ("same row, other column", 9, 0);
    read_word ("same row, other column", 9, 3);
    write_word("same row, other column", 9, 1, 4'b1111);
    read_word ("same row, other column", 9, 2);
    read_word ("same row, other column", 9, 1);
    write_word("same row, other column", 9, 2, 4'b0000);
    read_word ("same row, other column", 9, 1);
    read_word ("same row, other column", 9, 2);

    // Row change
    write_word("row change", 0, 2, 4'b0110);
    write_word("row change", 15, 2, 4'b1001);
    read_word ("row change", 0, 2);
    read_word ("row change", 15, 2);
    read_word ("row change", 0, 2);
    write_word("row change", 1, 3, 4'b0011);
    write_word("row change", 14, 3, 4'b1100);
    read_word ("row change", 1, 3);
    read_word ("row change", 14, 0);
    read_word ("row change", 14, 3);

    // Back-to-back writes to one word
    write_word("back-to-back writes", 6, 2, 4'b0001);
    write_word("back-to-back writes", 6, 2, 4'b1110);
    write_word("back-to-back writes", 6, 2, 4'b1011);
    read_word ("back-to-back writes", 6, 2);
    write_word("back-to-back writes", 6, 2, 4'b0100);
    write_word("back-to-back writes", 6, 2, 4'b0100);
    read_word ("back-to-back writes", 6, 2);

    // DONE withheld in one read, then a read and then a write
    write_word("read without DONE", 2, 0, 4'b1011);
    read_word ("read without DONE", 6, 2);
    read_word ("read without DONE", 2, 0, 1'b1);
    read_word ("read without DONE", 2, 0);
    read_word ("read without DONE", 6, 2, 1'b1);
    write_word("read without DONE", 6, 2, 4'b1001);
    read_word ("read without DONE", 6, 2);

    // Random accesses, fixed seed
    for (int index = 0; index < RANDOM_RUN; index++) begin
      row  = $unsigned($random(seed)) % 16;
      word = $unsigned($random(seed)) % 4;
      data = $random(seed);
      if ($random(seed) & 1) write_word("random", row, word, data);
      else                   read_word ("random", row, word);
    end

    // Every word read back
    for (int r = 0; r < 16; r++)
      for (int w = 0; w < 4; w++) read_word("read-back", r, w);

    // The last access is checked at 19 ns into its cycle
    #(PERIOD_NS - INPUT_NS - 0.5);
    $display("accesses: %0d writes, %0d reads, %0d reads without DONE", writes, reads, withheld);
    $display("data errors: %0d", data_errors);
    $display("sequence errors: %0d", sequence_errors);
    $display("array hazards: %0d", array.hazards);
    $display("failures = %0d", data_errors + sequence_errors + array.hazards);
    $finish;
  end

endmodule
