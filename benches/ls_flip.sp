Level shifter flip test
vdd vdd 0 {vdd}
vddkh vddkh 0 {vdd}
vddl vddl 0 {vddl}

* mid-rail references for the measures
vmid mid 0 {vdd/2}
vmidl midl 0 {vddl/2}

* input from a 1.2 V gate output
vin src 0 pwl(0 0 50n 0 50.15n {vddl} 150n {vddl} 150.15n 0)
rin src in 100

* hold shifter, one column
xkh in out out_b vddl vddkh 0 ls
c1 out 0 30f
c2 out_b 0 30f

* shared phase shifter, eight columns
xph in phase phase_b vddl vdd 0 ls
c3 phase 0 150f
c4 phase_b 0 150f

* both latches start against the low input
.ic v(xkh.a)=0 v(xkh.b)={vdd} v(xph.a)=0 v(xph.b)={vdd}

.control
set num_threads=1
save v(in) v(out) v(out_b) v(phase) v(phase_b) i(vddkh) v(mid) v(midl)
tran 10p 250n
let half = v(mid)[0]
let halfl = v(midl)[0]

meas tran t_start when v(out)=$&half fall=1
meas tran t_start_phase when v(phase)=$&half fall=1
meas tran t_rise trig v(in) val=$&halfl rise=1 targ v(out) val=$&half rise=1
meas tran t_fall trig v(in) val=$&halfl fall=1 targ v(out) val=$&half td=100n fall=1
meas tran t_rise_phase trig v(in) val=$&halfl rise=1 targ v(phase) val=$&half rise=1
meas tran t_fall_phase trig v(in) val=$&halfl fall=1 targ v(phase) val=$&half td=100n fall=1
meas tran out_high_v find v(out) at=140n
meas tran out_low_v find v(out) at=240n
meas tran i_high avg i(vddkh) from=120n to=140n
meas tran i_low avg i(vddkh) from=220n to=240n

let start_ns = t_start * 1e9
let start_phase_ns = t_start_phase * 1e9
let rise_ns = t_rise * 1e9
let fall_ns = t_fall * 1e9
let rise_phase_ns = t_rise_phase * 1e9
let fall_phase_ns = t_fall_phase * 1e9
let idle_ua = max(-i_high, -i_low) * 1e6

* slower of the two flips from the wrong state
let flip_wrong_ns = start_ns
if start_phase_ns > start_ns
  let flip_wrong_ns = start_phase_ns
end

print start_ns start_phase_ns flip_wrong_ns rise_ns fall_ns out_high_v out_low_v idle_ua rise_phase_ns fall_phase_ns
.endc
.end
