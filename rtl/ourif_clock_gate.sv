// Latch-and-AND clock gate of the controller, for simulation.
`timescale 1ns/1ps

// Synthesis reads flow/ourif_clock_gate.v in place of this file, which
// instantiates the kit's integrated gate sg13g2_lgcp_1 with the same function.
module ourif_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  // The latch is open while clk is low, so the AND cannot glitch.
  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;

endmodule
