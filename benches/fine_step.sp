Khomet fine step: the capacitance that TM1 and TM1F each meter into, at mid-range
vvdd vdd 0 {vdd}
vvs vs 0 {vdd-0.2}
vvb vb 0 0.8
vgate ramp 0 0.5
vgate_f ramp_f 0 0.5

* S and S_F near the middle of their counted swing, one AC source at a time
vs_node s 0 dc 0.5 ac 0
vsf_node s_f 0 dc 0.5 ac 0
vt_node t 0 dc 2.0
vb_node b 0 dc 0.5
vd_node d 0 dc 0
vx_node x 0 dc 1.1

* switches open, TD on, the drain pin grounded as in the table mode
xcore ramp vs vb d t s b x 0 vdd vdd vdd 0 0 vdd vdd vdd 0 core
xfine ramp_f t s_f 0 vdd vdd 0 th_fine

* S_F's wire to CMF, as in the channel
csf s_f 0 4f

.control
alter @vs_node[acmag]=1
ac lin 1 1meg 1meg
let c_s = -imag(i(vs_node))/(2*pi*1meg)*1e12
set c_s_value = $&c_s
alter @vs_node[acmag]=0
alter @vsf_node[acmag]=1
ac lin 1 1meg 1meg
let c_sf = -imag(i(vsf_node))/(2*pi*1meg)*1e12
let ratio = $c_s_value/(32*c_sf)
echo "c_s_pf = $c_s_value"
echo "c_sf_pf = $&c_sf"
echo "fine_step_ratio = $&ratio"
.endc
.end
