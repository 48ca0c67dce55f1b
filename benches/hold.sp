Khomet hold of the sampled level for 22 us and of the isolated line for 18 us
.include $ROOT/circuits/khomet.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/eight_columns.inc
.include $ROOT/benches/stimuli/hold.inc
acodes [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63] code_source
.model code_source d_source(input_file="$ROOT/benches/stimuli/hold_codes.txt")

.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7)
+ v(xdut.xcol0.t) v(xdut.xcol1.t) v(xdut.xcol2.t) v(xdut.xcol3.t) v(xdut.xcol4.t) v(xdut.xcol5.t) v(xdut.xcol6.t) v(xdut.xcol7.t)
.tran 1n {t_stop}

* sampled level on T, clock paused after the last hold
.meas tran held_from0 find v(xdut.xcol0.t) at={t_held_from}
.meas tran held_to0 find v(xdut.xcol0.t) at={t_held_to}
.meas tran held_from1 find v(xdut.xcol1.t) at={t_held_from}
.meas tran held_to1 find v(xdut.xcol1.t) at={t_held_to}
.meas tran held_from2 find v(xdut.xcol2.t) at={t_held_from}
.meas tran held_to2 find v(xdut.xcol2.t) at={t_held_to}
.meas tran held_from3 find v(xdut.xcol3.t) at={t_held_from}
.meas tran held_to3 find v(xdut.xcol3.t) at={t_held_to}
.meas tran held_from4 find v(xdut.xcol4.t) at={t_held_from}
.meas tran held_to4 find v(xdut.xcol4.t) at={t_held_to}
.meas tran held_from5 find v(xdut.xcol5.t) at={t_held_from}
.meas tran held_to5 find v(xdut.xcol5.t) at={t_held_to}
.meas tran held_from6 find v(xdut.xcol6.t) at={t_held_from}
.meas tran held_to6 find v(xdut.xcol6.t) at={t_held_to}
.meas tran held_from7 find v(xdut.xcol7.t) at={t_held_from}
.meas tran held_to7 find v(xdut.xcol7.t) at={t_held_to}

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

.control
run
print held_from0 held_to0 line_from0 line_to0 held_from1 held_to1 line_from1 line_to1 held_from2 held_to2 line_from2 line_to2 held_from3 held_to3 line_from3 line_to3 held_from4 held_to4 line_from4 line_to4 held_from5 held_to5 line_from5 line_to5 held_from6 held_to6 line_from6 line_to6 held_from7 held_to7 line_from7 line_to7 > drift.txt
.endc
.end
