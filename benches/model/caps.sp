* Capacitances of the drawn core at S, T and the drain unit
vvdd vdd 0 {vdd}
vvs vs 0 {vdd-0.2}
vvb vb 0 0.8
vgate ramp 0 0.5

* one AC source at a time, the other nodes held
vs_node s 0 dc 0.4 ac 0
vt_node t 0 dc 2.5 ac 0
vb_node b 0 dc 0.5 ac 0
vd_node d 0 dc 0.5 ac 0
vx_node x 0 dc 1.1 ac 0

* switches open, TD on as during the ramp
xcore ramp vs vb d t s b x 0 vdd vdd vdd 0 0 vdd vdd vdd 0 core

* charge per volt at 1 MHz, one node at a time
.control
alter @vs_node[acmag]=1
ac lin 1 1meg 1meg
let c_s = -imag(i(vs_node))/(2*pi*1meg)
let c_s_to_d = imag(i(vd_node))/(2*pi*1meg)
echo "c_s_f = $&c_s" > caps.txt
echo "c_drain_f = $&c_s_to_d" >> caps.txt
alter @vs_node[acmag]=0
alter @vt_node[acmag]=1
ac lin 1 1meg 1meg
let c_t = -imag(i(vt_node))/(2*pi*1meg)
let c_co = imag(i(vb_node))/(2*pi*1meg)
echo "c_t_f = $&c_t" >> caps.txt
echo "c_co_f = $&c_co" >> caps.txt
alter @vt_node[acmag]=0
alter @vb_node[acmag]=1
ac lin 1 1meg 1meg
let c_b = -imag(i(vb_node))/(2*pi*1meg)
echo "c_b_f = $&c_b" >> caps.txt
.endc
