// khomet_ctrl behind one input and one output vector for d_cosim
//
// vlnggen lists a top's ports in its own order, so the bit order is fixed here. d_cosim takes a
// deck's node lists most significant bit first:
//   [code7[7] ... code0[0] rst_n clk] [line_start kd kp2 kg kr kc kb kp1 kh7 ... kh0]
module khomet_cosim (
    input  [65:0] in,
    output [15:0] out
);
  khomet_ctrl u_ctrl (
      .clk       (in[0]),
      .rst_n     (in[1]),
      .code      (in[65:2]),
      .kh        (out[7:0]),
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
