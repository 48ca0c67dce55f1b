// khomet_ctrl behind one input and one output vector for d_cosim
//
// vlnggen lists a top's ports in its own order, so the bit order is fixed here. d_cosim takes a
// deck's node lists most significant bit first:
//   [mode code7[7] ... code0[0] rst_n clk] [kh_f7 ... kh_f0 line_start kd kp2 kg kr kc kb kp1 kh7 ... kh0]
module khomet_cosim (
    input  [66:0] in,
    output [23:0] out
);
  khomet_ctrl u_ctrl (
      .clk       (in[0]),
      .rst_n     (in[1]),
      .mode      (in[66]),
      .code      (in[65:2]),
      .kh        (out[7:0]),
      .kh_f      (out[23:16]),
      .kp1       (out[8]),
      .kb        (out[9]),
      .kc        (out[10]),
      .kr        (out[11]),
      .kg        (out[12]),
      .kp2       (out[13]),
      .kd        (out[14]),
      .line_start(out[15])
  );
endmodule
