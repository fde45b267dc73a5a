// Real-number charge model of the Ourif analog core.
`timescale 1ns/1ps

module ourif_model (
  input  logic        clk,
  input  real         vinp,
  input  real         vinn,

  input  logic [15:0] as_en,
  input  logic [15:0] as_hold,
  input  logic [15:0] bs_en,
  input  logic [15:0] bs_hold,
  input  logic [3:0]  ah_en,
  input  logic [3:0]  ah_hold,
  input  logic [3:0]  bh_en,
  input  logic [3:0]  bh_hold,
  input  logic        top_a,
  input  logic        top_b,
  input  logic        iso_a,
  input  logic        iso_b,

  input  logic [5:0]  ap_dph,
  input  logic [5:0]  ap_dnh,
  input  logic [5:0]  ap_dpl,
  input  logic [5:0]  ap_dnl,
  input  logic [5:0]  an_dph,
  input  logic [5:0]  an_dnh,
  input  logic [5:0]  an_dpl,
  input  logic [5:0]  an_dnl,
  input  logic [5:0]  bp_dph,
  input  logic [5:0]  bp_dnh,
  input  logic [5:0]  bp_dpl,
  input  logic [5:0]  bp_dnl,
  input  logic [5:0]  bn_dph,
  input  logic [5:0]  bn_dnh,
  input  logic [5:0]  bn_dpl,
  input  logic [5:0]  bn_dnl,
  input  logic        rest,

  output logic        dec
);

  // ARRAY MAP
  // Bottom nodes in the port order of cdac_array: S0 to S12, S13A-C, S14, S15A-C.

  localparam int NODES = 20;
  localparam int P = 0, N = 1;          // halves
  localparam int A = 0, B = 1;          // CDACs
  localparam int FLOAT = 0, INPUT = 1, SHARE = 2, DRIVEN = 3;

  localparam int SLOT  [NODES] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 13, 13, 14, 15, 15, 15};
  localparam int UNITS [NODES] = '{4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 2, 1, 1, 4, 2, 1, 1};
  localparam int HIGH  [NODES] = '{1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0};
  localparam int GROUP [NODES] = '{0, 1, 0, 1, 0, 1, 0, 1, 0, 2, 0, 2, 0, 3, 4, 5, 0, 3, 4, 5};
  localparam int CH_UNITS = 32;

  // PARAMETERS

  real parameter_table [string];

  real delay;                           // PH1D after CLK, ns
  real select_delay;                    // controller outputs after CLK, ns
  real vref, vcm;
  real unit_cap [2][2][NODES];          // to the top plate, with mismatch
  real node_parasitic [2][2][NODES];    // all but the top and the nodes of its own bank
  real top_parasitic [2][2];
  real comparator_cap;
  real history_cap [2];
  real residual;
  real share_charge_history;            // per 4-unit share gate
  real share_charge_node;
  real share_slope_history;             // per volt of share level
  real share_slope_node;
  real share_lent;                      // per 4-unit share gate, taken from the shared net
  real share_lent_slope;
  real sample_gain;                     // sampling gate's charge, per volt of input
  real sample_offset;
  real sample_sigma;                    // kT/C of a 4-unit node
  real share_sigma_history;
  real share_sigma_node;
  real offset;
  real comparator_sigma;
  real reference_node_cap;

  function automatic real lookup(string name);
    if (!parameter_table.exists(name))
      $fatal(1, "model parameter %s is missing", name);
    return parameter_table[name];
  endfunction

  // RANDOM NUMBERS
  // Two splitmix64 streams from the seed: one for the mismatch draw, one for noise.

  longint unsigned mismatch_state, noise_state;

  function automatic real uniform(inout longint unsigned state);
    longint unsigned z;
    state = state + 64'h9E3779B97F4A7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(inout longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // STATE
  // Every charge is taken with respect to ground. A floating node keeps
  // q = (C + Cp) v - C vt, a floating top keeps Qt = Ct vt + sum C (vt - v),
  // and CH with the nodes joined to it keeps Qh = Ch vh + sum ((C + Cp) vh - C vt).

  int  link [2][2][NODES];
  real level [2][2][NODES];             // driver level of a driven node
  real node_v [2][2][NODES];
  real node_q [2][2][NODES];
  real share_start [2][2][NODES];       // node voltage as it joined CH
  bit  top_held [2][2];
  bit  top_iso [2][2];
  real top_v [2][2];
  real top_q [2][2];
  real comparator_v [2];
  real history_v [2];
  real history_q [2];
  bit  history_rest [2];                // CH bus held at VREF by REST
  int  contentions = 0;

  // Held differential at compare 1 of each conversion, written with +held=FILE
  string held_file;
  int    held_handle = 0;
  int    compare_index [2];

  // SET-UP

  string parameter_file;
  int    seed;

  initial begin
    int    handle, count;
    string name;
    real   value, unit_sigma, draw;
    string cdac_name;

    if (!$value$plusargs("model_params=%s", parameter_file))
      $fatal(1, "no +model_params=FILE");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    handle = $fopen(parameter_file, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", parameter_file);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %g\n", name, value);
      if (count == 2)
        parameter_table[name] = value;
      else if (count > 0)
        $fatal(1, "unreadable line in %s after %s", parameter_file, name);
    end
    $fclose(handle);

    delay        = 1e9 * lookup("d_s");
    select_delay = 1e9 * lookup("select_delay_s");
    vref         = lookup("vref_v");
    vcm          = lookup("vcm_v");
    comparator_cap       = lookup("c_comparator_f");
    residual             = lookup("share_residual");
    share_charge_history = lookup("share_charge_history_c");
    share_charge_node    = lookup("share_charge_node_c");
    share_slope_history  = lookup("share_charge_history_slope_c");
    share_slope_node     = lookup("share_charge_node_slope_c");
    share_lent           = lookup("share_lent_c");
    share_lent_slope     = lookup("share_lent_slope_c");
    sample_gain          = lookup("sample_gain");
    sample_offset        = lookup("sample_offset_v");
    offset               = lookup("offset_v");
    comparator_sigma     = lookup("comparator_noise_v");
    sample_sigma         = lookup("ktc") != 0 ? lookup("ktc_sample_v") : 0.0;
    share_sigma_history  = lookup("ktc") != 0 ? lookup("ktc_share_history_v") : 0.0;
    share_sigma_node     = lookup("ktc") != 0 ? lookup("ktc_share_node_v") : 0.0;
    unit_sigma = lookup("mismatch") != 0 ? 0.01 / $sqrt(lookup("unit_area_um2")) : 0.0;
    if (delay <= select_delay)
      $fatal(1, "PH1D delay %g ns is not after the select delay %g ns", delay, select_delay);

    mismatch_state = 64'(seed) * 64'd2654435761;
    noise_state    = 64'(seed) * 64'd40503 + 64'd1;

    // Mismatch is drawn per unit and scales that node's coupling to the top plate
    for (int h = 0; h < 2; h++) begin
      for (int x = 0; x < 2; x++) begin
        cdac_name = x == A ? "a" : "b";
        for (int i = 0; i < NODES; i++) begin
          draw = 0.0;
          for (int u = 0; u < UNITS[i]; u++)
            draw += gaussian(mismatch_state);
          unit_cap[h][x][i] = lookup($sformatf("c_%s%0d_f", cdac_name, i))
                              * (1.0 + unit_sigma * draw / UNITS[i]);
          node_parasitic[h][x][i] = lookup($sformatf("cp_%s%0d_f", cdac_name, i));
        end
        top_parasitic[h][x] = lookup($sformatf("ct_%s_f", cdac_name));
      end
      draw = 0.0;
      for (int u = 0; u < CH_UNITS; u++)
        draw += gaussian(mismatch_state);
      history_cap[h] = lookup("c_history_f") * (1.0 + unit_sigma * draw / CH_UNITS);
    end
    reference_node_cap = lookup("c_a0_f") + lookup("cp_a0_f");

    // Initial state: tops held, nodes floating at VCM
    for (int h = 0; h < 2; h++) begin
      for (int x = 0; x < 2; x++) begin
        top_held[h][x] = 1'b1;
        top_iso[h][x] = 1'b0;
        top_v[h][x] = vref;
        for (int i = 0; i < NODES; i++) begin
          link[h][x][i] = FLOAT;
          node_v[h][x][i] = vcm;
          node_q[h][x][i] = node_charge(h, x, i);
        end
      end
      comparator_v[h] = vref;
      history_v[h] = vcm;
      history_q[h] = history_cap[h] * vcm;
      history_rest[h] = 1'b0;
    end
    compare_index = '{0, 0};
    if ($value$plusargs("held=%s", held_file)) begin
      held_handle = $fopen(held_file, "w");
      if (held_handle == 0)
        $fatal(1, "cannot write %s", held_file);
    end
    dec = 1'b0;
  end

  // CONTROL BUSES

  logic [15:0] sample_en [2], sample_hold [2];
  logic [3:0]  share_en [2], share_hold [2];
  logic [5:0]  up_high [2][2], down_high [2][2], up_low [2][2], down_low [2][2];
  logic        top_on [2], iso_on [2];

  assign sample_en   = '{as_en, bs_en};
  assign sample_hold = '{as_hold, bs_hold};
  assign share_en    = '{ah_en, bh_en};
  assign share_hold  = '{ah_hold, bh_hold};
  assign top_on      = '{top_a, top_b};
  assign iso_on      = '{iso_a, iso_b};
  assign up_high     = '{'{ap_dph, bp_dph}, '{an_dph, bn_dph}};
  assign down_high   = '{'{ap_dnh, bp_dnh}, '{an_dnh, bn_dnh}};
  assign up_low      = '{'{ap_dpl, bp_dpl}, '{an_dpl, bn_dpl}};
  assign down_low    = '{'{ap_dnl, bp_dnl}, '{an_dnl, bn_dnl}};

  // PHASES

  logic ph1d = 1'b0;
  logic ph2 = 1'b0;

  always @(clk) begin
    #(delay) ph1d = clk;
  end

  function automatic real node_charge(int h, int x, int i);
    return (unit_cap[h][x][i] + node_parasitic[h][x][i]) * node_v[h][x][i]
           - unit_cap[h][x][i] * top_v[h][x];
  endfunction

  function automatic real top_cap(int h, int x);
    return top_parasitic[h][x] + (top_iso[h][x] ? comparator_cap : 0.0);
  endfunction

  // CHARGE SOLUTION
  // Unknowns are the two top plates and CH of one half. A floating node
  // follows its top plate, v = (q + C vt) / (C + Cp), so it enters the top's
  // row alone. A held top, or a floating top whose nodes all float without
  // parasitics (no equation), keeps its voltage, and CH held by REST sits
  // at VREF.

  task automatic resolve(int h, real input_v);
    real m [3][3];
    real r [3];
    real c, cp, factor;
    int  k;

    for (int row = 0; row < 3; row++) begin
      r[row] = 0.0;
      for (int col = 0; col < 3; col++)
        m[row][col] = 0.0;
    end

    for (int x = 0; x < 2; x++) begin
      for (int i = 0; i < NODES; i++) begin
        if (link[h][x][i] == INPUT)
          node_v[h][x][i] = input_v;
        else if (link[h][x][i] == DRIVEN)
          node_v[h][x][i] = level[h][x][i];
      end

      m[x][x] = top_cap(h, x);
      r[x] = top_q[h][x];
      for (int i = 0; i < NODES; i++) begin
        c = unit_cap[h][x][i];
        cp = node_parasitic[h][x][i];
        case (link[h][x][i])
          FLOAT: begin
            m[x][x] += c * cp / (c + cp);
            r[x] += c * node_q[h][x][i] / (c + cp);
          end
          SHARE: begin
            m[x][x] += c;
            m[x][2] -= c;
            m[2][2] += c + cp;
            m[2][x] -= c;
          end
          default: begin
            m[x][x] += c;
            r[x] += c * node_v[h][x][i];
          end
        endcase
      end
      if (top_held[h][x] || m[x][x] < 1e-27) begin
        for (int col = 0; col < 3; col++)
          m[x][col] = 0.0;
        m[x][x] = 1.0;
        r[x] = top_held[h][x] ? vref : top_v[h][x];
      end
    end
    m[2][2] += history_cap[h];
    r[2] = history_q[h];
    if (history_rest[h]) begin
      for (int col = 0; col < 3; col++)
        m[2][col] = 0.0;
      m[2][2] = 1.0;
      r[2] = vref;
    end

    // Gaussian elimination, diagonal pivots (the matrix is diagonally dominant)
    for (int col = 0; col < 3; col++) begin
      for (int row = col + 1; row < 3; row++) begin
        factor = m[row][col] / m[col][col];
        for (k = col; k < 3; k++)
          m[row][k] -= factor * m[col][k];
        r[row] -= factor * r[col];
      end
    end
    for (int row = 2; row >= 0; row--) begin
      for (k = row + 1; k < 3; k++)
        r[row] -= m[row][k] * r[k];
      r[row] = r[row] / m[row][row];
    end

    top_v[h][A] = r[A];
    top_v[h][B] = r[B];
    history_v[h] = r[2];
    for (int x = 0; x < 2; x++) begin
      if (top_iso[h][x])
        comparator_v[h] = top_v[h][x];
      for (int i = 0; i < NODES; i++) begin
        if (link[h][x][i] == FLOAT)
          node_v[h][x][i] = (node_q[h][x][i] + unit_cap[h][x][i] * top_v[h][x])
                            / (unit_cap[h][x][i] + node_parasitic[h][x][i]);
        else if (link[h][x][i] == SHARE)
          node_v[h][x][i] = history_v[h];
      end
    end
  endtask

  function automatic real history_charge(int h);
    real q;
    q = history_cap[h] * history_v[h];
    for (int x = 0; x < 2; x++)
      for (int i = 0; i < NODES; i++)
        if (link[h][x][i] == SHARE)
          q += node_charge(h, x, i);
    return q;
  endfunction

  function automatic real top_charge(int h, int x);
    real q;
    q = top_cap(h, x) * top_v[h][x];
    for (int i = 0; i < NODES; i++)
      q += unit_cap[h][x][i] * (top_v[h][x] - node_v[h][x][i]);
    return q;
  endfunction

  // SWITCHES
  // G = EN and (PH1D or HOLD) for the sampling and share gates. A driver line
  // pulls its node to VREF while dp is low and to VSS while dn is high. A
  // share gate on while REST holds CH counts as a contention.

  function automatic int wanted_link(int h, int x, int i, output real drive);
    logic sample, share, up, down;
    int   slot, group;
    slot  = SLOT[i];
    group = GROUP[i];
    sample = sample_en[x][slot] & (ph1d | sample_hold[x][slot]);
    share  = share_en[x][slot / 4] & (ph1d | share_hold[x][slot / 4]);
    up   = HIGH[i] != 0 ? !up_high[h][x][group] : !up_low[h][x][group];
    down = HIGH[i] != 0 ? down_high[h][x][group] : down_low[h][x][group];
    drive = up ? vref : 0.0;
    if (int'(sample) + int'(share) + int'(up || down) > 1 || (up && down) || (share && rest))
      contentions++;
    if (sample)
      return INPUT;
    if (share)
      return SHARE;
    if (up || down)
      return DRIVEN;
    return FLOAT;
  endfunction

  task automatic step(int h, real input_v);
    int  next [2][NODES];
    real drive [2][NODES];
    real history_delta, units, noise, lag, level_shift, lent, net_cap;
    bit  shared;

    for (int x = 0; x < 2; x++)
      for (int i = 0; i < NODES; i++)
        next[x][i] = wanted_link(h, x, i, drive[x][i]);

    resolve(h, input_v);

    // Charge held by the closing share gates
    // The shared net gives up charge to each share gate's channel while the gate
    // is on, and the steps below hand it back as the gate opens. It is taken
    // from the net here, at the rate that the share deck's share levels show,
    // so that the two steps do not add charge to the net.
    lent = 0.0;
    net_cap = history_cap[h];
    level_shift = history_v[h] - vcm;
    for (int x = 0; x < 2; x++) begin
      for (int i = 0; i < NODES; i++) begin
        if (link[h][x][i] != SHARE)
          continue;
        net_cap += unit_cap[h][x][i] + node_parasitic[h][x][i];
        if (next[x][i] != SHARE)
          lent += real'(UNITS[i]) / 4.0
                  * (share_lent + share_lent_slope * level_shift);
      end
    end
    if (lent != 0.0) begin
      history_v[h] -= lent / net_cap;
      for (int x = 0; x < 2; x++)
        for (int i = 0; i < NODES; i++)
          if (link[h][x][i] == SHARE)
            node_v[h][x][i] = history_v[h];
    end

    // Openings first: sampling edges, share ends, drivers off, tops released
    history_delta = 0.0;
    shared = 1'b0;
    for (int x = 0; x < 2; x++) begin
      for (int i = 0; i < NODES; i++) begin
        if (link[h][x][i] == next[x][i] || link[h][x][i] == FLOAT)
          continue;
        units = real'(UNITS[i]) / 4.0;
        if (link[h][x][i] == INPUT) begin
          // The gate's channel charge stays on the node, and its share grows with the input
          node_v[h][x][i] += sample_gain * (node_v[h][x][i] - vcm) + sample_offset;
          noise = sample_sigma * gaussian(noise_state);
          node_v[h][x][i] += noise * $sqrt(reference_node_cap
                                           / (unit_cap[h][x][i] + node_parasitic[h][x][i]));
        end else if (link[h][x][i] == SHARE) begin
          // The unsettled part of the share stays on the node, its charge off CH
          lag = residual * (share_start[h][x][i] - history_v[h]);
          level_shift = history_v[h] - vcm;
          history_delta -= (unit_cap[h][x][i] + node_parasitic[h][x][i]) * lag;
          node_v[h][x][i] += lag
                             + units * (share_charge_node + share_slope_node * level_shift)
                               / (unit_cap[h][x][i] + node_parasitic[h][x][i])
                             + share_sigma_node * gaussian(noise_state)
                               * $sqrt(reference_node_cap / (unit_cap[h][x][i] + node_parasitic[h][x][i]));
          history_delta += units * (share_charge_history + share_slope_history * level_shift);
          shared = 1'b1;
        end
        link[h][x][i] = FLOAT;
        node_q[h][x][i] = node_charge(h, x, i);
      end
    end
    if (shared)
      history_delta += share_sigma_history * gaussian(noise_state) * history_cap[h];
    history_q[h] = history_charge(h) + history_delta;
    if (history_rest[h] && !rest)
      history_rest[h] = 1'b0;

    for (int x = 0; x < 2; x++) begin
      if (top_held[h][x] && !top_on[x]) begin
        top_held[h][x] = 1'b0;
        top_q[h][x] = top_charge(h, x);
      end
      if (top_iso[h][x] && !iso_on[x]) begin
        top_iso[h][x] = 1'b0;
        comparator_v[h] = top_v[h][x];
        top_q[h][x] -= comparator_cap * top_v[h][x];
      end
    end
    resolve(h, input_v);

    // Top plates and CH held, comparator joined
    if (!history_rest[h] && rest)
      history_rest[h] = 1'b1;
    for (int x = 0; x < 2; x++) begin
      if (!top_iso[h][x] && iso_on[x]) begin
        top_iso[h][x] = 1'b1;
        top_q[h][x] += comparator_cap * comparator_v[h];
      end
      if (!top_held[h][x] && top_on[x])
        top_held[h][x] = 1'b1;
    end
    resolve(h, input_v);

    // Nodes joined to the input, CH or a driver
    for (int x = 0; x < 2; x++) begin
      for (int i = 0; i < NODES; i++) begin
        level[h][x][i] = drive[x][i];
        if (link[h][x][i] == next[x][i])
          continue;
        if (next[x][i] == SHARE) begin
          share_start[h][x][i] = node_v[h][x][i];
          history_q[h] += node_charge(h, x, i);
        end
        link[h][x][i] = next[x][i];
      end
    end
    resolve(h, input_v);
  endtask

  // COMPARATOR AND SR LATCH
  // StrongARM with the N half on its positive input, deciding as PH2 rises.

  task automatic compare();
    real difference;
    difference = comparator_v[N] - comparator_v[P] - offset
                 + comparator_sigma * gaussian(noise_state);
    dec = difference > 0.0;
  endtask

  // PH2 of clock 2 already fires on the released top, before the drivers set
  // the initial state, so compare 1 is the second PH2 after the release.
  task automatic record_held();
    for (int x = 0; x < 2; x++) begin
      if (!top_iso[P][x] || top_held[P][x])
        continue;
      compare_index[x]++;
      if (compare_index[x] == 2 && held_handle != 0)
        $fwrite(held_handle, "%.6e %s %.9e\n", 1e-9 * $realtime, x == A ? "A" : "B",
                top_v[N][x] - top_v[P][x]);
    end
  endtask

  // EVENTS
  // Selects are read select_delay after each CLK edge, as the bridges of the
  // transistor benches deliver them, and never in the delta cycles where the
  // controller's decode is still settling.

  event settle;

  always @(posedge clk or negedge clk) begin
    #(select_delay) -> settle;
  end

  always @(ph1d) -> settle;

  always @(settle) begin
    logic ph2_next;
    step(P, vinp);
    step(N, vinn);
    ph2_next = !clk && !ph1d && (iso_a || iso_b);
    if (ph2_next && !ph2) begin
      record_held();
      compare();
    end
    ph2 = ph2_next;
    for (int x = 0; x < 2; x++)
      if (top_held[P][x])
        compare_index[x] = 0;
  end


  final begin
    if (held_handle != 0)
      $fclose(held_handle);
    if (contentions != 0)
      $display("model: %0d switch contentions on bottom nodes", contentions);
  end

endmodule
