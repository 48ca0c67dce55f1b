Khomet conversion of eight columns in the table mode, gamma codes through the controller's table
.include $ROOT/circuits/khomet.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/eight_columns.inc
.include $ROOT/benches/stimuli/conv_table.inc
acodes [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63] code_source
.model code_source d_source(input_file="$ROOT/benches/stimuli/conv_table_codes.txt")
.include $ROOT/benches/conversion.inc

* B of every column for the kick of its coarse hold, and S_F of the code-255 column
.save v(xdut.xcol1.b) v(xdut.xcol2.b) v(xdut.xcol3.b) v(xdut.xcol4.b) v(xdut.xcol5.b) v(xdut.xcol6.b)
+ v(xdut.xcol7.s_f) v(margin_f)

* B's highest level in the clock after each coarse hold, and its level at the fine current
* alone at the end of the fine lead-in
.meas tran kick0 max v(xdut.xcol0.b) from={t_coarse0} to={t_coarse0+64n}
.meas tran kick1 max v(xdut.xcol1.b) from={t_coarse1} to={t_coarse1+64n}
.meas tran kick2 max v(xdut.xcol2.b) from={t_coarse2} to={t_coarse2+64n}
.meas tran kick3 max v(xdut.xcol3.b) from={t_coarse3} to={t_coarse3+64n}
.meas tran kick4 max v(xdut.xcol4.b) from={t_coarse4} to={t_coarse4+64n}
.meas tran kick5 max v(xdut.xcol5.b) from={t_coarse5} to={t_coarse5+64n}
.meas tran kick6 max v(xdut.xcol6.b) from={t_coarse6} to={t_coarse6+64n}
.meas tran kick7 max v(xdut.xcol7.b) from={t_coarse7} to={t_coarse7+64n}
.meas tran b_kick0 param='kick0'
.meas tran b_kick1 param='kick1'
.meas tran b_kick2 param='kick2'
.meas tran b_kick3 param='kick3'
.meas tran b_kick4 param='kick4'
.meas tran b_kick5 param='kick5'
.meas tran b_kick6 param='kick6'
.meas tran b_kick7 param='kick7'
.meas tran b_fine0 find v(xdut.xcol0.b) at={t_fine_level}
.meas tran b_fine1 find v(xdut.xcol1.b) at={t_fine_level}
.meas tran b_fine2 find v(xdut.xcol2.b) at={t_fine_level}
.meas tran b_fine3 find v(xdut.xcol3.b) at={t_fine_level}
.meas tran b_fine4 find v(xdut.xcol4.b) at={t_fine_level}
.meas tran b_fine5 find v(xdut.xcol5.b) at={t_fine_level}
.meas tran b_fine6 find v(xdut.xcol6.b) at={t_fine_level}
.meas tran b_fine7 find v(xdut.xcol7.b) at={t_fine_level}

* TM1F saturation margin, code 255
bmargin_f margin_f 0 v=v(xdut.xcol7.t)-v(xdut.xcol7.s_f)
.meas tran t_minus_s_f_min_v min v(margin_f) from={t_ramp_from} to={t_ramp_to}
.end
