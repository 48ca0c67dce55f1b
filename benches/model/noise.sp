* Sampled noise of one column, as stationary noise at each sampling node
.option sparse
vvdd vdd 0 {vdd}
vvs vs 0 {vdd-0.2}
vvb vb 0 0.8
vgate ramp 0 1.2 ac 1
vdrain d 0 0
vkp1 kp1 0 0
vkb kb 0 0
vkd kd 0 {vdd}
vkp2 kp2_b 0 {vdd}

* TM1 metering into C_S at the current of a steep step, T held by a source
.param b_line=0.9
* i_meter, i_clamp and i_line (TM2's current at the chain bench's window end) come from benches/model.py
vt_held t_held 0 {vdd-1.0}
imeter s_meter 0 {i_meter}
xmeter ramp t_held s_meter kp1 vdd vdd vs vdd 0 th_inv
xmeter_cap t_held b_meter s_meter d 0 cap_array
vb_meter b_meter 0 0.3

* CO's voltage on TR before TR opens, B on the clamp
xreset ramp_off t_reset s_reset kp1 vdd 0 vs vdd 0 th_inv
xreset_cap t_reset b_reset s_reset d 0 cap_array
xreset_ref b_reset vb vdd vdd kb vdd 0 ref_gen
vramp_off ramp_off 0 0 ac 1
vs_reset s_reset 0 0
iclamp b_reset 0 {i_clamp}

* TM2 metering the line near the end of the window, B held
vb_line b_line 0 {b_line} ac 1
iline 0 x_line {i_line}
xline b_line x_line kp2_b kd vdd 0 out_pmos
xline_gate x_line line vdd 0 vdd 0 tgate
rline line load 2k
cline load 0 10p

.control
noise v(s_meter) vgate dec 10 10k 100g
setplot noise2
let meter = onoise_total
noise v(t_reset,b_reset) vramp_off dec 10 10k 100g
setplot noise4
let reset = onoise_total
noise v(load) vb_line dec 10 10k 100g
setplot noise6
let output = onoise_total
echo "noise_s_v = $&noise2.meter" > noise.txt
echo "noise_co_v = $&noise4.reset" >> noise.txt
echo "noise_line_v = $&noise6.output" >> noise.txt
.endc
