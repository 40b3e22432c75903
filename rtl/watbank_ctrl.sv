// =============================================================================
// watbank_ctrl.sv  Access controller for the watbank macro
// =============================================================================

module watbank_ctrl (
    input  logic       clk,
    input  logic [3:0] ra,
    input  logic [1:0] ca,
    input  logic       we,
    input  logic [3:0] din,
    input  logic       stop,
    input  logic       rwl,
    output logic [3:0] a,
    output logic       wlen,
    output logic [3:0] sel,
    output logic [3:0] sel_b,
    output logic [3:0] din_q,
    output logic       wen,
    output logic       we_q,
    output logic       pre_b
);

  logic       clk_buf;
  logic       clk_coarse;
  logic       clk_d;
  logic [3:0] row_q;
  logic [3:0] select_q;
  logic [3:0] data_q;
  logic       write_q;
  logic       start_q;
  logic       clear;
  logic       wlen_int;
  logic       wen_int;
  logic       pre_b_int;

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(clk), .X(clk_buf));

  // Delay chain. clk_d holds wlen low until every register output below has
  // settled, because start_q is still set at the edge after a write or after a
  // read whose DONE never came. The chain must stay longer than the slowest
  // flop clk-to-Q plus its output driver at every corner and crossing, ss at
  // -40 C included, where one dlygate4sd3 alone fell 26 ps short.
  sky130_fd_sc_hd__dlygate4sd3_1 coarse_delay (.A(clk_buf),    .X(clk_coarse));
  sky130_fd_sc_hd__dlygate4sd1_1 fine_delay   (.A(clk_coarse), .X(clk_d));

  // ---------------------------------------------------------------------------
  // Access registers
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk_buf) begin
    row_q    <= ra;
    select_q <= 4'b0001 << ca;
    data_q   <= din;
    write_q  <= we;
  end

  // Start flop, set by every edge and cleared by stop, which the replica
  // raises at the end of a read
  assign clear = stop;

  always_ff @(posedge clk_buf or posedge clear) begin
    if (clear) start_q <= 1'b0;
    else       start_q <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Access control
  // ---------------------------------------------------------------------------
  // There is no reset. The clock is held low at power-up, so wlen, and with it
  // every word line and wen, stays low whatever the flops hold.
  //
  // start_q stays set after a write. With clk alone, wlen would open at the
  // next edge onto the previous access's address and data, so clk_d delays
  // the rising edge. wlen still falls with clk.
  assign wlen_int  = start_q & clk_buf & clk_d;

  // Write drive waits for rwl, one decoder delay after wlen, so that an
  // unselected column is never driven while sel and sel_b switch.
  assign wen_int   = write_q & wlen_int & rwl;

  // Precharge while clk and rwl are both low
  assign pre_b_int = clk_buf | rwl;

  // ---------------------------------------------------------------------------
  // Output drivers
  // ---------------------------------------------------------------------------
  // Each driver is sized to its line (loads in the timing constraints): buf_1
  // up to about 12 fF, buf_2 or inv_2 up to about 60 fF, buf_4 above. sel
  // keeps a buf_4 on 33 fF because its rise, two stages behind the select
  // flop, is the last output before wlen at the slow cold crossing. wen keeps
  // its buf_4 on 56 fF because it sets the write flip time. wlen stays on a
  // buf_1 although its route to the replica's precharge brings it to 20 fF,
  // because a faster wlen would only spend the order margin. sel_b is the
  // select flop inverted, so the select is registered once.
  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : drive
    sky130_fd_sc_hd__buf_1 row_buffer        (.A(row_q[bit_index]),    .X(a[bit_index]));
    sky130_fd_sc_hd__buf_4 select_buffer     (.A(select_q[bit_index]), .X(sel[bit_index]));
    sky130_fd_sc_hd__inv_2 select_b_inverter (.A(select_q[bit_index]), .Y(sel_b[bit_index]));
    sky130_fd_sc_hd__buf_2 data_buffer       (.A(data_q[bit_index]),   .X(din_q[bit_index]));
  end

  sky130_fd_sc_hd__buf_1 wlen_buffer  (.A(wlen_int),  .X(wlen));
  sky130_fd_sc_hd__buf_4 wen_buffer   (.A(wen_int),   .X(wen));
  sky130_fd_sc_hd__buf_2 we_q_buffer  (.A(write_q),   .X(we_q));
  sky130_fd_sc_hd__buf_4 pre_b_buffer (.A(pre_b_int), .X(pre_b));

endmodule
