* S and T at the falling edge of every ramp clock, up to the hold of code 255

.save v(xcol.s) v(xcol.t)
.tran 10n {t_stop}
.include $ROOT/benches/stimuli/lag_readings.inc
