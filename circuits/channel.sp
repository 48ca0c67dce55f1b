* One Khomet column
.subckt channel ramp ramp_f vs vb drain line kh_in kh_f_in kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss

* hold phases
xls_kh kh_in kh kh_b vddl vdd vss ls
xls_kh_f kh_f_in kh_f kh_f_b vddl vdd vss ls

* drawn core
* T, S and B are ports only so that the benches can probe them
xcore ramp vs vb drain t s b x kp1 kh_b kh_f_b kr_b kc kb kp2_b kd vdd vss core

* fine branch, schematic beside the drawn core
xfine ramp_f t s_f kp1 kh_f_b vdd vss th_fine

* pipelining switch
xtg x line kg kg_b vdd vss tgate

* estimated wire loads
* Metal2 at 0.2 fF/um on an 80 um by 120 um column floorplan, shared nets run one column pitch
* and X runs past the array to the line switch; T, S and B are extracted with the core
* T reaches TM1F over 30 um beside the array, and S_F runs 20 um to CMF
ct_fine t vss 6f
csf s_f vss 4f
cx x vss 24f
ckh kh_b vss 16f
ckhf kh_f_b vss 16f
cramp ramp vss 16f
crampf ramp_f vss 16f
cvs vs vss 16f
cvb vb vss 16f
cdrain drain vss 16f
ckp1 kp1 vss 16f
ckr kr_b vss 16f
ckc kc vss 16f
ckb kb vss 16f
ckg kg vss 16f
ckgb kg_b vss 16f
ckp2 kp2_b vss 16f
ckd kd vss 16f
.ends channel
