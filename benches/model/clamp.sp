* Clamp of B through TBR, TBH and TMR: current against the level of B
vvdd vdd 0 {vdd}
vvb vb 0 0.8
vb_node b 0 0.3
xref b vb vdd vdd 0 vdd 0 ref_gen

.control
dc vb_node 0 0.8 2m
wrdata clamp.dat i(vb_node)
.endc
