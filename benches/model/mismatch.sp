* Mismatch of the line at mid-code: the chain bench with every column at one level, devices drawn apart
vvdd vdd 0 {vdd}
vvs vs_src 0 {vdd-0.2}
rvs vs_src vs 200
cvs vs 0 100p
vvb vb_src 0 0.8
rvb vb_src vb 200
cvb vb 0 100p
vdrain drain 0 0

* phases through their drivers' impedance
rkp1 kp1_src kp1 100
rkb kb_src kb 100
rkc kc_src kc 100
rkr kr_src kr_b 100
rkh kh_src kh_b 100
rkg kg_src kg 100
rkgb kg_b_src kg_b 100
rkp2 kp2_src kp2_b 100
rkd kd_src kd 100

.include mismatch_stimulus.inc

.tran 0.5n {t_stop}
