// Synthesis view of ourif_clock_gate, the kit's integrated clock gate.
module ourif_clock_gate (
  input  clk,
  input  enable,
  output gated_clk
);

  // sg13g2_lgcp_1 is on the platform's don't-use list, so it is placed here by
  // hand and kept through the flow by a dont_touch.
  (* keep *) sg13g2_lgcp_1 cell (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
