// Frame sequencer, SAR register and output latch of the Ourif ADC.
`timescale 1ns/1ps

module ourif_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic        dec,

  output logic [15:0] as_en,
  output logic [15:0] as_hold,
  output logic [15:0] bs_en,
  output logic [15:0] bs_hold,
  output logic [3:0]  ah_en,
  output logic [3:0]  ah_hold,
  output logic [3:0]  bh_en,
  output logic [3:0]  bh_hold,
  output logic        top_a,
  output logic        top_b,
  output logic        iso_a,
  output logic        iso_b,

  output logic [5:0]  ap_dph,
  output logic [5:0]  ap_dnh,
  output logic [5:0]  ap_dpl,
  output logic [5:0]  ap_dnl,
  output logic [5:0]  an_dph,
  output logic [5:0]  an_dnh,
  output logic [5:0]  an_dpl,
  output logic [5:0]  an_dnl,
  output logic [5:0]  bp_dph,
  output logic [5:0]  bp_dnh,
  output logic [5:0]  bp_dpl,
  output logic [5:0]  bp_dnl,
  output logic [5:0]  bn_dph,
  output logic [5:0]  bn_dnh,
  output logic [5:0]  bn_dpl,
  output logic [5:0]  bn_dnl,

  output logic [6:0]  dout,
  output logic        dvalid,
  output logic        rest
);

  // RISING-EDGE COUNTER

  logic [3:0]  count;                   // clock within the frame
  logic        frame;                   // 0: A samples, B converts
  logic        run;                     // set by the first edge after reset
  logic [15:0] slot;

  // Reset stands in clock 13 of an odd frame, with A parked and B in test
  // mode, so that frame 0 is an ordinary sampling frame for A. The count
  // holds until run is set, so a reset released near the first edge moves
  // only run, and the second edge repeats the loads of the first. A's
  // drivers let go and B tracks from the first rising edge, the third
  // starts clock 15 (slot 0 tracks) and the fourth frame 0. No select moves
  // before the first edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 4'd13;
      frame <= 1'b1;
      run   <= 1'b0;
    end else begin
      run <= 1'b1;
      if (run)
        {frame, count} <= {frame, count} + 5'd1;
    end
  end

  assign slot = run ? 16'd1 << count : 16'd0;

  // FALLING-EDGE COPY
  // The copy keeps the clock as two one-hot quarters, so that a HOLD select
  // decodes its slot in one gate within the select margin.

  logic [3:0] hold_low;                 // one-hot count[1:0]
  logic [3:0] hold_high;                // one-hot count[3:2], zero before run
  logic       hold_open;                // test-mode HOLD, clocks 0 to 14
  logic       hold_frame;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_low   <= 4'd0;
      hold_high  <= 4'd0;
      hold_open  <= 1'b0;
      hold_frame <= 1'b0;
    end else begin
      hold_low   <= 4'd1 << count[1:0];
      hold_high  <= run ? 4'd1 << count[3:2] : 4'd0;
      hold_open  <= run && count != 4'd15;
      hold_frame <= frame;
    end
  end

  // CLOCK GATES
  // Every register that moves in only some clocks of the frame runs on a gated
  // clock. The counter and its falling-edge copy stay on the free clock.

  logic frame_clk, first_clk, drive_clk, out_clk;
  logic sar_low_clk, sar_mid_clk, sar_high_clk;  // decisions 1-2, 3-4, 5-6

  ourif_clock_gate frame_gate (
    .clk(clk), .enable(count == 4'd14), .gated_clk(frame_clk));
  ourif_clock_gate first_gate (
    .clk(clk), .enable(count == 4'd14 || count == 4'd0), .gated_clk(first_clk));
  ourif_clock_gate drive_gate (
    .clk(clk), .enable(count == 4'd2 || count == 4'd13), .gated_clk(drive_clk));
  ourif_clock_gate sar_low_gate (
    .clk(clk), .enable(count == 4'd3 || count == 4'd4 || count == 4'd11), .gated_clk(sar_low_clk));
  ourif_clock_gate sar_mid_gate (
    .clk(clk), .enable(count == 4'd5 || count == 4'd6 || count == 4'd11), .gated_clk(sar_mid_clk));
  ourif_clock_gate sar_high_gate (
    .clk(clk), .enable(count == 4'd7 || count == 4'd8 || count == 4'd11), .gated_clk(sar_high_clk));
  ourif_clock_gate out_gate (
    .clk(clk), .enable(count == 4'd9 || count == 4'd10), .gated_clk(out_clk));

  // MODE LATCHES
  // At each latching edge one flip-flop alone samples TEST, the mode register
  // of the CDAC that samples next. Two flip-flops sampling TEST on one edge
  // could resolve apart when TEST moves close to it. B leaves reset in test
  // mode, so it shares nothing in frame 0 and REST holds CH meanwhile.

  logic mode_a, mode_b;
  logic sampling_mode;
  logic primed;                         // set once frame 0 has sampled

  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_a <= 1'b0;
      mode_b <= 1'b1;
      primed <= 1'b0;
    end else begin
      if (frame)
        mode_a <= test;
      else
        mode_b <= test;
      primed <= primed | ~frame;
    end
  end

  assign sampling_mode = frame ? mode_b : mode_a;

  // SAR DECISIONS
  // raise[k] holds decision k+1 and lower[k] its complement, from the edge
  // that registers it to the edge that starts clock 12, and both are low
  // outside that span. Each driver line is then one gate from a register.

  logic [5:0] raise, lower;
  logic [2:0] sar_clk;

  assign sar_clk = {sar_high_clk, sar_mid_clk, sar_low_clk};

  for (genvar pair = 0; pair < 3; pair++) begin : decisions
    logic [1:0] pair_raise, pair_lower;

    always_ff @(posedge sar_clk[pair] or negedge rst_n) begin
      if (!rst_n) begin
        pair_raise <= 2'd0;
        pair_lower <= 2'd0;
      end else if (count == 4'd11) begin
        pair_raise <= 2'd0;
        pair_lower <= 2'd0;
      end else begin
        for (int k = 0; k < 2; k++)
          if (count == 4'(2 * pair + k + 3)) begin
            pair_raise[k] <= dec;
            pair_lower[k] <= !dec;
          end
      end
    end

    assign raise[2 * pair +: 2] = pair_raise;
    assign lower[2 * pair +: 2] = pair_lower;
  end

  // OUTPUT REGISTER

  always_ff @(posedge out_clk or negedge rst_n) begin
    if (!rst_n) begin
      dout   <= 7'd0;
      dvalid <= 1'b0;
    end else begin
      if (count == 4'd9)
        dout <= {raise[0], raise[1], raise[2], raise[3], raise[4], raise[5], dec};
      dvalid <= count == 4'd9 && primed;
    end
  end

  // EN DECODE

  logic        sample_a, sample_b, convert_a, convert_b;
  logic [15:1] sample_filter;
  logic [15:0] sample_test;
  logic [2:0]  share_slots;
  logic [3:0]  share_a, share_b;

  assign sample_a  = ~frame;
  assign sample_b  = frame;
  assign share_slots = {|slot[14:12], |slot[10:8], |slot[6:4]};
  assign convert_a = frame;
  assign convert_b = ~frame;

  // Test mode tracks the whole frame, because all 64 units settle through the
  // source and the top switch in series, and ends on the slot-15 edge.
  assign sample_test   = {16{|slot}};
  assign sample_filter = slot[15:1] | slot[14:0];

  // The filter-mode EN of slot 0 spans the frame boundary (clock 15 of the
  // frame before and clock 0), so it comes from a register loaded a clock
  // ahead rather than from a decode of both clocks.
  logic first_a, first_b;

  always_ff @(posedge first_clk or negedge rst_n) begin
    if (!rst_n) begin
      first_a <= 1'b0;
      first_b <= 1'b0;
    end else begin
      first_a <= frame && count[3:1] == 3'b111;
      first_b <= !frame && count[3:1] == 3'b111;
    end
  end

  assign as_en = mode_a ? (sample_a ? sample_test : 16'd0)
                        : {sample_a ? sample_filter[15:1] : 15'd0, first_a};
  assign bs_en = mode_b ? (sample_b ? sample_test : 16'd0)
                        : {sample_b ? sample_filter[15:1] : 15'd0, first_b};

  assign share_a = {convert_a & (|slot[2:0]), {3{sample_a}} & share_slots};
  assign share_b = {convert_b & (|slot[2:0]), {3{sample_b}} & share_slots};

  assign ah_en = mode_a ? 4'd0 : share_a;
  assign bh_en = mode_b ? 4'd0 : share_b;

  // DRIVER DECODE

  logic       drive_a, drive_b;
  logic [5:0] low_h_p, low_h_n;         // H sides pulled to VSS

  // The code stays driven while the top plate returns to VREF in clock 11.
  // Clocks 12 and 13 park every bottom node at the initial state, and the
  // drivers let go a clock before slot 0 tracks, so each slot joins the input
  // from a level that does not depend on the last code. The drive registers
  // load a clock ahead, so they hold for clocks 3 to 13. Reset parks A as in
  // clock 13.
  always_ff @(posedge drive_clk or negedge rst_n) begin
    if (!rst_n) begin
      drive_a <= 1'b1;
      drive_b <= 1'b0;
    end else begin
      drive_a <= frame & count >= 4'd2 & count <= 4'd12;
      drive_b <= ~frame & count >= 4'd2 & count <= 4'd12;
    end
  end

  // HISTORY AT REST
  // REST holds both CH buses at VREF from reset, and from clock 14 whenever
  // the sampling CDAC is in test mode, to the edge that starts clock 3. Then
  // no bank shares, and the next filter-mode bank 0 finds CH at rest.
  always_ff @(posedge drive_clk or negedge rst_n) begin
    if (!rst_n)
      rest <= 1'b1;
    else
      rest <= count == 4'd13 && sampling_mode;
  end

  // Group 5 only moves the L sides, so its H sides stay at VREF.
  assign low_h_p = {1'b0, lower[4:0]};
  assign low_h_n = {1'b0, raise[4:0]};

  assign ap_dph = ~({6{drive_a}} & ~low_h_p);
  assign ap_dnh =   {6{drive_a}} &  low_h_p;
  assign ap_dpl = ~({6{drive_a}} &  raise);
  assign ap_dnl =   {6{drive_a}} & ~raise;
  assign an_dph = ~({6{drive_a}} & ~low_h_n);
  assign an_dnh =   {6{drive_a}} &  low_h_n;
  assign an_dpl = ~({6{drive_a}} &  lower);
  assign an_dnl =   {6{drive_a}} & ~lower;

  assign bp_dph = ~({6{drive_b}} & ~low_h_p);
  assign bp_dnh =   {6{drive_b}} &  low_h_p;
  assign bp_dpl = ~({6{drive_b}} &  raise);
  assign bp_dnl =   {6{drive_b}} & ~raise;
  assign bn_dph = ~({6{drive_b}} & ~low_h_n);
  assign bn_dnh =   {6{drive_b}} &  low_h_n;
  assign bn_dpl = ~({6{drive_b}} &  lower);
  assign bn_dnl =   {6{drive_b}} & ~lower;

  // HOLD DECODE

  logic [15:0] hold_slot;
  logic        hold_sample_a, hold_sample_b;
  logic [15:0] hold_filter, hold_test;
  logic [2:0]  hold_share_slots;
  logic [3:0]  hold_share_a, hold_share_b;

  always_comb
    for (int j = 0; j < 16; j++)
      hold_slot[j] = hold_high[j / 4] & hold_low[j % 4];

  assign hold_sample_a = ~hold_frame;
  assign hold_sample_b = hold_frame;

  assign hold_test = {16{hold_open}};
  assign hold_filter = {hold_slot[14:0], 1'b0};

  // A mode register moves at the rising edge that starts clock 15, while
  // every HOLD line it selects is low in both modes, so the HOLD decode takes
  // it without a falling-edge copy.
  assign as_hold = mode_a ? (hold_sample_a ? hold_test : 16'd0)
                               : (hold_sample_a ? hold_filter : {15'd0, hold_slot[15]});
  assign bs_hold = mode_b ? (hold_sample_b ? hold_test : 16'd0)
                               : (hold_sample_b ? hold_filter : {15'd0, hold_slot[15]});

  assign hold_share_slots = {|hold_slot[13:12], |hold_slot[9:8], |hold_slot[5:4]};
  assign hold_share_a = {hold_sample_b & (|hold_slot[1:0]), {3{hold_sample_a}} & hold_share_slots};
  assign hold_share_b = {hold_sample_a & (|hold_slot[1:0]), {3{hold_sample_b}} & hold_share_slots};

  assign ah_hold = mode_a ? 4'd0 : hold_share_a;
  assign bh_hold = mode_b ? 4'd0 : hold_share_b;

  assign top_a = ~(hold_sample_b & (|hold_slot[10:2]));
  assign top_b = ~(hold_sample_a & (|hold_slot[10:2]));

  // The iso switches are HOLD-type lines, so an iso switch opens half a clock
  // after the comparator's last reset, with the StrongARM's reset kick still
  // landing on the top plate, and PH2 is gated off in clock 10.
  assign iso_a = hold_sample_b & (|hold_slot[9:1]);
  assign iso_b = hold_sample_a & (|hold_slot[9:1]);

endmodule
