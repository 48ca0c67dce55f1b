* Bench rig: supplies, references, staircase, clock, reset and controller

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* references, with their decoupling in the source impedance
vvs vs_src 0 {vdd-0.2}
rvs vs_src vs 200
cvs vs 0 100p
vvb vb_src 0 0.8
rvb vb_src vb 200
cvb vb 0 100p

* staircases, clock, reset and mode through their source impedance
* 500 Ohm with the stimulus's rspan and rpedestal
rstair stair_src ramp 300
rstair_f ramp_f_src ramp_f 500
rclk clk_src clk 50
cclk clk 0 5f
rrst rst_src rst 50
crst rst 0 5f
rmode mode_src mode 50
cmode mode 0 5f

* controller
aclock [clk rst mode] [dclk drst dmode] logic_in
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
* d_cosim takes its node lists most significant bit first
acontrol [dmode c63 c62 c61 c60 c59 c58 c57 c56 c55 c54 c53 c52 c51 c50 c49 c48 c47 c46 c45 c44 c43 c42 c41 c40 c39 c38 c37 c36 c35 c34 c33 c32 c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 drst dclk] [kh_f7 kh_f6 kh_f5 kh_f4 kh_f3 kh_f2 kh_f1 kh_f0 line_start kd kp2 kg kr kc kb kp1 kh7 kh6 kh5 kh4 kh3 kh2 kh1 kh0] null control
.model control d_cosim simulation="$ROOT/build/cosim/khomet_cosim.so" delay=300p

* logic outputs at vddl, with the edges of a kit buffer
* the cosimulation delay of 300 ps stands for clock to output of a kit flip-flop and its buffer
aphase [kh0 kh1 kh2 kh3 kh4 kh5 kh6 kh7 kh_f0 kh_f1 kh_f2 kh_f3 kh_f4 kh_f5 kh_f6 kh_f7 kp1 kb kc kr kg kp2 kd]
+ [kh_in0 kh_in1 kh_in2 kh_in3 kh_in4 kh_in5 kh_in6 kh_in7 kh_f_in0 kh_f_in1 kh_f_in2 kh_f_in3 kh_f_in4 kh_f_in5 kh_f_in6 kh_f_in7
+ kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=150p t_fall=150p input_load=1f)
