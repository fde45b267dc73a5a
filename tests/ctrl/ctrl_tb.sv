// Cycle-level check of ourif_ctrl and its d_cosim wrapper against the frame rules.
`timescale 1ns/1ps

module ctrl_tb;

  localparam real PERIOD = 12.5;
  localparam int  FRAMES = 64;
  localparam int  MAX_REPORTS = 30;

  // STIMULUS AND DUT

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, dec = 1'b0;

  wire [15:0] as_en, as_hold, bs_en, bs_hold;
  wire [3:0]  ah_en, ah_hold, bh_en, bh_hold;
  wire        top_a, top_b, iso_a, iso_b;
  wire [5:0]  ap_dph, ap_dnh, ap_dpl, ap_dnl, an_dph, an_dnh, an_dpl, an_dnl;
  wire [5:0]  bp_dph, bp_dnh, bp_dpl, bp_dnl, bn_dph, bn_dnh, bn_dpl, bn_dnl;
  wire [6:0]  dout;
  wire        dvalid, rest;

  ourif_ctrl ctrl (.*);

  wire [31:0]  out0, out1, out2, out3, out4;
  wire [28:0]  out5;
  wire [188:0] expected_out;

  ourif_ctrl_cosim wrapper (
    .in({clk, rst_n, test, dec}),
    .out0(out0), .out1(out1), .out2(out2), .out3(out3), .out4(out4), .out5(out5)
  );

  `include "ctrl_order.svh"

  always #(PERIOD / 2) clk = ~clk;

  // OUTPUT GROUPS
  // EN-type outputs may only move at a rising edge, HOLD-type at a falling edge.

  wire [ 43:0] hold_bus = {as_hold, bs_hold, ah_hold, bh_hold, top_a, top_b, iso_a, iso_b};
  wire [144:0] en_bus = {as_en, bs_en, ah_en, bh_en,
                         ap_dph, ap_dnh, ap_dpl, ap_dnl, an_dph, an_dnh, an_dpl, an_dnl,
                         bp_dph, bp_dnh, bp_dpl, bp_dnl, bn_dph, bn_dnh, bn_dpl, bn_dnl,
                         dout, dvalid, rest};

  localparam logic [144:0] EN_RESET = {64'd0, 24'h000fff, 24'h000fff, 24'hfc0fc0, 24'hfc0fc0,
                                       8'd0, 1'b1};
  localparam logic [43:0]  HOLD_RESET = {40'd0, 2'b11, 2'b00};
  localparam int FIRST_VALID = 26;      // clock 10 of frame 1

  // MODEL STATE

  int  failures = 0;
  int  checks = 0;
  int  valid_codes = 0;
  int  ideal_codes = 0;
  int  fresh_starts = 0;
  int  clock_index = -4;                // clock of the frame sequence, -4 in reset
  int  fall_index = -4;                 // clock whose falling edge passed last
  bit  latched [-1:FRAMES+2];           // mode latched in clock 15 of a frame
  int  code [-1:FRAMES+2];              // code converted in a frame
  realtime last_rise = -1.0, last_fall = -1.0;
  bit  in_reset = 1'b1;

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL t=%0.2f clock=%0d: %s", $realtime, clock_index, what);
  endtask

  // REFERENCE SAR
  // The comparator sees the code plus half an LSB, so the search returns the code.

  function automatic bit sar_decision(input int value, input int k);
    int trial = 0;
    for (int i = 1; i < k; i++)
      if (value >= (trial | (1 << (7 - i))))
        trial |= 1 << (7 - i);
    return value >= (trial | (1 << (7 - k)));
  endfunction

  // CLOCK NUMBERING
  // Reset stands in clock 13 of frame -1 and the first rising edge after it
  // only sets run, so that edge starts clock 13 again (n = -3), the second
  // starts clock 14 and the fourth clock 0 of frame 0. Before the first edge
  // the outputs keep their reset values (n = -4).

  function automatic int frame_at(input int n);
    return n >= 0 ? n / 16 : -((15 - n) / 16);
  endfunction

  function automatic int clock_at(input int n);
    return n - 16 * frame_at(n);
  endfunction

  // INPUT
  // Differential input in LSB, one level for each PH1D fall. Slot 15 takes a
  // code centre from a fixed list, so test-mode frames give those codes, and
  // the other slots take hashed levels.

  function automatic int pick_code(input int index);
    int fixed [12] = '{0, 64, 127, 1, 126, 63, 65, 85, 42, 100, 17, 90};
    return fixed[((index % 12) + 12) % 12];
  endfunction

  function automatic real level(input int n);
    int unsigned hash;
    if (clock_at(n) == 15)
      return real'(pick_code(frame_at(n))) - 63.5;
    hash = 32'(n + 4096) * 32'd2654435761;
    return real'((hash >> 8) % 12000) / 100.0 - 60.0;
  endfunction

  function automatic int code_of(input real held);
    int value = int'($floor(held + 64.0));
    return value < 0 ? 0 : (value > 127 ? 127 : value);
  endfunction

  // EXPECTED VALUES

  // Mode latched in clock 15 of a frame, which governs the sampler of the
  // next frame. B leaves reset in test mode and samples frame -1.
  function automatic bit mode_of(input int frame);
    return frame < -1 ? 1'b1 : latched[frame];
  endfunction

  // A code out in frame f was sampled in frame f-1. Every code from A's code
  // of frame 0 on is valid, and B's code of frame -1 is not.
  function automatic bit frame_valid(input int frame);
    return frame >= 1;
  endfunction

  // H(z) from rest on the bench's input: CH starts at zero in frame 0 and in
  // every filter-mode frame after a test-mode frame.
  function automatic real ideal_value(input int frame);
    real history = 0.0, value = 0.0, bank;
    for (int k = 0; k <= frame; k++) begin
      if (k > 0 && mode_of(k - 2))
        history = 0.0;
      if (mode_of(k - 1)) begin
        value = level(16 * k + 15);
      end else begin
        value = 0.0;
        for (int b = 0; b < 4; b++) begin
          bank = 0.0;
          for (int j = 0; j < 4; j++)
            bank += level(16 * k + 4 * b + j);
          history = (2.0 * history + bank / 4.0) / 3.0;
          value += history / 4.0;
        end
      end
    end
    return value;
  endfunction

  // REST holds CH from clock 14 of a frame whose sampler is in test mode to
  // the end of clock 2 of the next, and from reset to clock 3 of frame 0.
  function automatic bit rest_level(input int n);
    int f = frame_at(n), c = clock_at(n);
    if (n < -2)
      return 1'b1;
    if (c >= 14)
      return mode_of(f - 1);
    if (c <= 2)
      return mode_of(f - 2);
    return 1'b0;
  endfunction

  // sample select EN of CDAC z in clock n
  function automatic logic [15:0] sample_en(input int z, input int n);
    int f = frame_at(n), c = clock_at(n);
    logic [15:0] v = '0;
    if (n < -3)
      return v;
    if ((f & 1) == z) begin
      if (mode_of(f - 1))
        v = '1;
      else
        for (int j = 0; j < 16; j++)
          v[j] = (c == j) || (c == j - 1);
    end else if (c == 15 && !mode_of(f)) begin
      v[0] = 1'b1;
    end
    return v;
  endfunction

  // sample select HOLD of CDAC z after the falling edge in clock n
  function automatic logic [15:0] sample_hold(input int z, input int n);
    int f = frame_at(n), c = clock_at(n);
    logic [15:0] v = '0;
    if (n < -3)
      return v;
    if ((f & 1) == z) begin
      if (mode_of(f - 1))
        v = (c <= 14) ? '1 : '0;
      else
        for (int j = 1; j < 16; j++)
          v[j] = (c == j - 1);
    end else if (c == 15 && !mode_of(f)) begin
      v[0] = 1'b1;
    end
    return v;
  endfunction

  function automatic logic [3:0] share_en(input int z, input int n);
    int f = frame_at(n), c = clock_at(n);
    logic [3:0] v = '0;
    if (n < -3)
      return v;
    if ((f & 1) == z && !mode_of(f - 1))
      for (int b = 0; b < 3; b++)
        v[b] = c >= 4 * b + 4 && c <= 4 * b + 6;
    if ((f & 1) != z && !mode_of(f - 2))
      v[3] = c <= 2;
    return v;
  endfunction

  function automatic logic [3:0] share_hold(input int z, input int n);
    int f = frame_at(n), c = clock_at(n);
    logic [3:0] v = '0;
    if (n < -3)
      return v;
    if ((f & 1) == z && !mode_of(f - 1))
      for (int b = 0; b < 3; b++)
        v[b] = c == 4 * b + 4 || c == 4 * b + 5;
    if ((f & 1) != z && !mode_of(f - 2))
      v[3] = c <= 1;
    return v;
  endfunction

  function automatic bit converting(input int z, input int n, input int first, input int last);
    int f = frame_at(n), c = clock_at(n);
    return n >= 0 && (f & 1) != z && c >= first && c <= last;
  endfunction

  // driver gates {dp, dn} of CDAC z, half (0 p, 1 n), side (0 h, 1 l), group g
  function automatic logic [1:0] driver(input int z, input int half, input int side,
                                        input int g, input int n);
    int f = frame_at(n), c = clock_at(n);
    bit at_vref, decided, d;
    if (!converting(z, n, 3, 13))
      return 2'b10;
    at_vref = side == 0;
    decided = c >= g + 4 && c <= 11;
    d = sar_decision(code[f], g + 1);
    if (decided) begin
      if (g < 5) begin
        if (d && half == 0 && side == 1) at_vref = 1'b1;
        if (d && half == 1 && side == 0) at_vref = 1'b0;
        if (!d && half == 0 && side == 0) at_vref = 1'b0;
        if (!d && half == 1 && side == 1) at_vref = 1'b1;
      end else begin
        if (d && half == 0 && side == 1) at_vref = 1'b1;
        if (!d && half == 1 && side == 1) at_vref = 1'b1;
      end
    end
    return at_vref ? 2'b00 : 2'b11;
  endfunction

  function automatic logic [23:0] drivers(input int z, input int half, input int n);
    logic [5:0] dph, dnh, dpl, dnl;
    for (int g = 0; g < 6; g++) begin
      {dph[g], dnh[g]} = driver(z, half, 0, g, n);
      {dpl[g], dnl[g]} = driver(z, half, 1, g, n);
    end
    return {dph, dnh, dpl, dnl};
  endfunction

  function automatic logic [7:0] output_word(input int n);
    int f = frame_at(n), c = clock_at(n);
    int loaded;
    if (n < 10)
      return 8'd0;
    loaded = (c >= 10) ? f : f - 1;
    return {code[loaded][6:0], c == 10 && frame_valid(f)};
  endfunction

  // CHARGE OBSERVER
  // An ideal charge model of both CDACs and CH, run on the controller's own
  // selects. A gate closes at the PH1D fall that leaves EN high and HOLD low,
  // or when EN falls with HOLD high. REST sets CH to zero. CH and the nodes
  // start from garbage at every reset, so only REST can give the first codes
  // from rest.

  real node_value [2][16];
  real history;
  logic [31:0] sample_en_seen, sample_hold_seen;  // A in the low half
  logic [7:0]  share_en_seen, share_hold_seen;
  logic [1:0]  top_seen;

  task automatic scramble();
    history = 41.7;
    for (int z = 0; z < 2; z++)
      for (int j = 0; j < 16; j++)
        node_value[z][j] = -17.0 + j;
  endtask

  task automatic close_share(input int z, input int b);
    real bank = 0.0;
    if (rest)
      fail($sformatf("CDAC %s bank %0d shared while REST held CH", z ? "B" : "A", b));
    for (int j = 4 * b; j < 4 * b + 4; j++)
      bank += node_value[z][j];
    history = (2.0 * history + bank / 4.0) / 3.0;
    for (int j = 4 * b; j < 4 * b + 4; j++)
      node_value[z][j] = history;
  endtask

  task automatic check_ideal(input int frame, input real held);
    real want;
    if (frame < 0 || in_reset)
      return;
    want = ideal_value(frame);
    ideal_codes++;
    if (!mode_of(frame - 1) && (frame == 0 || mode_of(frame - 2)))
      fresh_starts++;
    if (held > want + 1e-6 || held < want - 1e-6)
      fail($sformatf("frame %0d held %0.4f LSB, ideal from rest %0.4f LSB", frame, held, want));
  endtask

  task automatic observe(input bit falling);
    logic [31:0] s_en, s_hold;
    logic [7:0]  h_en, h_hold;
    logic [1:0]  top;
    int n = clock_index;
    real held;
    s_en = {bs_en, as_en};
    s_hold = {bs_hold, as_hold};
    h_en = {bh_en, ah_en};
    h_hold = {bh_hold, ah_hold};
    top = {top_b, top_a};

    for (int z = 0; z < 2; z++) begin
      for (int j = 0; j < 16; j++)
        if (falling ? s_en[16 * z + j] && !s_hold[16 * z + j]
                    : sample_en_seen[16 * z + j] && sample_hold_seen[16 * z + j] && !s_en[16 * z + j])
          node_value[z][j] = level(n);
      for (int b = 0; b < 4; b++)
        if (falling ? h_en[4 * z + b] && !h_hold[4 * z + b]
                    : share_en_seen[4 * z + b] && share_hold_seen[4 * z + b] && !h_en[4 * z + b])
          close_share(z, b);
    end
    if (rest)
      history = 0.0;

    for (int z = 0; z < 2; z++)
      if (top_seen[z] && !top[z]) begin
        held = 0.0;
        for (int j = 0; j < 16; j++)
          held += node_value[z][j] / 16.0;
        if (frame_at(n) >= 0 && frame_at(n) <= FRAMES + 2)
          code[frame_at(n)] = code_of(held);
        check_ideal(frame_at(n) - 1, held);
      end

    sample_en_seen = s_en;
    sample_hold_seen = s_hold;
    share_en_seen = h_en;
    share_hold_seen = h_hold;
    top_seen = top;
  endtask

  // CHECKS

  task automatic check_all(input string where);
    int n = clock_index, h = fall_index;
    logic [144:0] want_en;
    logic [43:0]  want_hold;

    want_en = {sample_en(0, n), sample_en(1, n), share_en(0, n), share_en(1, n),
               drivers(0, 0, n), drivers(0, 1, n), drivers(1, 0, n), drivers(1, 1, n),
               output_word(n), rest_level(n)};
    want_hold = {sample_hold(0, h), sample_hold(1, h), share_hold(0, h), share_hold(1, h),
                 !converting(0, h, 2, 10), !converting(1, h, 2, 10),
                 converting(0, h, 1, 9), converting(1, h, 1, 9)};
    if (n < -3)
      want_en = EN_RESET;
    if (h < -3)
      want_hold = HOLD_RESET;

    checks++;
    if (en_bus !== want_en)
      fail($sformatf("%s EN outputs %h, expected %h", where, en_bus, want_en));
    if (hold_bus !== want_hold)
      fail($sformatf("%s HOLD outputs %h, expected %h", where, hold_bus, want_hold));
    if ({out0, out1, out2, out3, out4, out5} !== expected_out)
      fail($sformatf("%s wrapper bits differ from the analog-side order", where));
    if (dvalid && n < FIRST_VALID)
      fail($sformatf("%s DVALID before A's code of frame 0", where));
    if (!dvalid && n == FIRST_VALID)
      fail($sformatf("%s no DVALID with A's code of frame 0", where));
  endtask

  task automatic check_reset_state(input string where);
    checks++;
    if (en_bus !== EN_RESET || hold_bus !== HOLD_RESET)
      fail($sformatf("%s outputs not at reset values", where));
  endtask

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) if (dvalid) valid_codes++;
  always @(negedge clk) last_fall = $realtime;

  always @(en_bus)
    if (!in_reset && $realtime != last_rise)
      fail("EN-type output moved away from a rising edge");

  always @(hold_bus)
    if (!in_reset && $realtime != last_fall)
      fail("HOLD-type output moved away from a falling edge");

  // SEQUENCE MODEL

  always @(posedge clk) begin
    if (rst_n) begin
      clock_index <= clock_index + 1;
      if (clock_at(clock_index) == 14)
        latched[frame_at(clock_index)] = test;
    end
  end

  always @(negedge clk) begin
    int next, f, c;
    if (rst_n && clock_index >= -3)
      fall_index = clock_index;

    next = clock_index + 1;
    f = frame_at(next);
    c = clock_at(next);
    if (rst_n && next >= 0 && c >= 4 && c <= 10)
      dec = sar_decision(code[f], c - 3);
    else
      dec = $urandom % 2;
  end

  always @(negedge rst_n) scramble();
  always @(posedge clk) #2 observe(1'b0);
  always @(negedge clk) #2 observe(1'b1);

  always @(posedge clk) #3 if (rst_n && !in_reset) check_all("after rise");
  always @(negedge clk) #3 if (rst_n && !in_reset) check_all("after fall");

  // RUN

  task automatic start_sequence();
    clock_index = -4;
    fall_index = -4;
    for (int f = -1; f <= FRAMES + 2; f++) begin
      latched[f] = 1'b0;
      code[f] = 0;
    end
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Move test at an offset after the rising edge that starts a given clock.
  // An offset of 12.4 ns lands 0.1 ns before the next rising edge.
  task automatic set_test_at(input int frame, input int clock_in_frame, input bit value,
                             input realtime offset);
    while (clock_index != frame * 16 + clock_in_frame)
      @(posedge clk);
    #(offset) test = value;
  endtask

  initial begin
    scramble();
    start_sequence();
    #(2.3 * PERIOD);
    check_reset_state("in reset");
    #(1.1 * PERIOD) rst_n = 1'b1;
    #0.1 check_reset_state("after release");
    in_reset = 1'b0;

    // filter mode, then test mode through its own frames
    set_test_at(5, 7, 1'b1, 2.0);
    set_test_at(9, 15, 1'b0, 8.0);      // just after the latch edge of frame 9
    set_test_at(12, 14, 1'b1, 9.0);     // just before the latch edge of frame 12
    set_test_at(13, 3, 1'b0, 1.0);      // back before frame 13 latches
    set_test_at(20, 0, 1'b1, 4.0);
    set_test_at(30, 15, 1'b0, 0.5);
    set_test_at(31, 2, 1'b1, 7.0);
    set_test_at(31, 14, 1'b0, 3.0);
    set_test_at(38, 8, 1'b1, 5.0);
    set_test_at(39, 10, 1'b0, 5.0);
    set_test_at(40, 6, 1'b1, 2.0);

    // asynchronous reset in the middle of a frame
    set_test_at(44, 6, 1'b1, 2.0);
    in_reset = 1'b1;
    rst_n = 1'b0;
    #0.1 check_reset_state("reset asserted");
    wait_clocks(3);
    #2.0 check_reset_state("reset held");
    start_sequence();
    test = 1'b1;
    rst_n = 1'b1;
    #0.1 check_reset_state("second release");
    in_reset = 1'b0;

    // test mode from the first edge, then filter mode
    set_test_at(6, 5, 1'b0, 2.0);
    set_test_at(12, 11, 1'b1, 2.0);
    set_test_at(14, 2, 1'b0, 2.0);

    // TEST edges 0.1 ns from the latching edge, and one test-mode frame
    // between filter-mode stretches, after which CH starts from rest
    set_test_at(17, 14, 1'b1, 12.4);
    set_test_at(19, 15, 1'b0, 0.1);
    set_test_at(22, 14, 1'b1, 12.4);
    set_test_at(23, 14, 1'b0, 12.4);
    wait_clocks(9 * 16);

    $display("checks = %0d", checks);
    $display("valid_codes = %0d", valid_codes);
    $display("ideal_codes = %0d", ideal_codes);
    $display("fresh_starts = %0d", fresh_starts);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
