* Fine branch of the table mode: NMOS charge metering from T into one array unit
.subckt th_fine ramp_f t s_f kp1 kh_f_b vdd vss

* fine metering device
* a copy of TM1, so that its lag per e-fold of slope and its body effect follow the coarse branch
XTM1F t ramp_f s_f vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fine metering capacitor CMF
* one 0.5 pF unit, matched to the twelve of CM
XCMF s_f vss cap_cmim w=18.2u l=18.2u

* spill reset, S_F to ground
XTP1F s_f kp1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fine hold, S_F to vdd
* a quarter of TH for a twelfth of its load
XTHF s_f kh_f_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends th_fine
