// Wrapper of khomet_ctrl for ngspice's d_cosim through Verilator (ngspice vlnggen).
// vlnggen lists a top's ports in its own order, so this top has exactly one input vector and one
// output vector, whose bit order is fixed here. The .v name sets the library's name, khomet_cosim.so.
//
//   in[65:0]  = {code7, code6, code5, code4, code3, code2, code1, code0, rst_n, clk}
//               in[0] clk, in[1] rst_n, in[8*i+9 : 8*i+2] code of column i
//   out[15:0] = {line_start, kd, kp2, kg, kr, kc, kb, kp1, kh[7:0]}
//               out[7:0] kh, out[8] kp1, out[9] kb, out[10] kc, out[11] kr, out[12] kg,
//               out[13] kp2, out[14] kd, out[15] line_start
//
// d_cosim takes the instance's node lists most significant bit first (measured): in a deck,
//   a<name> [ code7[7] ... code7[0] code6[7] ... code0[0] rst_n clk ]
//           [ line_start kd kp2 kg kr kc kb kp1 kh7 kh6 kh5 kh4 kh3 kh2 kh1 kh0 ] <model>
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
