* Line levels and diagnostics of an eight-column conversion

.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7)
+ v(xdut.xcol0.b) v(xdut.xcol7.b) v(xdut.xcol0.s) v(xdut.xcol7.t) v(xdut.xcol7.s)
.tran 1n {t_stop}

* held line levels after the drive window
.meas tran line0 find v(line0) at={t_level}
.meas tran line1 find v(line1) at={t_level}
.meas tran line2 find v(line2) at={t_level}
.meas tran line3 find v(line3) at={t_level}
.meas tran line4 find v(line4) at={t_level}
.meas tran line5 find v(line5) at={t_level}
.meas tran line6 find v(line6) at={t_level}
.meas tran line7 find v(line7) at={t_level}

* B before and after the drive, codes 0 and 255
.meas tran b_before_code0_v find v(xdut.xcol0.b) at={t_b_before}
.meas tran b_after_code0_v find v(xdut.xcol0.b) at={t_b_after}
.meas tran b_before_code255_v find v(xdut.xcol7.b) at={t_b_before}
.meas tran b_after_code255_v find v(xdut.xcol7.b) at={t_b_after}

* spill level, clamp level and TM1 saturation margin
.meas tran s0_v find v(xdut.xcol0.s) at={t_s0}
.meas tran b0_v find v(xdut.xcol0.b) at={t_s0}
.meas tran t_minus_s_min_v min par('v(xdut.xcol7.t)-v(xdut.xcol7.s)') from={t_ramp_from} to={t_ramp_to}

* held B of code 0 over the rest of the ramp
.meas tran b_held_from find v(xdut.xcol0.b) at={t_b_held_from}
.meas tran b_held_to find v(xdut.xcol0.b) at={t_b_held_to}
.meas tran b_held_drift_mv param='(b_held_to-b_held_from)*1e3'

.control
run
print line0 line1 line2 line3 line4 line5 line6 line7 > levels.txt
.endc
