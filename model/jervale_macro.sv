// Timed real-number model of the Jervale macro, for simulation only.
// A read at CLK rising takes its access time from block delays (wordline path,
// replica bitline discharge, sense path), and the data column's own discharge is
// checked against SAE. Leakage is the sum of the blocks' standby currents, and
// every figure comes from the parameter file named by +jervale_params=FILE.

`timescale 1ns / 1ps

module jervale_macro (
    input  wire        CLK,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    output logic [15:0] Q,
    input  real        VREF,
    input  real        VDD,
    input  real        VSS
);

  localparam real VDD_MIN = 1.62;
  localparam real VDD_MAX = 1.98;

  // instances that leak in standby
  localparam int DATA_CELLS = 256;
  localparam int TIED_CELLS = 32;     // column dummies and replica load cells, QB low
  localparam int REPLICA_CELLS = 2;   // replica discharging cells, QB high
  localparam int PRECHARGE_SETS = 17;
  localparam int SENSE_AMPS = 17;     // 16 columns and the replica's input load

  // parameters
  localparam int PARAM_COUNT = 17;
  real t_clk_to_rwl_ns;
  real c_rblr_ff;
  real c_rbl_ff;
  real i_cell_read_ua;
  real i_keeper_ua;
  real v_rep_trip_v;
  real t_rep_to_sae_ns;
  real t_sae_to_q_ns;
  real t_q_hold_ns;
  real v_sense_margin_v;
  real leak_cell_na;
  real leak_cell_tied_na;
  real leak_cell_replica_na;
  real leak_rblpre_na;
  real leak_sense_na;
  real leak_repinv_na;
  real leak_periphery_na;
  bit [PARAM_COUNT-1:0] seen;
  bit params_loaded = 0;

  // figures the model derives
  real t_rep_discharge_ns;
  real t_rwl_to_sae_ns;
  real t_access_ns;
  real t_clk_to_q_ns;
  real t_rbl0_discharge_ns;
  real leak_na;
  real leak_na_per_bit;

  // internal events, visible to a testbench
  logic rwl = 0;
  logic sae = 0;

  logic [15:0] mem [0:15];

  initial begin
    Q = 'x;
    load_params();
    derive();
  end

  // parameter file
  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" ||
                             text[first] == "\n" || text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" ||
                             text[last] == "\n" || text[last] == "\r"))
      last--;
    if (last < first)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_name(input string text);
    byte c;
    if (text.len() == 0)
      return 0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (!((c >= "a" && c <= "z") || (c >= "0" && c <= "9") || c == "_"))
        return 0;
    end
    return 1;
  endfunction

  function automatic int param_slot(input string name);
    for (int slot = 0; slot < PARAM_COUNT; slot++)
      if (name == slot_name(slot))
        return slot;
    return -1;
  endfunction

  function automatic string slot_name(input int slot);
    case (slot)
      0:  return "t_clk_to_rwl_ns";
      1:  return "c_rblr_ff";
      2:  return "c_rbl_ff";
      3:  return "i_cell_read_ua";
      4:  return "i_keeper_ua";
      5:  return "v_rep_trip_v";
      6:  return "t_rep_to_sae_ns";
      7:  return "t_sae_to_q_ns";
      8:  return "t_q_hold_ns";
      9:  return "v_sense_margin_v";
      10: return "leak_cell_na";
      11: return "leak_cell_tied_na";
      12: return "leak_cell_replica_na";
      13: return "leak_rblpre_na";
      14: return "leak_sense_na";
      15: return "leak_repinv_na";
      16: return "leak_periphery_na";
      default: return "?";
    endcase
  endfunction

  task automatic set_param(input int slot, input real value);
    case (slot)
      0:  t_clk_to_rwl_ns = value;
      1:  c_rblr_ff = value;
      2:  c_rbl_ff = value;
      3:  i_cell_read_ua = value;
      4:  i_keeper_ua = value;
      5:  v_rep_trip_v = value;
      6:  t_rep_to_sae_ns = value;
      7:  t_sae_to_q_ns = value;
      8:  t_q_hold_ns = value;
      9:  v_sense_margin_v = value;
      10: leak_cell_na = value;
      11: leak_cell_tied_na = value;
      12: leak_cell_replica_na = value;
      13: leak_rblpre_na = value;
      14: leak_sense_na = value;
      15: leak_repinv_na = value;
      16: leak_periphery_na = value;
    endcase
  endtask

  task automatic load_params();
    string file_name, line, name, text, rest;
    int file, equals, slot, line_number, count;
    real value;

    if (!$value$plusargs("jervale_params=%s", file_name))
      $fatal(1, "jervale_macro: no parameter file, give +jervale_params=FILE");
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "jervale_macro: cannot open parameter file %s", file_name);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      line_number++;

      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0)
        continue;

      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "jervale_macro: %s line %0d is not 'name = value': %s", file_name, line_number, line);
      name = trim(line.substr(0, equals - 1));
      text = trim(line.substr(equals + 1, line.len() - 1));
      if (!is_name(name))
        $fatal(1, "jervale_macro: %s line %0d has a bad name: %s", file_name, line_number, name);
      count = $sscanf(text, "%f%s", value, rest);
      if (count != 1)
        $fatal(1, "jervale_macro: %s line %0d has a bad number: %s", file_name, line_number, text);

      slot = param_slot(name);
      if (slot < 0)
        $fatal(1, "jervale_macro: %s line %0d names an unknown parameter: %s", file_name, line_number, name);
      if (seen[slot])
        $fatal(1, "jervale_macro: %s line %0d gives %s a second time", file_name, line_number, name);
      set_param(slot, value);
      seen[slot] = 1;
    end
    $fclose(file);

    for (int slot_index = 0; slot_index < PARAM_COUNT; slot_index++)
      if (!seen[slot_index])
        $fatal(1, "jervale_macro: %s lacks %s", file_name, slot_name(slot_index));
    params_loaded = 1;
  endtask

  // delay composition and leakage sum
  task automatic derive();
    real rep_current_ua, column_current_ua;

    rep_current_ua = 2.0 * i_cell_read_ua - i_keeper_ua;
    column_current_ua = i_cell_read_ua - i_keeper_ua;
    if (rep_current_ua <= 0.0 || column_current_ua <= 0.0 || c_rblr_ff <= 0.0 || c_rbl_ff <= 0.0)
      $fatal(1, "jervale_macro: the cells cannot discharge the bitlines (read %g uA, keeper %g uA, C %g and %g fF)",
             i_cell_read_ua, i_keeper_ua, c_rblr_ff, c_rbl_ff);

    // fF x V / uA is ns
    t_rep_discharge_ns = c_rblr_ff * max_real(VDD - VSS - v_rep_trip_v, 0.0) / rep_current_ua;
    t_rwl_to_sae_ns = t_rep_discharge_ns + t_rep_to_sae_ns;
    t_access_ns = t_rwl_to_sae_ns + t_sae_to_q_ns;
    t_clk_to_q_ns = t_clk_to_rwl_ns + t_access_ns;

    // a column reading 0 must lie the sense margin below VREF when SAE fires
    t_rbl0_discharge_ns = c_rbl_ff * (VDD - VSS - VREF + v_sense_margin_v) / column_current_ua;

    leak_na = DATA_CELLS * leak_cell_na + TIED_CELLS * leak_cell_tied_na
            + REPLICA_CELLS * leak_cell_replica_na + PRECHARGE_SETS * leak_rblpre_na
            + SENSE_AMPS * leak_sense_na + leak_repinv_na + leak_periphery_na;
    leak_na_per_bit = leak_na / DATA_CELLS;
  endtask

  function automatic real max_real(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  always @(VDD or VSS or VREF)
    if (params_loaded)
      derive();

  // supply and reference
  function automatic bit supply_ok();
    return (VDD - VSS >= VDD_MIN) && (VDD - VSS <= VDD_MAX);
  endfunction

  function automatic logic [15:0] sensed(input logic [15:0] stored);
    logic [15:0] word;
    bit read0_ok, read1_ok;
    read0_ok = t_rbl0_discharge_ns < t_rwl_to_sae_ns;
    read1_ok = VDD - VSS - VREF >= v_sense_margin_v;
    for (int b = 0; b < 16; b++)
      word[b] = (stored[b] === 1'b1) ? (read1_ok ? 1'b1 : 1'bx)
              : (stored[b] === 1'b0) ? (read0_ok ? 1'b0 : 1'bx) : 1'bx;
    return word;
  endfunction

  // one read or write a cycle
  always @(posedge CLK) begin
    logic [15:0] data;
    if (WE === 1'b1) begin
      if (supply_ok() && !$isunknown(A))
        write_word(A, D);
      else if (!$isunknown(A))
        mem[A] = 'x;
      else
        for (int w = 0; w < 16; w++)
          mem[w] = 'x;
    end else begin
      if (WE === 1'b0 && supply_ok() && !$isunknown(A))
        data = sensed(read_word(A));
      else
        data = 'x;
      rwl <= #(t_clk_to_rwl_ns) 1'b1;
      sae <= #(t_clk_to_rwl_ns + t_rwl_to_sae_ns) 1'b1;
      Q <= #(t_q_hold_ns) 'x;
      // Data never lands before the X, even with a supply far outside its range.
      Q <= #(max_real(t_clk_to_q_ns, t_q_hold_ns)) data;
    end
  end

  always @(negedge CLK) begin
    rwl <= 1'b0;
    sae <= 1'b0;
  end

  // storage access, with the injected fault
  string fault_kind = "";
  int fault_word, fault_bit, fault_aggressor;

  task automatic clear_faults();
    fault_kind = "";
  endtask

  task automatic inject_fault(input string kind, input int word, input int bit_index, input int aggressor_word);
    if (!(kind == "sa0" || kind == "sa1" || kind == "tf_up" || kind == "tf_down" ||
          kind == "rdf" || kind == "drdf" || kind == "cfin" || kind == "cfid_up0" ||
          kind == "cfid_up1" || kind == "cfid_down0" || kind == "cfid_down1"))
      $fatal(1, "jervale_macro: unknown fault kind %s", kind);
    fault_kind = kind;
    fault_word = word;
    fault_bit = bit_index;
    fault_aggressor = aggressor_word;
    if (kind == "sa0")
      mem[word][bit_index] = 1'b0;
    if (kind == "sa1")
      mem[word][bit_index] = 1'b1;
  endtask

  task automatic write_word(input int word, input logic [15:0] data);
    logic old_victim, old_aggressor;
    bit rising, falling;
    old_aggressor = mem[fault_aggressor][fault_bit];
    old_victim = mem[fault_word][fault_bit];
    mem[word] = data;

    if (word == fault_word) begin
      if (fault_kind == "sa0")
        mem[word][fault_bit] = 1'b0;
      if (fault_kind == "sa1")
        mem[word][fault_bit] = 1'b1;
      if (fault_kind == "tf_up" && old_victim === 1'b0 && data[fault_bit] === 1'b1)
        mem[word][fault_bit] = 1'b0;
      if (fault_kind == "tf_down" && old_victim === 1'b1 && data[fault_bit] === 1'b0)
        mem[word][fault_bit] = 1'b1;
    end

    if (word == fault_aggressor && word != fault_word) begin
      rising = old_aggressor === 1'b0 && data[fault_bit] === 1'b1;
      falling = old_aggressor === 1'b1 && data[fault_bit] === 1'b0;
      if (fault_kind == "cfin" && (rising || falling))
        mem[fault_word][fault_bit] = ~mem[fault_word][fault_bit];
      if ((fault_kind == "cfid_up0" && rising) || (fault_kind == "cfid_down0" && falling))
        mem[fault_word][fault_bit] = 1'b0;
      if ((fault_kind == "cfid_up1" && rising) || (fault_kind == "cfid_down1" && falling))
        mem[fault_word][fault_bit] = 1'b1;
    end
  endtask

  function automatic logic [15:0] read_word(input int word);
    logic [15:0] data;
    data = mem[word];
    if (word == fault_word && (fault_kind == "rdf" || fault_kind == "drdf")) begin
      mem[word][fault_bit] = ~mem[word][fault_bit];
      if (fault_kind == "rdf")
        data[fault_bit] = mem[word][fault_bit];
    end
    return data;
  endfunction

endmodule
