// Real-number model of the Spire-Mix receive mixer macro.
`timescale 1ns / 1fs

module spire_mix_rnm (
    input  real  vdd,                       // supply, V
    input  real  rf_in,                     // voltage at the RF pin, V
    input  logic lo_0, lo_90, lo_180, lo_270, // 50% quadrature LO, 1.2 GHz
    input  logic trim_clk,
    input  logic c5, c4, c3, c2, c1, c0,    // trim code from the SAR or the override pins
    input  logic settle,                    // half-LSB cell to if_p when high
    output logic comp,                      // 1 when if_p (plus comparator offset) is above if_n
    output real  if_p, if_n,                // IF outputs, V
    output real  idd,                       // supply current, A
    output real  i_in_excess                // pin current beyond the small-signal input admittance, A
);

  // INPUT MATCH
  parameter real g_in_s = 0.0244;
  parameter real c_in_f = 7.8e-13;

  // BALUN
  // Small-signal transconductances from the pin voltage to each drain with the
  // drain held, which the large-signal laws below must reproduce, their delays,
  // and the drain's own admittance.
  parameter real gm_cg_s = 0.02204;
  parameter real gm_cs_s = 0.01543;
  parameter real tau_cg_s = 0;
  parameter real tau_cs_s = 3.47e-12;
  parameter real g_drain_da_s = 0.002332;
  parameter real g_drain_db_s = 0.002198;
  parameter real c_drain_da_f = 2.878e-13;        // whole da node, quad and wiring included
  parameter real c_drain_db_f = 2.905e-13;
  parameter real i_switch_da_a = 0.0009692;         // DC current of the da switch path
  parameter real i_switch_db_a = 0.0009295;
  // Large-signal laws, read from the table file: the CG current against node x
  // and the CS current against its gate, each at eleven drain levels, and each
  // bleed against its drain. The pin reaches x and the CS gate through the
  // input network, at the coupling that gives the small-signal gm above. The
  // tables' own slope against the drain is taken out, because the drain
  // conductance below is the one read at RF.
  parameter real law_x_op_v = 0.2047;
  parameter real law_cs_gate_op_v = 0.6018;
  parameter real law_da_op_v = 0.5316;
  parameter real law_db_op_v = 0.5390;
  parameter real pin_to_x = 0.9065;
  parameter real pin_to_cs_gate = 0.8844;
  parameter real slope_cg_drain_s = 1.689e-3;
  parameter real slope_cs_drain_s = 1.046e-3;
  parameter real slope_bleed_a_s = -1.038e-4;
  parameter real slope_bleed_b_s = -1.213e-4;
  // each drain's pull on the other through node x
  parameter real g_cross_ab_s = -4.142e-05;            // da current per volt at db
  parameter real c_cross_ab_f = -2.218e-15;
  parameter real g_cross_ba_s = 0.0001514;            // db current per volt at da
  parameter real c_cross_ba_f = -1.874e-14;

  // LO PULSES
  // Delay from the LO edge that sets each pulse's NAND to each level of that
  // pulse, as a fraction of vdd. The switches conduct only in the top third of
  // the swing, so the upper levels carry the shape.
  parameter real t_rise_10_p0_s = 3.249e-11;
  parameter real t_rise_50_p0_s = 5.037e-11;
  parameter real t_rise_80_p0_s = 6.947e-11;
  parameter real t_rise_90_p0_s = 8.145e-11;
  parameter real t_rise_95_p0_s = 9.42e-11;
  parameter real t_fall_95_p0_s = 7.938e-11;
  parameter real t_fall_90_p0_s = 8.553e-11;
  parameter real t_fall_80_p0_s = 9.593e-11;
  parameter real t_fall_50_p0_s = 1.25e-10;
  parameter real t_fall_10_p0_s = 1.772e-10;
  parameter real t_rise_10_p90_s = 3.249e-11;
  parameter real t_rise_50_p90_s = 5.037e-11;
  parameter real t_rise_80_p90_s = 6.947e-11;
  parameter real t_rise_90_p90_s = 8.145e-11;
  parameter real t_rise_95_p90_s = 9.42e-11;
  parameter real t_fall_95_p90_s = 7.938e-11;
  parameter real t_fall_90_p90_s = 8.553e-11;
  parameter real t_fall_80_p90_s = 9.593e-11;
  parameter real t_fall_50_p90_s = 1.25e-10;
  parameter real t_fall_10_p90_s = 1.772e-10;
  parameter real t_rise_10_p180_s = 3.249e-11;
  parameter real t_rise_50_p180_s = 5.037e-11;
  parameter real t_rise_80_p180_s = 6.947e-11;
  parameter real t_rise_90_p180_s = 8.145e-11;
  parameter real t_rise_95_p180_s = 9.42e-11;
  parameter real t_fall_95_p180_s = 7.938e-11;
  parameter real t_fall_90_p180_s = 8.553e-11;
  parameter real t_fall_80_p180_s = 9.593e-11;
  parameter real t_fall_50_p180_s = 1.25e-10;
  parameter real t_fall_10_p180_s = 1.772e-10;
  parameter real t_rise_10_p270_s = 3.249e-11;
  parameter real t_rise_50_p270_s = 5.037e-11;
  parameter real t_rise_80_p270_s = 6.947e-11;
  parameter real t_rise_90_p270_s = 8.145e-11;
  parameter real t_rise_95_p270_s = 9.42e-11;
  parameter real t_fall_95_p270_s = 7.938e-11;
  parameter real t_fall_90_p270_s = 8.553e-11;
  parameter real t_fall_80_p270_s = 9.593e-11;
  parameter real t_fall_50_p270_s = 1.25e-10;
  parameter real t_fall_10_p270_s = 1.772e-10;
  parameter real c_pulse_f = 2.428e-13;          // charge drawn from vdd on each pulse rise, over vdd

  // SWITCHES
  // Current of each switch against its gate-source and drain-source voltage,
  // read from the table file, with the source at its operating point (the
  // drain levels of the balun laws above). A source that moves takes the
  // threshold with it by gmb/gm.
  parameter real gmb_per_gm_da = 0.0919;
  parameter real gmb_per_gm_db = 0.0917;
  // Each pulse line moves the charge of its switches' gates into their sources
  // (da, db) and drains (if_p, if_n). The table holds the capacitance into each
  // terminal against the gate level, and the model moves the integrated charge,
  // so a whole pulse returns what it took.

  // IF LOAD
  // Everything on if_p and if_n, fitted to the whole macro's IF admittance
  // from 1 to 50 MHz: load resistors and caps, DAC cells, quad drains and
  // wiring on the node, and the preamp's input resistor into its first pair's
  // gate capacitance as a branch of its own. Each is per side, for a common and
  // a differential swing, with the 1 pF bench load on each output included.
  // In the common swing the pair's sources follow the gates, so that branch's
  // resistance is more than the input resistor. Zero branch capacitance leaves
  // the branch out, as in the defaults, whose node capacitances were read at
  // 25 MHz with the preamp on the node.
  parameter real r_load_ohm = 295.0;
  parameter real c_if_common_f = 5.836e-12;
  parameter real c_if_differential_f = 6.740e-12;
  parameter real r_preamp_in_common_ohm = 750.0;         // unused while the branch is out
  parameter real r_preamp_in_differential_ohm = 750.0;
  parameter real c_preamp_in_common_f = 0.0;
  parameter real c_preamp_in_differential_f = 0.0;

  // TRIM DAC
  // Each bit's own current to if_p when high and to if_n when low, and the
  // half cell's to if_p while settle is high. dac_lsb_a only sets the defaults.
  parameter real dac_lsb_a = 3.119e-06;            // mean unit cell
  parameter real i_bit0_p_a = 1.0 * dac_lsb_a;
  parameter real i_bit0_n_a = 1.0 * dac_lsb_a;
  parameter real i_bit1_p_a = 2.0 * dac_lsb_a;
  parameter real i_bit1_n_a = 2.0 * dac_lsb_a;
  parameter real i_bit2_p_a = 4.0 * dac_lsb_a;
  parameter real i_bit2_n_a = 4.0 * dac_lsb_a;
  parameter real i_bit3_p_a = 8.0 * dac_lsb_a;
  parameter real i_bit3_n_a = 8.0 * dac_lsb_a;
  parameter real i_bit4_p_a = 16.0 * dac_lsb_a;
  parameter real i_bit4_n_a = 16.0 * dac_lsb_a;
  parameter real i_bit5_p_a = 32.0 * dac_lsb_a;
  parameter real i_bit5_n_a = 32.0 * dac_lsb_a;
  parameter real i_half_p_a = 0.5 * dac_lsb_a;
  parameter real i_half_n_a = 0.5 * dac_lsb_a;

  // Charge that each bit's pre-emphasis moves into each pin as the bit rises,
  // in the sense of that pin's DAC current; a falling bit moves it back.
  parameter real q_pre_bit0_p_c = 0.0;
  parameter real q_pre_bit0_n_c = 0.0;
  parameter real q_pre_bit1_p_c = 0.0;
  parameter real q_pre_bit1_n_c = 0.0;
  parameter real q_pre_bit2_p_c = 0.0;
  parameter real q_pre_bit2_n_c = 0.0;
  parameter real q_pre_bit3_p_c = 0.0;
  parameter real q_pre_bit3_n_c = 0.0;
  parameter real q_pre_bit4_p_c = 0.0;
  parameter real q_pre_bit4_n_c = 0.0;
  parameter real q_pre_bit5_p_c = 0.0;
  parameter real q_pre_bit5_n_c = 0.0;

  // COMPARATOR
  // The latch decides t_decision_s after the falling edge of trim_clk at a
  // 5 mV input, and tau_decision_s later for each factor of e below 5 mV.
  parameter real f_preamp_hz = 1.772e+08;
  parameter real t_decision_s = 2.417e-09;
  parameter real tau_decision_s = 4.5e-10;

  // SUPPLY
  parameter real i_static_a = 0.00425;           // LO stopped

  // TIME STEP
  parameter real t_step_s = 2e-12;

  // TABLES
  // Written by benches/model_params.py from the model bench. The default is read
  // from the project's root. The defaults here are typical-corner readings of
  // earlier netlists: the tables and the balun's from the second cut before its
  // bias change, the IF load, DAC and comparator from the first cut, with no
  // pre-emphasis. The model bench overrides every one at its corner. The second
  // cut's own typical parameters fail the SAR testbench's offset sweep, whose
  // expected codes assume a settled IF at each decision.
  parameter table_file = "model/model_tables.txt";

  // RUN-TIME OFFSETS
  real if_offset_v = 0.0;                       // if_p - if_n from mismatch, added at the outputs
  real comp_offset_v = 0.0;                     // added to if_p - if_n before the decision

  localparam real DECISION_LEVEL_V = 5e-3;       // input of t_decision_s
  localparam real DECISION_FLOOR_V = 1e-12;      // no input is taken as smaller

  localparam real PI = 3.14159265358979;
  localparam real NS = 1e9;                     // seconds to time units
  localparam integer HISTORY = 4096;

  // STATE
  real v_da, v_db;                              // balun drains
  real v_p, v_n;                                // IF nodes before the offset
  real v_gate_p, v_gate_n;                      // preamp's first-pair gates, behind its input resistors
  real v_pre;                                   // preamp output, referred to its input
  real rf_history [0:HISTORY-1];
  integer newest = 0;
  real t_now;
  logic started = 1'b0;

  // TABLE STORE
  localparam integer LAW_DRAINS = 11;
  localparam integer TABLE_POINTS = 320;
  localparam integer CG = 0, CS = 1, BLEED_A = 0, BLEED_B = 1;
  localparam integer CHARGE_DA = 0, CHARGE_DB = 1, CHARGE_IF_P = 2, CHARGE_IF_N = 3;

  localparam integer SWITCH_DRAINS = 16;
  localparam integer SWITCH_A = 2, SWITCH_B = 3;  // grids after CG and CS
  localparam real    SWITCH_OFF_A = 1e-9;
  // current against a level at several drain levels: CG, CS, switch a, switch b
  real    grid_table [0:3][0:SWITCH_DRAINS-1][0:TABLE_POINTS-1];
  integer grid_points [0:3], grid_drains [0:3];
  real    grid_first [0:3], grid_step [0:3], grid_drain_first [0:3], grid_drain_step [0:3];
  real    bleed_table [0:1][0:TABLE_POINTS-1];
  integer bleed_points [0:1];
  real    bleed_first [0:1], bleed_step [0:1];
  real    switch_off [2:3];                     // gate-source level below which no drain level carries 1 nA
  real    gate_c [0:3][0:TABLE_POINTS-1];
  real    gate_q [0:3][0:TABLE_POINTS-1];        // charge at each table level
  integer gate_points;
  real    gate_step;

  // FUNCTIONS
  function real square(input real x);
    return x * x;
  endfunction

  function real s11_db(input real f_hz);
    real g, b, denominator, gamma_re, gamma_im;
    // gamma = (1 - 50 Y) / (1 + 50 Y)
    g = 50.0 * g_in_s;
    b = 50.0 * 2.0 * PI * f_hz * c_in_f;
    denominator = square(1.0 + g) + square(b);
    gamma_re = (1.0 - g * g - b * b) / denominator;
    gamma_im = -2.0 * b / denominator;
    return 10.0 * $log10(square(gamma_re) + square(gamma_im));
  endfunction

  // pin voltage delay seconds ago, interpolated between stored steps
  function real rf_delayed(input real delay);
    real steps, share;
    integer whole, older, younger;
    steps = delay / t_step_s;
    whole = $rtoi(steps);
    share = steps - whole;
    younger = (newest - whole + HISTORY) % HISTORY;
    older = (younger - 1 + HISTORY) % HISTORY;
    return (1.0 - share) * rf_history[younger] + share * rf_history[older];
  endfunction


  // TABLE READING
  task automatic fail_table(input string what);
    $display("spire_mix_rnm: %s in %s", what, table_file);
    $finish(1);
  endtask

  task automatic read_header(input integer file, input string name, output integer count);
    string word;
    if ($fscanf(file, " %s %d", word, count) != 2 || word != name) fail_table({"no ", name, " table"});
    if (count < 2 || count > TABLE_POINTS) fail_table({"bad size of the ", name, " table"});
  endtask

  task automatic read_value(input integer file, output real value);
    if ($fscanf(file, " %f", value) != 1) fail_table("a value that does not read");
  endtask

  // one table of current against a level at the given number of drain levels
  task read_grid(input integer file, input integer grid, input string name, input integer drains);
    integer count, drain, point;
    read_header(file, name, count);
    if (count != drains) fail_table({"another number of drain levels in the ", name, " table"});
    if ($fscanf(file, " %d", count) != 1 || count < 2 || count > TABLE_POINTS) fail_table({"bad size of the ", name, " table"});
    grid_points[grid] = count;
    grid_drains[grid] = drains;
    read_value(file, grid_first[grid]);
    read_value(file, grid_step[grid]);
    read_value(file, grid_drain_first[grid]);
    read_value(file, grid_drain_step[grid]);
    for (drain = 0; drain < drains; drain++)
      for (point = 0; point < count; point++) read_value(file, grid_table[grid][drain][point]);
  endtask

  task read_tables();
    integer file, device, drain, point, terminal, count;
    real value;
    string comment;
    file = $fopen(table_file, "r");
    if (file == 0) fail_table("no table file");
    if ($fgets(comment, file) == 0 || comment.substr(0, 0) != "#") fail_table("no title line");
    read_grid(file, CG, "cg", LAW_DRAINS);
    read_grid(file, CS, "cs", LAW_DRAINS);
    for (device = BLEED_A; device <= BLEED_B; device++) begin
      read_header(file, device == BLEED_A ? "bleed_a" : "bleed_b", count);
      bleed_points[device] = count;
      read_value(file, bleed_first[device]);
      read_value(file, bleed_step[device]);
      for (point = 0; point < count; point++) read_value(file, bleed_table[device][point]);
    end
    for (device = SWITCH_A; device <= SWITCH_B; device++) begin
      read_grid(file, device, device == SWITCH_A ? "switch_a" : "switch_b", SWITCH_DRAINS);
      switch_off[device] = grid_first[device];
      for (point = 1; point < grid_points[device]; point++) begin
        value = 0.0;
        for (drain = 0; drain < SWITCH_DRAINS; drain++)
          if (grid_table[device][drain][point] > value) value = grid_table[device][drain][point];
        if (value < SWITCH_OFF_A) switch_off[device] = grid_first[device] + (point - 1) * grid_step[device];
      end
    end
    for (terminal = 0; terminal < 4; terminal++) begin
      read_header(file, terminal == CHARGE_DA ? "charge_da" : terminal == CHARGE_DB ? "charge_db"
                      : terminal == CHARGE_IF_P ? "charge_if_p" : "charge_if_n", count);
      if (terminal > 0 && count != gate_points) fail_table("charge tables of unequal size");
      gate_points = count;
      read_value(file, value);
      if (terminal > 0 && value != gate_step) fail_table("charge tables on unequal steps");
      gate_step = value;
      for (point = 0; point < count; point++) read_value(file, gate_c[terminal][point]);
      gate_q[terminal][0] = 0.0;
      for (point = 1; point < count; point++)
        gate_q[terminal][point] = gate_q[terminal][point - 1]
                                + 0.5 * gate_step * (gate_c[terminal][point - 1] + gate_c[terminal][point]);
    end
    if ($fscanf(file, " %s", comment) == 1) fail_table("more than the tables");
    $fclose(file);
  endtask

  // the tables and couplings must give the small-signal transconductance
  task automatic check_coupling(input string device, input real from_table, input real small_signal);
    if (from_table < 0.97 * small_signal || from_table > 1.03 * small_signal) begin
      $display("spire_mix_rnm: %s law gives %.4e S against the small-signal %.4e S", device, from_table, small_signal);
      $finish(1);
    end
  endtask

  // current of a grid at a level and a drain level; linear beyond the ends of
  // the level, held at the outer drain levels
  function real grid_current(input integer grid, input real level, input real drain_level);
    real where, share, drain_where, drain_share, low, high;
    integer index, drain;
    where = (level - grid_first[grid]) / grid_step[grid];
    index = $floor(where);
    if (index < 0) index = 0;
    if (index > grid_points[grid] - 2) index = grid_points[grid] - 2;
    share = where - index;
    drain_where = (drain_level - grid_drain_first[grid]) / grid_drain_step[grid];
    if (drain_where < 0.0) drain_where = 0.0;
    if (drain_where > grid_drains[grid] - 1) drain_where = grid_drains[grid] - 1;
    drain = $floor(drain_where);
    if (drain > grid_drains[grid] - 2) drain = grid_drains[grid] - 2;
    drain_share = drain_where - drain;
    low = grid_table[grid][drain][index]
        + share * (grid_table[grid][drain][index + 1] - grid_table[grid][drain][index]);
    high = grid_table[grid][drain + 1][index]
         + share * (grid_table[grid][drain + 1][index + 1] - grid_table[grid][drain + 1][index]);
    return low + drain_share * (high - low);
  endfunction

  // CG or CS current at a level and a drain offset from the operating point
  function real law(input integer device, input real level, input real drain_offset);
    return grid_current(device, level, drain_offset);
  endfunction

  // switch current, none in reverse; the source's body effect shifts the gate,
  // and a drain below the first table level scales the current down to zero
  function real switch_current(input integer side, input real v_gate, input real v_source, input real v_drain);
    real v_gs, v_ds, scale, current;
    v_gs = v_gate - v_source - (side == SWITCH_A ? gmb_per_gm_da * (v_source - law_da_op_v)
                                                 : gmb_per_gm_db * (v_source - law_db_op_v));
    v_ds = v_drain - v_source;
    if (v_ds <= 0.0) return 0.0;
    scale = 1.0;
    if (v_ds < grid_drain_first[side]) begin
      scale = v_ds / grid_drain_first[side];
      v_ds = grid_drain_first[side];
    end
    if (v_gs <= switch_off[side]) return 0.0;
    current = scale * grid_current(side, v_gs, v_ds);
    return current > 0.0 ? current : 0.0;
  endfunction

  // drain level at which the on switch carries the path current into the IF
  // level of the operating point, by bisection
  function real drain_level(input integer side, input real current);
    real low, high, middle, v_if;
    integer j;
    v_if = vdd - r_load_ohm * (i_switch_da_a + i_switch_db_a) / 2.0;
    low = 0.0;
    high = v_if;
    for (j = 0; j < 50; j++) begin
      middle = (low + high) / 2.0;
      if (switch_current(side, vdd, middle, v_if) > current) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  function real bleed(input integer side, input real drain);
    real where, share;
    integer index;
    where = (drain - bleed_first[side]) / bleed_step[side];
    index = $floor(where);
    if (index < 0) index = 0;
    if (index > bleed_points[side] - 2) index = bleed_points[side] - 2;
    share = where - index;
    return bleed_table[side][index] + share * (bleed_table[side][index + 1] - bleed_table[side][index]);
  endfunction

  // charge moved into a terminal by a gate at this level, from 0 V
  function real gate_charge(input integer terminal, input real level);
    real where, share, c_low, c_high;
    integer index;
    if (level <= 0.0) return gate_c[terminal][0] * level;
    where = level / gate_step;
    if (where >= gate_points - 1)
      return gate_q[terminal][gate_points - 1] + gate_c[terminal][gate_points - 1] * (level - (gate_points - 1) * gate_step);
    index = $floor(where);
    if (index > gate_points - 2) index = gate_points - 2;
    share = where - index;
    c_low = gate_c[terminal][index];
    c_high = gate_c[terminal][index + 1];
    return gate_q[terminal][index]
         + gate_step * (c_low * share + 0.5 * (c_high - c_low) * share * share);
  endfunction


  // LO PULSES
  // p0 = lo_0 AND lo_270, p90 = lo_90 AND lo_0, p180 = lo_180 AND lo_90,
  // p270 = lo_270 AND lo_180, each a NAND2 and an inverter.
  logic [3:0] pulse_on;
  real        pulse_edge [0:3];                 // time of the last LO edge that changed the pulse, s

  always_comb begin
    pulse_on[0] = lo_0 & lo_270;
    pulse_on[1] = lo_90 & lo_0;
    pulse_on[2] = lo_180 & lo_90;
    pulse_on[3] = lo_270 & lo_180;
  end

  genvar phase;
  generate
    for (phase = 0; phase < 4; phase++) begin : edges
      always @(pulse_on[phase]) pulse_edge[phase] = $realtime / NS;
    end
  endgenerate

  // piecewise-linear edge through the measured levels, rails beyond
  real edge_time [0:39];                        // pulse k rise at 10k, fall at 10k + 5, by level
  real edge_level [0:9];                        // 10 50 80 90 95 % rising, 95 90 80 50 10 % falling

  function real level_after(input integer first, input integer shape, input real since);
    integer j;
    if (since <= edge_time[first])
      return edge_level[shape] + (edge_level[shape + 1] - edge_level[shape])
           * (since - edge_time[first]) / (edge_time[first + 1] - edge_time[first]);
    for (j = 0; j < 4; j++)
      if (since <= edge_time[first + j + 1])
        return edge_level[shape + j] + (edge_level[shape + j + 1] - edge_level[shape + j])
             * (since - edge_time[first + j]) / (edge_time[first + j + 1] - edge_time[first + j]);
    return edge_level[shape + 4] + (edge_level[shape + 4] - edge_level[shape + 3])
         * (since - edge_time[first + 4]) / (edge_time[first + 4] - edge_time[first + 3]);
  endfunction

  function real pulse_level(input integer k);
    real level;
    if (pulse_on[k] === 1'b1) level = level_after(10 * k, 0, t_now - pulse_edge[k]);
    else level = level_after(10 * k + 5, 5, t_now - pulse_edge[k]);
    if (level < 0.0) level = 0.0;
    if (level > 1.0) level = 1.0;
    return level;
  endfunction

  // TRIM DAC
  // A high bit steers its own current to if_p, a low bit to if_n. The half
  // cell goes to if_n while settle is low.
  // sum of the weights of the code bits that are high
  function real high_bits(input real w5, w4, w3, w2, w1, w0);
    return (c5 === 1'b1) * w5 + (c4 === 1'b1) * w4 + (c3 === 1'b1) * w3
         + (c2 === 1'b1) * w2 + (c1 === 1'b1) * w1 + (c0 === 1'b1) * w0;
  endfunction

  function real dac_current_p();
    return high_bits(i_bit5_p_a, i_bit4_p_a, i_bit3_p_a, i_bit2_p_a, i_bit1_p_a, i_bit0_p_a)
         + (settle === 1'b1) * i_half_p_a;
  endfunction

  function real dac_current_n();
    return (c5 !== 1'b1) * i_bit5_n_a + (c4 !== 1'b1) * i_bit4_n_a + (c3 !== 1'b1) * i_bit3_n_a
         + (c2 !== 1'b1) * i_bit2_n_a + (c1 !== 1'b1) * i_bit1_n_a + (c0 !== 1'b1) * i_bit0_n_a
         + (settle !== 1'b1) * i_half_n_a;
  endfunction

  function real pre_charge_p();
    return high_bits(q_pre_bit5_p_c, q_pre_bit4_p_c, q_pre_bit3_p_c, q_pre_bit2_p_c, q_pre_bit1_p_c,
                     q_pre_bit0_p_c);
  endfunction

  function real pre_charge_n();
    return high_bits(q_pre_bit5_n_c, q_pre_bit4_n_c, q_pre_bit3_n_c, q_pre_bit2_n_c, q_pre_bit1_n_c,
                     q_pre_bit0_n_c);
  endfunction

  // COMPARATOR
  // The latch evaluates on the falling edge of trim_clk and the SR latch holds
  // the decision until the next one. A large input decides no sooner than at
  // 5 mV. The rising edge resets the latch, so a decision still pending then
  // is lost and comp keeps the one before.
  initial comp = 1'b0;

  function real decision_delay(input real level);
    real size;
    size = level < 0.0 ? -level : level;
    if (size >= DECISION_LEVEL_V) return t_decision_s;
    if (size < DECISION_FLOOR_V) size = DECISION_FLOOR_V;
    return t_decision_s + tau_decision_s * $ln(DECISION_LEVEL_V / size);
  endfunction

  always @(negedge trim_clk) begin : latch
    real level;
    logic decision;
    level = v_pre + comp_offset_v;
    decision = level > 0.0;
    fork
      #(decision_delay(level) * NS) comp = decision;
      @(posedge trim_clk);
    join_any
    disable fork;
  end

  // ANALOG STATE
  real pulse [0:3];
  real pulse_before [0:3];
  real i_da_signal, i_db_signal;
  real i_da_p, i_da_n, i_db_p, i_db_n;
  real i_to_p, i_to_n, i_from_da, i_from_db;
  real i_dac_p, i_dac_n;
  real q_pre_p, q_pre_n, i_pre_p, i_pre_n;       // pre-emphasis charge of the code, and its step current
  real q_pre_now_p, q_pre_now_n;
  real i_node_p, i_node_n, dv_common, dv_differential;
  real i_preamp_p, i_preamp_n;                  // into the preamp's input branches
  real i_preamp_common, i_preamp_differential;  // their common and half their difference
  real v_da_rest, v_db_rest;
  real v_da_before, v_db_before;
  real vdd_rest = -1.0;                        // supply of the last rest levels
  real i_pulses;
  real i_gate_da, i_gate_db, i_gate_p, i_gate_n;
  real i_cg, i_cs, i_cg_op, i_cs_op, i_bleed_a_op, i_bleed_b_op;
  real cg_slope_x;                              // CG current per volt of x at the operating point
  real rf_cg;                                   // pin voltage as the CG sees it
  real charge_before [0:3][0:3];                // by pulse and terminal
  real charge_now [0:3], moved [0:3];
  integer k, terminal;

  initial begin
    // edge tables
    edge_level[0] = 0.1;
    edge_level[1] = 0.5;
    edge_level[2] = 0.8;
    edge_level[3] = 0.9;
    edge_level[4] = 0.95;
    edge_level[5] = 0.95;
    edge_level[6] = 0.9;
    edge_level[7] = 0.8;
    edge_level[8] = 0.5;
    edge_level[9] = 0.1;
    edge_time[0] = t_rise_10_p0_s;
    edge_time[1] = t_rise_50_p0_s;
    edge_time[2] = t_rise_80_p0_s;
    edge_time[3] = t_rise_90_p0_s;
    edge_time[4] = t_rise_95_p0_s;
    edge_time[5] = t_fall_95_p0_s;
    edge_time[6] = t_fall_90_p0_s;
    edge_time[7] = t_fall_80_p0_s;
    edge_time[8] = t_fall_50_p0_s;
    edge_time[9] = t_fall_10_p0_s;
    edge_time[10] = t_rise_10_p90_s;
    edge_time[11] = t_rise_50_p90_s;
    edge_time[12] = t_rise_80_p90_s;
    edge_time[13] = t_rise_90_p90_s;
    edge_time[14] = t_rise_95_p90_s;
    edge_time[15] = t_fall_95_p90_s;
    edge_time[16] = t_fall_90_p90_s;
    edge_time[17] = t_fall_80_p90_s;
    edge_time[18] = t_fall_50_p90_s;
    edge_time[19] = t_fall_10_p90_s;
    edge_time[20] = t_rise_10_p180_s;
    edge_time[21] = t_rise_50_p180_s;
    edge_time[22] = t_rise_80_p180_s;
    edge_time[23] = t_rise_90_p180_s;
    edge_time[24] = t_rise_95_p180_s;
    edge_time[25] = t_fall_95_p180_s;
    edge_time[26] = t_fall_90_p180_s;
    edge_time[27] = t_fall_80_p180_s;
    edge_time[28] = t_fall_50_p180_s;
    edge_time[29] = t_fall_10_p180_s;
    edge_time[30] = t_rise_10_p270_s;
    edge_time[31] = t_rise_50_p270_s;
    edge_time[32] = t_rise_80_p270_s;
    edge_time[33] = t_rise_90_p270_s;
    edge_time[34] = t_rise_95_p270_s;
    edge_time[35] = t_fall_95_p270_s;
    edge_time[36] = t_fall_90_p270_s;
    edge_time[37] = t_fall_80_p270_s;
    edge_time[38] = t_fall_50_p270_s;
    edge_time[39] = t_fall_10_p270_s;
    read_tables();
    i_cg_op = law(CG, law_x_op_v, 0.0);
    i_cs_op = law(CS, law_cs_gate_op_v, 0.0);
    i_bleed_a_op = bleed(BLEED_A, law_da_op_v);
    i_bleed_b_op = bleed(BLEED_B, law_db_op_v);
    cg_slope_x = (law(CG, law_x_op_v + grid_step[CG], 0.0) - law(CG, law_x_op_v - grid_step[CG], 0.0))
               / (2.0 * grid_step[CG]);
    check_coupling("CG", -cg_slope_x * pin_to_x, gm_cg_s);
    check_coupling("CS", (law(CS, law_cs_gate_op_v + grid_step[CS], 0.0) - law(CS, law_cs_gate_op_v - grid_step[CS], 0.0))
                         / (2.0 * grid_step[CS]) * pin_to_cs_gate, gm_cs_s);
    for (k = 0; k < HISTORY; k++) rf_history[k] = 0.0;
    for (k = 0; k < 4; k++) begin
      pulse_edge[k] = -1.0;
      pulse_before[k] = 0.0;
      for (terminal = 0; terminal < 4; terminal++) charge_before[k][terminal] = 0.0;
    end
    if_p = 0.0;
    if_n = 0.0;
    idd = 0.0;
    i_in_excess = 0.0;
    forever begin
      #(t_step_s * NS);
      step();
    end
  end

  task step();
    t_now = $realtime / NS;
    newest = (newest + 1) % HISTORY;
    rf_history[newest] = rf_in;

    // operating point, taken once the supply is up
    if (vdd != vdd_rest) begin
      v_da_rest = drain_level(SWITCH_A, i_switch_da_a);
      v_db_rest = drain_level(SWITCH_B, i_switch_db_a);
      vdd_rest = vdd;
    end
    i_dac_p = dac_current_p();
    i_dac_n = dac_current_n();
    if (!started) begin
      // supply not up while no source level lets a switch carry its path current
      if (switch_current(SWITCH_A, vdd, 0.0, vdd) < i_switch_da_a
          || switch_current(SWITCH_B, vdd, 0.0, vdd) < i_switch_db_a) return;
      v_da = v_da_rest;
      v_db = v_db_rest;
      v_da_before = v_da;
      v_db_before = v_db;
      v_p = vdd - r_load_ohm * ((i_switch_da_a + i_switch_db_a) / 2.0 - i_dac_p);
      v_n = vdd - r_load_ohm * ((i_switch_da_a + i_switch_db_a) / 2.0 - i_dac_n);
      v_gate_p = v_p;
      v_gate_n = v_n;
      v_pre = v_p - v_n;
      q_pre_p = pre_charge_p();
      q_pre_n = pre_charge_n();
      started = 1'b1;
    end

    // pre-emphasis: a code change moves its charge into the pins in one step
    q_pre_now_p = pre_charge_p();
    q_pre_now_n = pre_charge_n();
    i_pre_p = (q_pre_now_p - q_pre_p) / t_step_s;
    i_pre_n = (q_pre_now_n - q_pre_n) / t_step_s;
    q_pre_p = q_pre_now_p;
    q_pre_n = q_pre_now_n;

    for (k = 0; k < 4; k++) pulse[k] = vdd * pulse_level(k);

    // balun: the CG drain current falls and the CS drain current rises with the
    // pin, neither below zero, and each bleed follows its drain
    rf_cg = rf_delayed(tau_cg_s);
    i_cg = law(CG, law_x_op_v + pin_to_x * rf_cg, v_da - law_da_op_v)
         - slope_cg_drain_s * (v_da - law_da_op_v);
    if (i_cg < 0.0) i_cg = 0.0;
    // The sink holds its current, so the pin supplies what the CG does not.
    // g_in_s carries the linear part.
    i_in_excess = -(i_cg - i_cg_op - cg_slope_x * pin_to_x * rf_cg);
    i_cs = law(CS, law_cs_gate_op_v + pin_to_cs_gate * rf_delayed(tau_cs_s), v_db - law_db_op_v)
         - slope_cs_drain_s * (v_db - law_db_op_v);
    if (i_cs < 0.0) i_cs = 0.0;
    i_da_signal = (i_cg - i_cg_op)
                - (bleed(BLEED_A, v_da) - i_bleed_a_op - slope_bleed_a_s * (v_da - law_da_op_v))
                + g_cross_ab_s * (v_db - v_db_rest) + c_cross_ab_f * (v_db - v_db_before) / t_step_s;
    i_db_signal = (i_cs - i_cs_op)
                - (bleed(BLEED_B, v_db) - i_bleed_b_op - slope_bleed_b_s * (v_db - law_db_op_v))
                + g_cross_ba_s * (v_da - v_da_rest) + c_cross_ba_f * (v_da - v_da_before) / t_step_s;
    v_da_before = v_da;
    v_db_before = v_db;

    // quad: da to if_p on p0 and p180, to if_n on p90 and p270; db the other way
    i_da_p = switch_current(SWITCH_A, pulse[0], v_da, v_p) + switch_current(SWITCH_A, pulse[2], v_da, v_p);
    i_da_n = switch_current(SWITCH_A, pulse[1], v_da, v_n) + switch_current(SWITCH_A, pulse[3], v_da, v_n);
    i_db_p = switch_current(SWITCH_B, pulse[1], v_db, v_p) + switch_current(SWITCH_B, pulse[3], v_db, v_p);
    i_db_n = switch_current(SWITCH_B, pulse[0], v_db, v_n) + switch_current(SWITCH_B, pulse[2], v_db, v_n);
    i_to_p = i_da_p + i_db_p;
    i_to_n = i_da_n + i_db_n;
    i_from_da = i_da_p + i_da_n;
    i_from_db = i_db_p + i_db_n;

    // gate charge into the switch terminals; even pulses put their da switch
    // on if_p and their db switch on if_n, odd pulses the other way
    i_gate_da = 0.0;
    i_gate_db = 0.0;
    i_gate_p = 0.0;
    i_gate_n = 0.0;
    for (k = 0; k < 4; k++) begin
      if (pulse[k] != pulse_before[k]) begin
        for (terminal = 0; terminal < 4; terminal++) begin
          charge_now[terminal] = gate_charge(terminal, pulse[k]);
          moved[terminal] = (charge_now[terminal] - charge_before[k][terminal]) / t_step_s;
          charge_before[k][terminal] = charge_now[terminal];
        end
        i_gate_da = i_gate_da + moved[CHARGE_DA];
        i_gate_db = i_gate_db + moved[CHARGE_DB];
        if (k % 2 == 0) begin
          i_gate_p = i_gate_p + moved[CHARGE_IF_P];
          i_gate_n = i_gate_n + moved[CHARGE_IF_N];
        end else begin
          i_gate_n = i_gate_n + moved[CHARGE_IF_P];
          i_gate_p = i_gate_p + moved[CHARGE_IF_N];
        end
      end
    end

    // drains: the switches feed the node, the balun draws its path current
    v_da = v_da + t_step_s / c_drain_da_f
         * (i_from_da + i_gate_da - i_switch_da_a - i_da_signal - g_drain_da_s * (v_da - v_da_rest));
    v_db = v_db + t_step_s / c_drain_db_f
         * (i_from_db + i_gate_db - i_switch_db_a - i_db_signal - g_drain_db_s * (v_db - v_db_rest));

    // preamp input branches, the common and the differential swing each
    // through its own resistance into its own capacitance
    if (c_preamp_in_common_f > 0.0 && c_preamp_in_differential_f > 0.0) begin
      i_preamp_common = ((v_p + v_n) - (v_gate_p + v_gate_n)) / (2.0 * r_preamp_in_common_ohm);
      i_preamp_differential = ((v_p - v_n) - (v_gate_p - v_gate_n)) / (2.0 * r_preamp_in_differential_ohm);
      dv_common = t_step_s * i_preamp_common / c_preamp_in_common_f;
      dv_differential = t_step_s * 2.0 * i_preamp_differential / c_preamp_in_differential_f;
      v_gate_p = v_gate_p + dv_common + dv_differential / 2.0;
      v_gate_n = v_gate_n + dv_common - dv_differential / 2.0;
      i_preamp_p = i_preamp_common + i_preamp_differential;
      i_preamp_n = i_preamp_common - i_preamp_differential;
    end else begin
      i_preamp_p = 0.0;
      i_preamp_n = 0.0;
    end

    // IF load: one capacitance a side for the common swing, one for the difference
    i_node_p = (vdd - v_p) / r_load_ohm - i_to_p + i_dac_p + i_pre_p + i_gate_p - i_preamp_p;
    i_node_n = (vdd - v_n) / r_load_ohm - i_to_n + i_dac_n + i_pre_n + i_gate_n - i_preamp_n;
    dv_common = t_step_s * (i_node_p + i_node_n) / (2.0 * c_if_common_f);
    dv_differential = t_step_s * (i_node_p - i_node_n) / c_if_differential_f;
    v_p = v_p + dv_common + dv_differential / 2.0;
    v_n = v_n + dv_common - dv_differential / 2.0;

    if_p = v_p + if_offset_v / 2.0;
    if_n = v_n - if_offset_v / 2.0;

    // preamp pole
    v_pre = v_pre + 2.0 * PI * f_preamp_hz * t_step_s * ((if_p - if_n) - v_pre);

    // supply: the static draw and the charge of each rising pulse line
    i_pulses = 0.0;
    for (k = 0; k < 4; k++) begin
      if (pulse[k] > pulse_before[k]) i_pulses = i_pulses + c_pulse_f * (pulse[k] - pulse_before[k]) / t_step_s;
      pulse_before[k] = pulse[k];
    end
    idd = i_static_a + i_pulses;
  endtask

endmodule
