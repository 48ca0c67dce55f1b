* Noninverting PMOS charge-metering output stage
.subckt out_pmos b x kp2_b kd vdd vss

* line precharge to vdd
* 10 pF through 2 kOhm settles in the three-clock kp2 pulse
XTP2 x kp2_b vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* metering PMOS, well at its source
* 8 um2 of gate for threshold matching to TMR; its Cgs stays near 1% of CO
* Short and wide, so the line ends the window near cutoff whatever level it starts from. A longer
* device of the same area ends in strong inversion, and the top codes, which start closest to
* their level, then end lower than the rest.
XTM2 d b x x sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* metering sink
* 2 um keeps its drop small while TM2 is still strongly on
XTD d kd vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends out_pmos
