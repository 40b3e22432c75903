// =============================================================================
// watbank_model.sv  Real-number model of read delay and access energy
// =============================================================================

module watbank_model;

  // ---------------------------------------------------------------------------
  // Organisation
  // ---------------------------------------------------------------------------
  localparam int  SLICES            = 4;
  localparam int  WORDS_DRAWN       = 4;
  localparam int  K_REPLICA         = 3;       // enabled replica cells
  localparam int  N_DL_PRECHARGE    = 2;
  localparam real V_RESTORE         = 0.010;   // precharge ends within 10 mV
  localparam real T_LOW             = 10.0e-9; // low phase at 50 MHz

  // ---------------------------------------------------------------------------
  // Parameters from the block simulations, in SI units
  // ---------------------------------------------------------------------------
  real V_DD;
  real C_BL, C_DL, C_WL, C_RBL, C_RDL;
  real R_cell, R_col, R_PC;
  real I_PT;
  real T_CK, T_DEC, T_SKEW, T_INV, T_CHAIN;
  real V_trip;
  real T_ON_read, T_ON_write;
  real T_SA_small, T_SA_large, dV_small, dV_large;
  real E_path_read, E_path_write, E_SA;

  // ---------------------------------------------------------------------------
  // Terms
  // ---------------------------------------------------------------------------
  real tau_PC, T_PC;
  real tau_read, tau_rep, T_REP_RC, T_WIN, dV_DL, tau_SA, T_SA, T_WL, T_read;
  real C_WL_row, V_BL, E_WL, E_sel_read, E_half_read, E_half_write, E_sel_write;
  real E_logic_read, E_logic_write, E_read, E_write;

  // Line left at V_DD - dV, recharged from the supply
  function automatic real recharge(input real c, input real dv);
    return c * V_DD * dv;
  endfunction

  // Half-selected bit line, discharged by I_PT for dt, at most to 0 V
  function automatic real half_selected(input real dt);
    real dv;
    dv = I_PT * dt / C_BL;
    if (dv > V_DD) dv = V_DD;
    return recharge(C_BL, dv);
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file: one "name value" a line, every name required
  // ---------------------------------------------------------------------------
  localparam int N_PARAMETERS = 25;

  string path;
  bit [N_PARAMETERS-1:0] found;

  // Words a row, four as drawn; +words=N scales the row for the energy record
  int words;
  int N_HALF;

  task automatic set_parameter(input logic [8*24-1:0] name, input real value);
    case (name)
      "vdd":             begin V_DD         = value;          found[0]  = 1; end
      "c_bl_ff":         begin C_BL         = value * 1e-15;  found[1]  = 1; end
      "c_dl_ff":         begin C_DL         = value * 1e-15;  found[2]  = 1; end
      "c_wl_ff":         begin C_WL         = value * 1e-15;  found[3]  = 1; end
      "r_cell_kohm":     begin R_cell       = value * 1e3;    found[4]  = 1; end
      "r_col_kohm":      begin R_col        = value * 1e3;    found[5]  = 1; end
      "r_pc_kohm":       begin R_PC         = value * 1e3;    found[6]  = 1; end
      "i_pt_ua":         begin I_PT         = value * 1e-6;   found[7]  = 1; end
      "t_ck_ns":         begin T_CK         = value * 1e-9;   found[8]  = 1; end
      "t_dec_ns":        begin T_DEC        = value * 1e-9;   found[9]  = 1; end
      "t_skew_ns":       begin T_SKEW       = value * 1e-9;   found[10] = 1; end
      "t_inv_ns":        begin T_INV        = value * 1e-9;   found[11] = 1; end
      "t_chain_ns":      begin T_CHAIN      = value * 1e-9;   found[12] = 1; end
      "v_trip":          begin V_trip       = value;          found[13] = 1; end
      "t_wl_read_ns":    begin T_ON_read    = value * 1e-9;   found[14] = 1; end
      "t_wl_write_ns":   begin T_ON_write   = value * 1e-9;   found[15] = 1; end
      "t_sa_small_ns":   begin T_SA_small   = value * 1e-9;   found[16] = 1; end
      "t_sa_large_ns":   begin T_SA_large   = value * 1e-9;   found[17] = 1; end
      "split_small_mv":  begin dV_small     = value * 1e-3;   found[18] = 1; end
      "split_large_mv":  begin dV_large     = value * 1e-3;   found[19] = 1; end
      "e_path_read_pj":  begin E_path_read  = value * 1e-12;  found[20] = 1; end
      "e_path_write_pj": begin E_path_write = value * 1e-12;  found[21] = 1; end
      "e_sa_pj":         begin E_SA         = value * 1e-12;  found[22] = 1; end
      "c_rbl_ff":        begin C_RBL        = value * 1e-15;  found[23] = 1; end
      "c_rdl_ff":        begin C_RDL        = value * 1e-15;  found[24] = 1; end
      default:           ;
    endcase
  endtask

  // Lines that start with # are comments
  task automatic read_parameters;
    logic [8*24-1:0] name;
    logic [8*24-1:0] rest;
    string           line;
    real             value;
    int              handle;
    int              count;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: cannot open %s", path);
    found = '0;
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2) $fatal(1, "model: unparsed line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(handle);
    if (~&found) $fatal(1, "model: parameters missing from %s (found %b)", path, found);
  endtask

  // ---------------------------------------------------------------------------
  // Equations
  // ---------------------------------------------------------------------------
  task automatic evaluate;
    // Precharge, equations 4 and 6 of section V, from a line at 0 V. The
    // data line has N_DL_PRECHARGE cells of its own.
    tau_PC = R_PC * ((C_DL / N_DL_PRECHARGE > C_BL) ? C_DL / N_DL_PRECHARGE : C_BL);
    T_PC   = tau_PC * $ln(V_DD / V_RESTORE);

    // Bit-line development, equation 7: cell driver and access in series
    // onto the bit line, then through the column mux onto the data line
    tau_read = R_cell * C_BL + (R_cell + R_col) * C_DL;

    // Replica window, word line to SAE: the replica bit line falls to its
    // first inverter's trip level, then the inverters and the SAE gate.
    // Equation 7 on the replica column with its K_REPLICA cells in parallel.
    // The inverter reads the bit line, ahead of the replica's mux gate, so
    // both line capacitances sit behind the cells' resistance alone.
    tau_rep  = (R_cell / K_REPLICA) * (C_RBL + C_RDL);
    T_REP_RC = tau_rep * $ln(V_DD / V_trip);
    T_WIN    = T_SKEW + T_REP_RC + T_INV + T_CHAIN;

    // Split at SAE, equation 4's development term solved for the line
    dV_DL = V_DD * (1.0 - $exp(-T_WIN / tau_read));

    // Sense time: a regenerative latch, logarithmic in its input split
    tau_SA = (T_SA_small - T_SA_large) / $ln(dV_large / dV_small);
    T_SA   = T_SA_large + tau_SA * $ln(dV_large / dV_DL);

    // Read delay: clock to word line, replica window, sense and DOUT driver
    T_WL   = T_CK + T_DEC;
    T_read = T_WL + T_WIN + T_SA;

    // A row of words other than WORDS_DRAWN scales the word line and the
    // half-selected columns (2^Column - 1 a slice in equation 1)
    N_HALF   = SLICES * (words - 1);
    C_WL_row = C_WL * words / WORDS_DRAWN;

    // Read energy, equation 1 of section IV. Every line is charged back from
    // the supply, C * V_DD * (V_DD - V_end), where equation 1 leaves a term of
    // C * V_DD^2 / 2 on a line that never moved.
    V_BL        = V_DD * $exp(-T_ON_read / tau_read);
    E_WL        = C_WL_row * V_DD * V_DD;
    E_sel_read  = recharge(C_BL + C_DL, V_DD - V_BL);
    E_half_read = half_selected(T_ON_read);

    // Write energy, equation 3: the written line and its data line swing fully
    E_sel_write  = recharge(C_BL + C_DL, V_DD);
    E_half_write = half_selected(T_ON_write);

    // Controller, decoder, replica and their lines, less the drawn word line
    // that their simulation charged
    E_logic_read  = E_path_read - C_WL * V_DD * V_DD;
    E_logic_write = E_path_write - C_WL * V_DD * V_DD;

    E_read  = E_WL + SLICES * E_sel_read + N_HALF * E_half_read + E_logic_read
              + SLICES * E_SA;
    E_write = E_WL + SLICES * E_sel_write + N_HALF * E_half_write + E_logic_write;
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    if (!$value$plusargs("words=%d", words)) words = WORDS_DRAWN;
    if (words < 1) $fatal(1, "model: %0d words a row", words);
    read_parameters();
    evaluate();

    $display("tau_read_ns = %0.4f", tau_read * 1e9);
    $display("tau_rep_ns = %0.4f", tau_rep * 1e9);
    $display("replica_rc_ns = %0.4f", T_REP_RC * 1e9);
    $display("t_win_ns = %0.4f", T_WIN * 1e9);
    $display("split_mv = %0.2f", dV_DL * 1e3);
    $display("t_sa_ns = %0.4f", T_SA * 1e9);
    $display("t_wl_ns = %0.4f", T_WL * 1e9);
    $display("words = %0d", words);
    $display("read_ns = %0.4f", T_read * 1e9);
    $display("precharge_ns = %0.4f", T_PC * 1e9);
    $display("precharge_in_low_phase = %0d", T_PC < T_LOW);
    $display("read_pj = %0.3f", E_read * 1e12);
    $display("write_pj = %0.3f", E_write * 1e12);
    $display("read_parts_pj = wl %0.3f selected %0.3f half %0.3f logic %0.3f sense %0.3f",
             E_WL * 1e12, SLICES * E_sel_read * 1e12, N_HALF * E_half_read * 1e12,
             E_logic_read * 1e12, SLICES * E_SA * 1e12);
    $display("write_parts_pj = wl %0.3f selected %0.3f half %0.3f logic %0.3f",
             E_WL * 1e12, SLICES * E_sel_write * 1e12, N_HALF * E_half_write * 1e12,
             E_logic_write * 1e12);
    $finish;
  end

endmodule
