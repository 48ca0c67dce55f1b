* Inverting NMOS charge-metering track-and-hold
.subckt th_inv ramp t s kp1 kh_b kr_b vs vdd vss

* metering device
* long channel trims the threshold spread to keep S0 above ground at slow_cold
XTM1 t ramp s vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* spill reset, S to ground
* 6 pF discharged well inside the two-clock kp1 pulse
XTP1 s kp1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold, S to vdd
* wide so S clears cutoff within a few ns of kh, against 6 pF
XTH s kh_b vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset of T to vs
* long for hold leakage; about 18 kOhm settles CO after a code-255 line well inside the kb pulse at slow_cold
XTR t kr_b vs vdd sg13_hv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends th_inv
