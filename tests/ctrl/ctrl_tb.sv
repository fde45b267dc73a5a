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
  wire        dvalid;

  ourif_ctrl ctrl (.*);

  wire [31:0]  out0, out1, out2, out3, out4;
  wire [27:0]  out5;
  wire [187:0] expected_out;

  ourif_ctrl_cosim wrapper (
    .in({clk, rst_n, test, dec}),
    .out0(out0), .out1(out1), .out2(out2), .out3(out3), .out4(out4), .out5(out5)
  );

  `include "ctrl_order.svh"

  always #(PERIOD / 2) clk = ~clk;

  // OUTPUT GROUPS
  // EN-type outputs may only move at a rising edge, HOLD-type at a falling edge.

  wire [ 43:0] hold_bus = {as_hold, bs_hold, ah_hold, bh_hold, top_a, top_b, iso_a, iso_b};
  wire [143:0] en_bus = {as_en, bs_en, ah_en, bh_en,
                         ap_dph, ap_dnh, ap_dpl, ap_dnl, an_dph, an_dnh, an_dpl, an_dnl,
                         bp_dph, bp_dnh, bp_dpl, bp_dnl, bn_dph, bn_dnh, bn_dpl, bn_dnl,
                         dout, dvalid};

  // MODEL STATE

  int  failures = 0;
  int  checks = 0;
  int  valid_codes = 0;
  int  clock_index = -1;                // clock of the frame sequence, -1 before the first edge
  int  fall_index = -1;                 // clock whose falling edge passed last
  bit  latched [-2:FRAMES+2];           // mode latched in clock 15 of a frame
  int  code [0:FRAMES+2];
  int  code_count = 0;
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

  function automatic int pick_code(input int index);
    int fixed [9] = '{0, 64, 127, 1, 126, 63, 65, 85, 42};
    if (index % 12 < 9)
      return fixed[index % 12];
    return $urandom % 128;
  endfunction

  // EXPECTED VALUES

  function automatic bit mode_of(input int frame);
    return frame < -2 ? 1'b0 : latched[frame];
  endfunction

  // A code out in frame f was sampled in frame f-1 under the mode latched in
  // frame f-2. Test-mode codes are valid at once (frame 0 converts nothing);
  // filter-mode codes wait while a settle count, six at reset and at every
  // change into filter mode, runs down once a frame.
  function automatic bit frame_valid(input int frame);
    int settle = 6;
    if (frame < 1)
      return 1'b0;
    if (mode_of(frame - 2))
      return 1'b1;
    for (int f = 0; f < frame; f++)
      if (!mode_of(f) && mode_of(f - 1))
        settle = 6;
      else if (settle > 0)
        settle--;
    return settle == 0;
  endfunction

  // sample select EN of CDAC z in clock n
  function automatic logic [15:0] sample_en(input int z, input int n);
    int f = n / 16, c = n % 16;
    logic [15:0] v = '0;
    if (n < 0)
      return v;
    if (f % 2 == z) begin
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
    int f = n / 16, c = n % 16;
    logic [15:0] v = '0;
    if (n < 0)
      return v;
    if (f % 2 == z) begin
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
    int f = n / 16, c = n % 16;
    logic [3:0] v = '0;
    if (n < 0)
      return v;
    if (f % 2 == z && !mode_of(f - 1))
      for (int b = 0; b < 3; b++)
        v[b] = c >= 4 * b + 4 && c <= 4 * b + 6;
    if (f % 2 != z && !mode_of(f - 2))
      v[3] = c <= 2;
    return v;
  endfunction

  function automatic logic [3:0] share_hold(input int z, input int n);
    int f = n / 16, c = n % 16;
    logic [3:0] v = '0;
    if (n < 0)
      return v;
    if (f % 2 == z && !mode_of(f - 1))
      for (int b = 0; b < 3; b++)
        v[b] = c == 4 * b + 4 || c == 4 * b + 5;
    if (f % 2 != z && !mode_of(f - 2))
      v[3] = c <= 1;
    return v;
  endfunction

  function automatic bit converting(input int z, input int n, input int first, input int last);
    int f = n / 16, c = n % 16;
    return n >= 0 && f % 2 != z && c >= first && c <= last;
  endfunction

  // driver gates {dp, dn} of CDAC z, half (0 p, 1 n), side (0 h, 1 l), group g
  function automatic logic [1:0] driver(input int z, input int half, input int side,
                                        input int g, input int n);
    int f = n / 16, c = n % 16;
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
    int f = n / 16, c = n % 16;
    int loaded;
    if (n < 10)
      return 8'd0;
    loaded = (c >= 10) ? f : f - 1;
    return {code[loaded][6:0], c == 10 && frame_valid(f)};
  endfunction

  // CHECKS

  task automatic check_all(input string where);
    int n = clock_index, h = fall_index;
    logic [143:0] want_en;
    logic [43:0]  want_hold;

    want_en = {sample_en(0, n), sample_en(1, n), share_en(0, n), share_en(1, n),
               drivers(0, 0, n), drivers(0, 1, n), drivers(1, 0, n), drivers(1, 1, n),
               output_word(n)};
    want_hold = {sample_hold(0, h), sample_hold(1, h), share_hold(0, h), share_hold(1, h),
                 !converting(0, h, 2, 10), !converting(1, h, 2, 10),
                 converting(0, h, 1, 9), converting(1, h, 1, 9)};

    checks++;
    if (en_bus !== want_en)
      fail($sformatf("%s EN outputs %h, expected %h", where, en_bus, want_en));
    if (hold_bus !== want_hold)
      fail($sformatf("%s HOLD outputs %h, expected %h", where, hold_bus, want_hold));
    if ({out0, out1, out2, out3, out4, out5} !== expected_out)
      fail($sformatf("%s wrapper bits differ from the analog-side order", where));
  endtask

  task automatic check_reset_state(input string where);
    checks++;
    if (en_bus !== {40'd0, {4{24'hfc0fc0}}, 8'd0} || hold_bus !== {40'd0, 2'b11, 2'b00})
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
      if (clock_index == -1)
        latched[-1] = test;
      clock_index <= clock_index + 1;
      if (clock_index >= 0 && clock_index % 16 == 14)
        latched[clock_index / 16] = test;
    end
  end

  always @(negedge clk) begin
    int next, f, c;
    if (rst_n && clock_index >= 0)
      fall_index = clock_index;

    next = clock_index + 1;
    f = next / 16;
    c = next % 16;
    if (c == 0 && f >= code_count) begin
      code[f] = pick_code(f);
      code_count = f + 1;
    end
    if (rst_n && next >= 0 && c >= 4 && c <= 10)
      dec = sar_decision(code[f], c - 3);
    else
      dec = $urandom % 2;
  end

  always @(posedge clk) #3 if (rst_n && !in_reset) check_all("after rise");
  always @(negedge clk) #3 if (rst_n && !in_reset) check_all("after fall");

  // RUN

  task automatic start_sequence();
    clock_index = -1;
    fall_index = -1;
    code_count = 0;
    code[0] = pick_code(0);
    code_count = 1;
    for (int f = -2; f <= FRAMES + 2; f++)
      latched[f] = 1'b0;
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
    // between filter-mode stretches, which restarts the settle count
    set_test_at(17, 14, 1'b1, 12.4);
    set_test_at(19, 15, 1'b0, 0.1);
    set_test_at(22, 14, 1'b1, 12.4);
    set_test_at(23, 14, 1'b0, 12.4);
    wait_clocks(9 * 16);

    $display("checks = %0d", checks);
    $display("valid_codes = %0d", valid_codes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
