Khomet controller cosimulation demo: two lines, eight fixed codes
* The Verilator model khomet_cosim.so (make cosim) runs in d_cosim. clk and rst_n come from analog
* sources through adc_bridge; the codes are XSPICE constants; every output leaves through
* dac_bridge at vddl onto a small capacitor. The .meas lines print kh edge times of columns 0, 3
* and 7 and their distance from the edge table (the _err values, about 280 ps: see delays).
* Run it with plain "ngspice -b cosim_demo.sp" in a folder that holds khomet_cosim.so.

.param vddl = 1.2
.param tclk = 64n
* Reset is released at 80 ns; the first rising clock crossing after it is at 96 ns and moves the
* counter to 292, so clock 0 of the first line starts 20 clocks later.
.param t0 = {96n + 20 * tclk}
.param tline = {312 * tclk}
* Delays set on purpose: adc_bridge 1 ps (clk and rst_n are taken at their vddl/2 crossing);
* d_cosim 200 ps (outputs change 200 ps after the clock crossing); dac_bridge has no delay, and
* its 150 ps ramp crosses vddl/2 75 ps after the output changes. That makes 276 ps, and adc_bridge
* sees a clock crossing at the simulator's next time point on the 20 ps clock ramp, up to 10 ps
* later: each output edge should come about 280 ps after the table's clock edge.
.param tdel = {1p + 200p + 75p}

* Clock: 50% crossings rising at 32 ns + k * 64 ns, falling at 64 ns + k * 64 ns.
vclk clk_a 0 pulse(0 {vddl} {tclk / 2 - 10p} 20p 20p {tclk / 2 - 20p} {tclk})
* Reset: low from time 0, released at 80 ns (inside the low half of the clock).
vrst rstn_a 0 pwl(0 0 79.95n 0 80.05n {vddl})

aclkin [clk_a rstn_a] [clk rst_n] adc_in
.model adc_in adc_bridge(in_low = {vddl / 2} in_high = {vddl / 2}
+ rise_delay = 1p fall_delay = 1p)

* Code constants: node hi is a digital 1, node lo a digital 0.
ahi hi pull_1
alo lo pull_0
.model pull_1 d_pullup(load = 1f)
.model pull_0 d_pulldown(load = 1f)

* d_cosim takes each node list most significant bit first:
* in  = {code7, code6, ..., code0, rst_n, clk}, each code bit 7 first;
* out = {line_start, kd, kp2, kg, kr, kc, kb, kp1, kh[7:0]}.
* Codes: column 0 .. 7 = 0 36 73 109 146 182 219 255; the rows below run from column 7 down.
adut [
+ hi hi hi hi hi hi hi hi
+ hi hi lo hi hi lo hi hi
+ hi lo hi hi lo hi hi lo
+ hi lo lo hi lo lo hi lo
+ lo hi hi lo hi hi lo hi
+ lo hi lo lo hi lo lo hi
+ lo lo hi lo lo hi lo lo
+ lo lo lo lo lo lo lo lo
+ rst_n clk ]
+ [ d_ls d_kd d_kp2 d_kg d_kr d_kc d_kb d_kp1
+ d_kh7 d_kh6 d_kh5 d_kh4 d_kh3 d_kh2 d_kh1 d_kh0 ] khomet
.model khomet d_cosim(simulation = "./khomet_cosim.so" delay = 200p)

aout [ d_ls d_kd d_kp2 d_kg d_kr d_kc d_kb d_kp1
+ d_kh7 d_kh6 d_kh5 d_kh4 d_kh3 d_kh2 d_kh1 d_kh0 ]
+ [ line_start kd kp2 kg kr kc kb kp1 kh7 kh6 kh5 kh4 kh3 kh2 kh1 kh0 ] dac_out
.model dac_out dac_bridge(out_low = 0 out_high = {vddl} t_rise = 150p t_fall = 150p)

* A small load on each bridge output.
cls line_start 0 5f
ckd kd 0 5f
ckp2 kp2 0 5f
ckg kg 0 5f
ckr kr 0 5f
ckc kc 0 5f
ckb kb 0 5f
ckp1 kp1 0 5f
ckh7 kh7 0 5f
ckh6 kh6 0 5f
ckh5 kh5 0 5f
ckh4 kh4 0 5f
ckh3 kh3 0 5f
ckh2 kh2 0 5f
ckh1 kh1 0 5f
ckh0 kh0 0 5f

.tran 1n {t0 + 2 * tline + 200n}

* kh[i] rises at clock code.5 and falls at 257.5, times the line; first and second line.
.meas tran line_start_1 when v(line_start) = {vddl / 2} rise = 1
.meas tran line_start_2 when v(line_start) = {vddl / 2} rise = 2
.meas tran kh0_rise_1 when v(kh0) = {vddl / 2} rise = 1
.meas tran kh3_rise_1 when v(kh3) = {vddl / 2} rise = 1
.meas tran kh7_rise_1 when v(kh7) = {vddl / 2} rise = 1
.meas tran kh0_fall_1 when v(kh0) = {vddl / 2} fall = 1
.meas tran kh7_fall_1 when v(kh7) = {vddl / 2} fall = 1
.meas tran kh0_rise_2 when v(kh0) = {vddl / 2} rise = 2
.meas tran kh3_rise_2 when v(kh3) = {vddl / 2} rise = 2
.meas tran kh7_rise_2 when v(kh7) = {vddl / 2} rise = 2
.meas tran kh7_fall_2 when v(kh7) = {vddl / 2} fall = 2
.meas tran kh0_rise_1_err param = 'kh0_rise_1 - (t0 + 0.5 * tclk)'
.meas tran kh3_rise_1_err param = 'kh3_rise_1 - (t0 + 109.5 * tclk)'
.meas tran kh7_rise_1_err param = 'kh7_rise_1 - (t0 + 255.5 * tclk)'
.meas tran kh0_fall_1_err param = 'kh0_fall_1 - (t0 + 257.5 * tclk)'
.meas tran kh7_fall_1_err param = 'kh7_fall_1 - (t0 + 257.5 * tclk)'
.meas tran kh0_rise_2_err param = 'kh0_rise_2 - (t0 + tline + 0.5 * tclk)'
.meas tran kh3_rise_2_err param = 'kh3_rise_2 - (t0 + tline + 109.5 * tclk)'
.meas tran kh7_rise_2_err param = 'kh7_rise_2 - (t0 + tline + 255.5 * tclk)'
.meas tran kh7_fall_2_err param = 'kh7_fall_2 - (t0 + tline + 257.5 * tclk)'

.end
