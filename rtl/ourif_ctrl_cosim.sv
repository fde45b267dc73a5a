// Word-packed wrapper of ourif_ctrl for the ngspice d_cosim model.
`timescale 1ns/1ps

// The d_cosim shims (Icarus and Verilator) handle at most 32 bits a port, so the 189
// outputs leave in six words. Their bits still follow the analog-side order,
// most significant bit first, in one bracket list.
module ourif_ctrl_cosim (
  input  logic [3:0]  in,               // {CLK, RST_N, TEST, DEC}
  output logic [31:0] out0,             // out0[31] is AS_EN0
  output logic [31:0] out1,
  output logic [31:0] out2,
  output logic [31:0] out3,
  output logic [31:0] out4,
  output logic [28:0] out5              // out5[0] is REST
);

  logic [188:0] flat;                   // flat[i] is analog-side output i

  ourif_ctrl ctrl (
    .clk     (in[3]),
    .rst_n   (in[2]),
    .test    (in[1]),
    .dec     (in[0]),
    .as_en   (flat[15:0]),
    .as_hold (flat[31:16]),
    .bs_en   (flat[47:32]),
    .bs_hold (flat[63:48]),
    .ah_en   (flat[67:64]),
    .ah_hold (flat[71:68]),
    .bh_en   (flat[75:72]),
    .bh_hold (flat[79:76]),
    .top_a   (flat[80]),
    .top_b   (flat[81]),
    .iso_a   (flat[82]),
    .iso_b   (flat[83]),
    .ap_dph  (flat[89:84]),
    .ap_dnh  (flat[95:90]),
    .ap_dpl  (flat[101:96]),
    .ap_dnl  (flat[107:102]),
    .an_dph  (flat[113:108]),
    .an_dnh  (flat[119:114]),
    .an_dpl  (flat[125:120]),
    .an_dnl  (flat[131:126]),
    .bp_dph  (flat[137:132]),
    .bp_dnh  (flat[143:138]),
    .bp_dpl  (flat[149:144]),
    .bp_dnl  (flat[155:150]),
    .bn_dph  (flat[161:156]),
    .bn_dnh  (flat[167:162]),
    .bn_dpl  (flat[173:168]),
    .bn_dnl  (flat[179:174]),
    .dout    (flat[186:180]),
    .dvalid  (flat[187]),
    .rest    (flat[188])
  );

  // WORD PACKING
  logic [191:0] packed_out;

  always_comb begin
    packed_out = '0;
    for (int i = 0; i < 189; i++)
      packed_out[191 - i] = flat[i];
  end

  assign {out0, out1, out2, out3, out4} = packed_out[191:32];
  assign out5 = packed_out[31:3];

endmodule
