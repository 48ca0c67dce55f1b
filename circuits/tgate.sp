* Line transmission gate
.subckt tgate x line kg kg_b vdd vss

* NMOS side
* carries the low end of the line, under 500 Ohm at 0.9 V
XN x kg line vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS side
* 8 um keeps the worst on-resistance, near 2.3 V, under 1 kOhm at tt; open at fast_hot it leaks
* about 20 pA into a code-0 line, 36 uV in 18 us
XP x kg_b line vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends tgate
