* 1.2 V to 3.3 V level shifter
.subckt ls in out out_b vddl vdd vss

* input complement at vddl
* one HV gate of 4 um x 0.45 um is a light load for the smallest kit inverter
Xinv in_b in vddl vss sg13g2_inv_1

* pull-downs
* wide at minimum length so a 1.08 V gate beats the load at ss, vdd 3.6 V and -20 C
XN1 a in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 b in_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled loads
* long and narrow so the pull-downs still win with vddl at 0.85 V; they lift a or b in about 2 ns
XP1 a b vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 b a vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers
* sized for the 0.15 pF phase load, edges within 2.5 ns at slow_cold
XP3 out a vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 out a vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 out_b b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 out_b b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ls
