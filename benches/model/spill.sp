* Spill of TM1 on the pedestal in the drawn core, gamma and linear staircases, up to the first steps
vvdd vdd 0 {vdd}
vvs vs_src 0 {vdd-0.2}
rvs vs_src vs 200
cvs vs 0 100p
vvb vb_src 0 0.8
rvb vb_src vb 200
cvb vb 0 100p

* staircases and drains through the rig's source impedance
rgamma gamma_src ramp_gamma 500
rlinear linear_src ramp_linear 500
rdrain_gamma drain_gamma_src drain_gamma 100
rdrain_linear drain_linear_src drain_linear 100
rkp1 kp1_src kp1 100
rkr kr_src kr_b 100
rkb kb_src kb 100
rkc kc_src kc 100

* B to ground, then on the clamp, with X pinned
xgamma ramp_gamma vs vb drain_gamma t_gamma s_gamma b_gamma x_gamma kp1 vdd vdd kr_b kc kb vdd vdd vdd 0 core
xlinear ramp_linear vs vb drain_linear t_linear s_linear b_linear x_linear kp1 vdd vdd kr_b kc kb vdd vdd vdd 0 core
.ic v(s_gamma)={vdd} v(s_linear)={vdd}

.include spill_stimulus.inc

.tran 0.5n {t_stop}
.meas tran s_gamma_spill_v find v(s_gamma) at={t_spill}
.meas tran s_gamma_spill_end_v find v(s_gamma) at={t_spill_end}
.meas tran s_gamma_start_v find v(s_gamma) at={t_start}
.meas tran s_linear_spill_v find v(s_linear) at={t_spill}
.meas tran s_linear_spill_end_v find v(s_linear) at={t_spill_end}
.meas tran s_linear_start_v find v(s_linear) at={t_start}
.meas tran b_gamma_start_v find v(b_gamma) at={t_start}
.meas tran b_linear_start_v find v(b_linear) at={t_start}
