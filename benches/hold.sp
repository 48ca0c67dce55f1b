Khomet hold of the sampled level for 22 us and of the isolated line for 18 us
.include $ROOT/circuits/khomet.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/eight_columns.inc
.include $ROOT/benches/stimuli/hold.inc
acodes [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63] code_source
.model code_source d_source(input_file="$ROOT/benches/stimuli/hold_codes.txt")

* T and B of every column; the script reads the held sample as B's node charge
.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7)
+ v(xdut.xcol0.t) v(xdut.xcol0.b) v(xdut.xcol1.t) v(xdut.xcol1.b) v(xdut.xcol2.t) v(xdut.xcol2.b) v(xdut.xcol3.t) v(xdut.xcol3.b)
+ v(xdut.xcol4.t) v(xdut.xcol4.b) v(xdut.xcol5.t) v(xdut.xcol5.b) v(xdut.xcol6.t) v(xdut.xcol6.b) v(xdut.xcol7.t) v(xdut.xcol7.b)
.tran 10n {t_stop}

* sampled level, clock paused after the last hold
.meas tran held_t_from0 find v(xdut.xcol0.t) at={t_held_from}
.meas tran held_t_to0 find v(xdut.xcol0.t) at={t_held_to}
.meas tran held_b_from0 find v(xdut.xcol0.b) at={t_held_from}
.meas tran held_b_to0 find v(xdut.xcol0.b) at={t_held_to}
.meas tran held_t_from1 find v(xdut.xcol1.t) at={t_held_from}
.meas tran held_t_to1 find v(xdut.xcol1.t) at={t_held_to}
.meas tran held_b_from1 find v(xdut.xcol1.b) at={t_held_from}
.meas tran held_b_to1 find v(xdut.xcol1.b) at={t_held_to}
.meas tran held_t_from2 find v(xdut.xcol2.t) at={t_held_from}
.meas tran held_t_to2 find v(xdut.xcol2.t) at={t_held_to}
.meas tran held_b_from2 find v(xdut.xcol2.b) at={t_held_from}
.meas tran held_b_to2 find v(xdut.xcol2.b) at={t_held_to}
.meas tran held_t_from3 find v(xdut.xcol3.t) at={t_held_from}
.meas tran held_t_to3 find v(xdut.xcol3.t) at={t_held_to}
.meas tran held_b_from3 find v(xdut.xcol3.b) at={t_held_from}
.meas tran held_b_to3 find v(xdut.xcol3.b) at={t_held_to}
.meas tran held_t_from4 find v(xdut.xcol4.t) at={t_held_from}
.meas tran held_t_to4 find v(xdut.xcol4.t) at={t_held_to}
.meas tran held_b_from4 find v(xdut.xcol4.b) at={t_held_from}
.meas tran held_b_to4 find v(xdut.xcol4.b) at={t_held_to}
.meas tran held_t_from5 find v(xdut.xcol5.t) at={t_held_from}
.meas tran held_t_to5 find v(xdut.xcol5.t) at={t_held_to}
.meas tran held_b_from5 find v(xdut.xcol5.b) at={t_held_from}
.meas tran held_b_to5 find v(xdut.xcol5.b) at={t_held_to}
.meas tran held_t_from6 find v(xdut.xcol6.t) at={t_held_from}
.meas tran held_t_to6 find v(xdut.xcol6.t) at={t_held_to}
.meas tran held_b_from6 find v(xdut.xcol6.b) at={t_held_from}
.meas tran held_b_to6 find v(xdut.xcol6.b) at={t_held_to}
.meas tran held_t_from7 find v(xdut.xcol7.t) at={t_held_from}
.meas tran held_t_to7 find v(xdut.xcol7.t) at={t_held_to}
.meas tran held_b_from7 find v(xdut.xcol7.b) at={t_held_from}
.meas tran held_b_to7 find v(xdut.xcol7.b) at={t_held_to}

* restore step of T and the floating B, code 255
.meas tran restore_t_from7 find v(xdut.xcol7.t) at={t_restore_from}
.meas tran restore_t_to7 find v(xdut.xcol7.t) at={t_restore_to}
.meas tran restore_b_from7 find v(xdut.xcol7.b) at={t_restore_from}
.meas tran restore_b_to7 find v(xdut.xcol7.b) at={t_restore_to}

* isolated lines, clock paused after the drive window and the kb edge
.meas tran line_from0 find v(line0) at={t_line_from}
.meas tran line_to0 find v(line0) at={t_line_to}
.meas tran line_from1 find v(line1) at={t_line_from}
.meas tran line_to1 find v(line1) at={t_line_to}
.meas tran line_from2 find v(line2) at={t_line_from}
.meas tran line_to2 find v(line2) at={t_line_to}
.meas tran line_from3 find v(line3) at={t_line_from}
.meas tran line_to3 find v(line3) at={t_line_to}
.meas tran line_from4 find v(line4) at={t_line_from}
.meas tran line_to4 find v(line4) at={t_line_to}
.meas tran line_from5 find v(line5) at={t_line_from}
.meas tran line_to5 find v(line5) at={t_line_to}
.meas tran line_from6 find v(line6) at={t_line_from}
.meas tran line_to6 find v(line6) at={t_line_to}
.meas tran line_from7 find v(line7) at={t_line_from}
.meas tran line_to7 find v(line7) at={t_line_to}

.end
