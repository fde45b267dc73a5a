// Harness of the controller and the real-number core, with the bench timing of the decks.
`timescale 1ns/1ps

module ourif_model_tb;

  localparam real PERIOD = 12.5;
  localparam real FIRST_RISE = 10.05;   // mid-rail of the first 100 ps CLK edge
  localparam real RESET_RISE = 6.05;
  localparam int  PRE_FRAME_EDGES = 3;  // rising edges after reset before frame 0
  localparam longint INPUT_STEP = 50;   // input update between stimulus points, ps
  localparam int  MAX_POINTS = 1 << 20;

  // STIMULUS AND DUT

  logic clk = 1'b0, rst_n = 1'b1, test = 1'b0;
  logic dec;
  real  vinp, vinn;

  wire [15:0] as_en, as_hold, bs_en, bs_hold;
  wire [3:0]  ah_en, ah_hold, bh_en, bh_hold;
  wire        top_a, top_b, iso_a, iso_b;
  wire [5:0]  ap_dph, ap_dnh, ap_dpl, ap_dnl, an_dph, an_dnh, an_dpl, an_dnl;
  wire [5:0]  bp_dph, bp_dnh, bp_dpl, bp_dnl, bn_dph, bn_dnh, bn_dpl, bn_dnl;
  wire [6:0]  dout;
  wire        dvalid, rest;

  ourif_ctrl ctrl (.*);

  ourif_model core (.*);

  // STIMULUS FILE
  // Lines of "time_s vdiff_V test", piecewise linear in vdiff about VCM.

  longint point_time [$];              // ps
  real   point_diff [$];
  int    point_test [$];
  real   common_mode;
  real   stop_time;
  string stimulus_file, codes_file;
  int    codes_handle;

  initial begin
    int    handle, count, flag;
    real   at, value, stop_s;
    string line;

    if (!$value$plusargs("stimulus=%s", stimulus_file))
      $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("codes=%s", codes_file))
      $fatal(1, "no +codes=FILE");
    handle = $fopen(stimulus_file, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", stimulus_file);
    while ($fgets(line, handle) != 0) begin
      count = $sscanf(line, "%g %g %d", at, value, flag);
      if (count <= 0)
        continue;
      if (count != 3)
        $fatal(1, "unreadable stimulus line: %s", line);
      if (point_time.size() > 0 && longint'($floor(1e12 * at + 0.5)) <= point_time[point_time.size() - 1])
        $fatal(1, "stimulus times must rise: %s", line);
      if (point_time.size() >= MAX_POINTS)
        $fatal(1, "more than %0d stimulus points", MAX_POINTS);
      point_time.push_back(longint'($floor(1e12 * at + 0.5)));
      point_diff.push_back(value);
      point_test.push_back(flag);
    end
    $fclose(handle);
    if (point_time.size() == 0)
      $fatal(1, "empty stimulus %s", stimulus_file);

    stop_time = 1e-3 * real'(point_time[point_time.size() - 1]);
    if ($value$plusargs("stop=%g", stop_s))
      stop_time = 1e9 * stop_s;

    codes_handle = $fopen(codes_file, "w");
    if (codes_handle == 0)
      $fatal(1, "cannot write %s", codes_file);
  end

  // INPUT
  // The input is set exactly at every stimulus point and interpolated every
  // INPUT_STEP between them, so a point placed just before a sampling edge
  // is what that edge takes.

  task automatic apply(real diff, int flag);
    vinp = common_mode + 0.5 * diff;
    vinn = common_mode - 0.5 * diff;
    test = flag != 0;
  endtask

  // The model reads VCM at time 0, so the input starts 1 ps later.
  initial begin
    longint now;
    real    fraction;
    #0.001;
    common_mode = core.vcm;
    apply(point_diff[0], point_test[0]);
    if (point_time[0] > 1)
      #(1e-3 * real'(point_time[0] - 1));
    for (int k = 0; k < point_time.size(); k++) begin
      apply(point_diff[k], point_test[k]);
      if (k + 1 == point_time.size())
        break;
      now = point_time[k];
      while (now + INPUT_STEP < point_time[k + 1]) begin
        #(1e-3 * real'(INPUT_STEP));
        now += INPUT_STEP;
        fraction = real'(now - point_time[k]) / real'(point_time[k + 1] - point_time[k]);
        apply(point_diff[k] + fraction * (point_diff[k + 1] - point_diff[k]), point_test[k]);
      end
      #(1e-3 * real'(point_time[k + 1] - now));
    end
  end

  // CLOCK AND RESET

  // Without X values (Verilator) reset must start high and fall at 1 ps to
  // give the asynchronous reset an edge to act on.
  initial begin
    #0.001 rst_n = 1'b0;
    #(RESET_RISE - 0.001) rst_n = 1'b1;
  end

  initial begin
    #(FIRST_RISE) clk = 1'b1;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // CODES
  // The rising edge that starts clock 10 registers the code of the CDAC
  // whose top plate is released. The first edge after reset only sets run,
  // and the next two start clocks 14 and 15 of the frame before frame 0, so
  // the first line is B's discarded code in clock 10 of frame 0.

  int edges = -PRE_FRAME_EDGES;

  always @(posedge clk) begin
    real edge_time;
    edge_time = $realtime;
    if (edges >= 0 && edges % 16 == 10) begin
      #0.001;
      $fwrite(codes_handle, "%.6e %0d %0d %s\n", 1e-9 * edge_time, dout, dvalid,
              !top_a ? "A" : (!top_b ? "B" : "-"));
    end
    edges++;
  end

  always @(posedge clk) begin
    if ($realtime > stop_time) begin
      $fclose(codes_handle);
      $finish;
    end
  end

endmodule
