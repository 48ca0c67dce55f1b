* Line levels and diagnostics of an eight-column conversion

.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6) v(line7)
+ v(xdut.xcol0.b) v(xdut.xcol7.b) v(xdut.xcol0.t) v(xdut.xcol7.t) v(xdut.xcol0.s) v(margin)
.tran 10n {t_stop}

* held line levels after the drive window
.meas tran level0 find v(line0) at={t_level}
.meas tran level1 find v(line1) at={t_level}
.meas tran level2 find v(line2) at={t_level}
.meas tran level3 find v(line3) at={t_level}
.meas tran level4 find v(line4) at={t_level}
.meas tran level5 find v(line5) at={t_level}
.meas tran level6 find v(line6) at={t_level}
.meas tran level7 find v(line7) at={t_level}

* B before and after the drive, codes 0 and 255
.meas tran b_before_code0_v find v(xdut.xcol0.b) at={t_b_before}
.meas tran b_after_code0_v find v(xdut.xcol0.b) at={t_b_after}
.meas tran b_before_code255_v find v(xdut.xcol7.b) at={t_b_before}
.meas tran b_after_code255_v find v(xdut.xcol7.b) at={t_b_after}

* spill level, clamp level and TM1 saturation margin
bmargin margin 0 v=v(xdut.xcol7.t)-v(xdut.xcol7.s)
.meas tran s0_v find v(xdut.xcol0.s) at={t_s0}
.meas tran b0_v find v(xdut.xcol0.b) at={t_s0}
.meas tran t_minus_s_min_v min v(margin) from={t_ramp_from} to={t_ramp_to}

* held sample of code 0 over the rest of the ramp, T and B
.meas tran sample_b_from find v(xdut.xcol0.b) at={t_b_held_from}
.meas tran sample_t_from find v(xdut.xcol0.t) at={t_b_held_from}
.meas tran sample_b_to find v(xdut.xcol0.b) at={t_b_held_to}
.meas tran sample_t_to find v(xdut.xcol0.t) at={t_b_held_to}

* restore steps of T and the floating B, codes 0 and 255
.meas tran restore_t_from0 find v(xdut.xcol0.t) at={t_restore_from}
.meas tran restore_b_from0 find v(xdut.xcol0.b) at={t_restore_from}
.meas tran restore_t_to0 find v(xdut.xcol0.t) at={t_restore_to}
.meas tran restore_b_to0 find v(xdut.xcol0.b) at={t_restore_to}
.meas tran restore_t_from7 find v(xdut.xcol7.t) at={t_restore_from}
.meas tran restore_b_from7 find v(xdut.xcol7.b) at={t_restore_from}
.meas tran restore_t_to7 find v(xdut.xcol7.t) at={t_restore_to}
.meas tran restore_b_to7 find v(xdut.xcol7.b) at={t_restore_to}
