// =============================================================================
// watbank_array.sv  Behavioural array as the controller sees it
// =============================================================================

`timescale 1ns / 1ps

module watbank_array #(
    parameter real DECODE_NS      = -1.0,
    parameter real REPLICA_NS     = -1.0,
    parameter real DONE_TO_SAE_NS = -1.0,
    parameter real SENSE_NS       = -1.0,
    parameter real PRECHARGE_NS   = -1.0
) (
    input  logic        power_good,
    input  logic        done_blocked,
    input  logic [3:0]  a,
    input  logic        wlen,
    input  logic [3:0]  sel,
    input  logic [3:0]  sel_b,
    input  logic [3:0]  din_q,
    input  logic        wen,
    input  logic        we_q,
    input  logic        pre_b,
    output logic [15:0] wl,
    output logic        rwl,
    output logic        sae,
    output logic        stop,
    output logic        stop_b,
    output logic [3:0]  dout
);

  // Line levels: a restored line, one a cell has pulled into a read split,
  // and one at ground after a write or a fight
  localparam logic [1:0] HIGH  = 2'd2;
  localparam logic [1:0] SPLIT = 2'd1;
  localparam logic [1:0] LOW   = 2'd0;

  logic [15:0] stored [16];
  logic [1:0]  bl_level  [16];
  logic [1:0]  blb_level [16];
  logic [1:0]  dl_level  [4];
  logic [1:0]  dlb_level [4];
  logic        replica_restored;
  logic        done;
  int          hazards = 0;

  initial begin
    if (DECODE_NS <= 0.0 || REPLICA_NS <= 0.0 || DONE_TO_SAE_NS <= 0.0 ||
        SENSE_NS <= 0.0 || PRECHARGE_NS <= 0.0)
      $fatal(1, "watbank_array: every delay must be set and positive");
    for (int column = 0; column < 16; column++) begin
      bl_level[column]  = 2'bxx;
      blb_level[column] = 2'bxx;
    end
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      dl_level[bit_index]  = 2'bxx;
      dlb_level[bit_index] = 2'bxx;
    end
  end

  task automatic flag(input string what);
    hazards++;
    $display("hazard at %0.3f ns: %s", $realtime, what);
  endtask

  // Word w, bit b sits in column 4b+w
  task automatic load_word(input int row, input int word, input logic [3:0] data);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      stored[row][4 * bit_index + word] = data[bit_index];
  endtask

  function automatic bit unknown(input logic [31:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic bit lines_restored();
    for (int column = 0; column < 16; column++)
      if (bl_level[column] !== HIGH || blb_level[column] !== HIGH) return 1'b0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (dl_level[bit_index] !== HIGH || dlb_level[bit_index] !== HIGH) return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic [1:0] lower(input logic [1:0] first, input logic [1:0] second);
    if (unknown({first, second})) return 2'bxx;
    return (first < second) ? first : second;
  endfunction

  // ---------------------------------------------------------------------------
  // Row decoder
  // ---------------------------------------------------------------------------
  // The enable and the address take the same delay, as the matched enable path
  // in the decoder does, so a row change under a rising enable gives no glitch.
  logic        enable;
  logic [15:0] row_select;

  always_comb begin
    enable = wlen & stop_b;
    for (int row = 0; row < 16; row++) row_select[row] = enable & (a == row);
  end

  assign #(DECODE_NS) wl  = row_select;
  assign #(DECODE_NS) rwl = enable;

  logic any_word_line;
  logic access_on;
  assign any_word_line = (wl !== 16'd0);
  assign access_on     = any_word_line || (rwl !== 1'b0);

  // ---------------------------------------------------------------------------
  // Precharge
  // ---------------------------------------------------------------------------
  // A line counts as restored once pre_b has stayed low for the whole restore
  // time with no word line and no write drive on. A shorter low pulse leaves
  // every line as it was, and a fight restarts the restore when it ends.
  logic pulling;
  logic restore_done;
  assign pulling = access_on || wen !== 1'b0;
  assign #(PRECHARGE_NS, 0) restore_done = pre_b === 1'b0 && !pulling;

  always @(posedge restore_done) begin
    for (int column = 0; column < 16; column++) begin
      bl_level[column]  = HIGH;
      blb_level[column] = HIGH;
    end
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      dl_level[bit_index]  = HIGH;
      dlb_level[bit_index] = HIGH;
    end
    replica_restored = 1'b1;
    done             = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Cells on a rising word line
  // ---------------------------------------------------------------------------
  // Each cell pulls its 0 side into a split. A line left at ground writes a 0
  // into the cell, so a stored 1 there is lost. An unknown word line or cell,
  // or a precharge still on, leaves the lines unknown.
  for (genvar row = 0; row < 16; row++) begin : rows
    always @(posedge wl[row]) begin
      if (power_good) begin
        if (!lines_restored()) flag($sformatf("word line %0d rose on lines not restored", row));
        if ($countones(wl) > 1) flag($sformatf("word line %0d rose with another word line on", row));
      end
      for (int column = 0; column < 16; column++) begin
        logic value;
        value = stored[row][column];
        if (wl[row] !== 1'b1 || pre_b !== 1'b1 || value !== 1'b0 && value !== 1'b1) begin
          if (bl_level[column] === LOW || blb_level[column] === LOW) stored[row][column] = 1'bx;
          if (bl_level[column] !== LOW)  bl_level[column]  = 2'bxx;
          if (blb_level[column] !== LOW) blb_level[column] = 2'bxx;
        end else if (value === 1'b1) begin
          if (bl_level[column] === LOW) stored[row][column] = 1'bx;
          blb_level[column] = lower(blb_level[column], SPLIT);
        end else begin
          if (blb_level[column] === LOW) stored[row][column] = 1'bx;
          bl_level[column] = lower(bl_level[column], SPLIT);
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Column mux and write buffer
  // ---------------------------------------------------------------------------
  // The write stacks pull one data line to ground through the selected
  // column, and every cell on an open word line of that column takes din_q.
  always @(wen or wl or sel or din_q) begin
    if (wen !== 1'b0) begin
      for (int bit_index = 0; bit_index < 4; bit_index++) begin
        logic data;
        data = din_q[bit_index];
        if (data === 1'b1)      dlb_level[bit_index] = (wen === 1'b1) ? LOW : 2'bxx;
        else if (data === 1'b0) dl_level[bit_index]  = (wen === 1'b1) ? LOW : 2'bxx;
        else begin
          dl_level[bit_index]  = 2'bxx;
          dlb_level[bit_index] = 2'bxx;
        end
        for (int word = 0; word < 4; word++) begin
          int column;
          column = 4 * bit_index + word;
          if (sel[word] === 1'b0) continue;
          bl_level[column]  = dl_level[bit_index];
          blb_level[column] = dlb_level[bit_index];
          for (int row = 0; row < 16; row++) begin
            logic strobe;
            strobe = wen & wl[row] & sel[word];
            if (strobe === 1'b1)
              stored[row][column] = data;
            else if (strobe === 1'bx && stored[row][column] !== data)
              stored[row][column] = 1'bx;
          end
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Replica column
  // ---------------------------------------------------------------------------
  // DONE rises once rwl has stayed on for the replica delay, in writes too.
  // sae and the access end are gated by we_q, as NOR(done_b, we_q) and
  // NAND(done, NOT we_q) are in the replica.
  logic replica_fired;
  assign #(REPLICA_NS) replica_fired = rwl;

  // A replica line not restored has already fallen, so DONE comes at once. An
  // unknown rwl leaves the line and DONE unknown.
  always @(rwl) begin
    if (rwl === 1'b1) begin
      if (power_good && replica_restored !== 1'b1)
        flag("rwl rose on a replica line not restored");
      if (replica_restored !== 1'b1 && !done_blocked) done = 1'b1;
      replica_restored = 1'b0;
    end else if (rwl === 1'bx) begin
      replica_restored = 1'bx;
    end
  end

  always @(replica_fired) begin
    if (!done_blocked) begin
      if (replica_fired === 1'b1)                    done = 1'b1;
      else if (replica_fired === 1'bx && done !== 1'b1) done = 1'bx;
    end
  end

  logic read_end;
  assign read_end = done & ~we_q;

  assign #(DONE_TO_SAE_NS) sae    = read_end;
  assign #(DONE_TO_SAE_NS) stop   = read_end;
  assign #(DONE_TO_SAE_NS) stop_b = ~read_end;

  // ---------------------------------------------------------------------------
  // Sense amplifiers and DOUT
  // ---------------------------------------------------------------------------
  // Each amplifier compares its data lines joined to the selected column's bit
  // lines. Equal or unknown levels give no decision, so DOUT goes unknown.
  always @(posedge sae) begin
    logic [3:0] sensed;
    if (power_good && !any_word_line) flag("sae rose with no word line on");
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      sensed[bit_index] = 1'bx;
      if ($countones(sel) == 1 && !unknown(sel)) begin
        int column;
        logic [1:0] true_level;
        logic [1:0] complement_level;
        column           = 4 * bit_index + $clog2(sel);
        true_level       = lower(bl_level[column], dl_level[bit_index]);
        complement_level = lower(blb_level[column], dlb_level[bit_index]);
        bl_level[column]     = true_level;
        dl_level[bit_index]  = true_level;
        blb_level[column]    = complement_level;
        dlb_level[bit_index] = complement_level;
        if (!unknown({true_level, complement_level}) && true_level != complement_level)
          sensed[bit_index] = (true_level > complement_level);
      end
    end
    dout <= #(SENSE_NS) sensed;
  end

  // ---------------------------------------------------------------------------
  // Hazards
  // ---------------------------------------------------------------------------
  // Level hazards count only once they have lasted 1 ps. The controller's
  // cells run here with no delay, so a flop and the gate it feeds can disagree
  // for a delta cycle, which no transistor array would see.
  localparam real GLITCH_NS = 0.001;

  logic line_under_precharge;
  logic drive_under_precharge;
  logic drive_without_row;
  logic control_unknown;
  logic access_input_unknown;
  logic select_wrong;

  assign #(GLITCH_NS) line_under_precharge  = power_good && access_on && pre_b === 1'b0;
  assign #(GLITCH_NS) drive_under_precharge = power_good && wen === 1'b1 && pre_b === 1'b0;
  assign #(GLITCH_NS) drive_without_row     = power_good && wen === 1'b1 && !any_word_line;
  assign #(GLITCH_NS) control_unknown       = power_good && unknown({wlen, wen, pre_b});
  assign #(GLITCH_NS) access_input_unknown  = power_good && access_on &&
                                              unknown({a, sel, sel_b, din_q, we_q});
  assign #(GLITCH_NS) select_wrong          = power_good && access_on &&
                                              (unknown({sel, sel_b}) || $countones(sel) != 1 ||
                                               sel_b !== ~sel);

  always @(posedge line_under_precharge)  flag("word line on while precharge is on");
  always @(posedge drive_under_precharge) flag("write drive on while precharge is on");
  always @(posedge drive_without_row)     flag("write drive on with no word line on");
  always @(posedge access_input_unknown)  flag("address, select, data or we_q unknown during an access");

  always @(posedge control_unknown)
    flag($sformatf("wlen %b, wen %b, pre_b %b unknown", wlen, wen, pre_b));

  always @(posedge select_wrong)
    flag($sformatf("select %b with sel_b %b during an access", sel, sel_b));

  always @(posedge wen)
    if (power_good && wen === 1'b1 && rwl !== 1'b1) flag("wen rose before rwl");

  always @(a or sel or sel_b or din_q or we_q)
    if (power_good && access_on) flag("address, select, data or we_q changed during an access");

endmodule
