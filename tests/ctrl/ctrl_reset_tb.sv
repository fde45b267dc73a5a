// Counts outputs of ourif_ctrl that stay unknown once reset has acted.
`timescale 1ns/1ps

module ctrl_reset_tb;

  localparam real PERIOD = 12.5;

  logic clk = 1'b0, rst_n, test = 1'b0, dec = 1'b0;

  wire [15:0] as_en, as_hold, bs_en, bs_hold;
  wire [3:0]  ah_en, ah_hold, bh_en, bh_hold;
  wire        top_a, top_b, iso_a, iso_b;
  wire [5:0]  ap_dph, ap_dnh, ap_dpl, ap_dnl, an_dph, an_dnh, an_dpl, an_dnl;
  wire [5:0]  bp_dph, bp_dnh, bp_dpl, bp_dnl, bn_dph, bn_dnh, bn_dpl, bn_dnl;
  wire [6:0]  dout;
  wire        dvalid, rest;

  ourif_ctrl ctrl (.*);

  wire [188:0] outputs = {as_en, as_hold, bs_en, bs_hold, ah_en, ah_hold, bh_en, bh_hold,
                          top_a, top_b, iso_a, iso_b,
                          ap_dph, ap_dnh, ap_dpl, ap_dnl, an_dph, an_dnh, an_dpl, an_dnl,
                          bp_dph, bp_dnh, bp_dpl, bp_dnl, bn_dph, bn_dnh, bn_dpl, bn_dnl,
                          dout, dvalid, rest};

  logic [188:0] unknown = '0;
  bit           sampling = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // Sample both phases once reset has acted.
  always @(posedge clk or negedge clk)
    if (sampling)
      #3 for (int i = 0; i < 189; i++)
        if ($isunknown(outputs[i]))
          unknown[i] = 1'b1;

  // The dec input toggles so that the SAR and output registers load known values.
  always @(negedge clk) dec = ~dec;

  // Reset falls from unknown, as at power-up, so that the asynchronous clear fires.
  initial begin
    rst_n = 1'b0;
    #(0.3 * PERIOD) sampling = 1'b1;
    #(4.0 * PERIOD) rst_n = 1'b1;
    repeat (6 * 16) @(posedge clk);
    sampling = 1'b0;
    #5;
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
