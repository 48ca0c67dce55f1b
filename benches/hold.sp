Khomet hold of the sampled level for 22 us and of the isolated line for 18 us
.include $ROOT/circuits/khomet.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/eight_columns.inc
.include $ROOT/benches/stimuli/hold.inc
acodes [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63] code_source
.model code_source d_source(input_file="$ROOT/benches/stimuli/hold_codes.txt")

* the sample is the charge on CO, so the held level is T less B
bheld0 held0 0 v=v(xdut.xcol0.t)-v(xdut.xcol0.b)
bheld1 held1 0 v=v(xdut.xcol1.t)-v(xdut.xcol1.b)
bheld2 held2 0 v=v(xdut.xcol2.t)-v(xdut.xcol2.b)
bheld3 held3 0 v=v(xdut.xcol3.t)-v(xdut.xcol3.b)
bheld4 held4 0 v=v(xdut.xcol4.t)-v(xdut.xcol4.b)
bheld5 held5 0 v=v(xdut.xcol5.t)-v(xdut.xcol5.b)
bheld6 held6 0 v=v(xdut.xcol6.t)-v(xdut.xcol6.b)
bheld7 held7 0 v=v(xdut.xcol7.t)-v(xdut.xcol7.b)

.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7)
+ v(held0) v(held1) v(held2) v(held3) v(held4) v(held5) v(held6) v(held7)
.tran 10n {t_stop}

* sampled level, clock paused after the last hold
.meas tran held_from0 find v(held0) at={t_held_from}
.meas tran held_to0 find v(held0) at={t_held_to}
.meas tran held_from1 find v(held1) at={t_held_from}
.meas tran held_to1 find v(held1) at={t_held_to}
.meas tran held_from2 find v(held2) at={t_held_from}
.meas tran held_to2 find v(held2) at={t_held_to}
.meas tran held_from3 find v(held3) at={t_held_from}
.meas tran held_to3 find v(held3) at={t_held_to}
.meas tran held_from4 find v(held4) at={t_held_from}
.meas tran held_to4 find v(held4) at={t_held_to}
.meas tran held_from5 find v(held5) at={t_held_from}
.meas tran held_to5 find v(held5) at={t_held_to}
.meas tran held_from6 find v(held6) at={t_held_from}
.meas tran held_to6 find v(held6) at={t_held_to}
.meas tran held_from7 find v(held7) at={t_held_from}
.meas tran held_to7 find v(held7) at={t_held_to}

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
