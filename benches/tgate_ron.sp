Transmission gate on-resistance, leakage and injection
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* on-resistance, 10 mV across the closed gate
vcm xon 0 0.9
vdiff lineon xon 10m
xon xon lineon hi 0 vdd 0 tgate

* hold: gate open, floating 10 pF lines at 2.6 V and at the code-0 level against x at 0.9 V,
* leakage taken from their drift over 18 us
vxoff xoff 0 0.9
xoff xoff lineoff 0 hi vdd 0 tgate
cloff lineoff 0 10p
xlowoff xoff linelowoff 0 hi vdd 0 tgate
cllowoff linelowoff 0 10p

* gate edges, 1 ns, both at once
vkg kg 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vkgb kgb 0 pwl(0 0 100n 0 101n {vdd})

* injection with the line settled at 0.9 V and at 2.5 V
* x hangs on 100 kOhm, so most of the channel charge goes to the line
vxlow xsrclow 0 0.9
rxlow xsrclow xlow 100k
xlow xlow linelow kg kgb vdd 0 tgate
rlinelow linelow caplow 2k
clinelow caplow 0 10p

vxhigh xsrchigh 0 2.5
rxhigh xsrchigh xhigh 100k
xhigh xhigh linehigh kg kgb vdd 0 tgate
rlinehigh linehigh caphigh 2k
clinehigh caphigh 0 10p

.ic v(lineoff)=2.6 v(linelowoff)=0.9 v(caplow)=0.9 v(linelow)=0.9 v(xlow)=0.9 v(caphigh)=2.5 v(linehigh)=2.5 v(xhigh)=2.5

.control
set num_threads=1

op
let top = v(hi)

dc vcm 0.8 $&top 0.01
let ron = 0.01 / abs(i(vdiff))
let near_top = v(hi)[0] - 0.1
meas dc ron_low_ohm find ron at=0.9
meas dc ron_mid_ohm find ron at=2.0
meas dc ron_high_ohm find ron at=$&near_top
meas dc ron_max_ohm max ron

save v(caplow) v(caphigh)
tran 10p 300n
meas tran low_before find v(caplow) at=99n
meas tran low_after find v(caplow) at=300n
meas tran high_before find v(caphigh) at=99n
meas tran high_after find v(caphigh) at=300n
let inject_low_mv = (low_after - low_before) * 1000
let inject_high_mv = (high_after - high_before) * 1000
print inject_low_mv inject_high_mv

save v(caplow) v(caphigh) v(lineoff) v(linelowoff)
tran 100n 18.1u
meas tran off_from find v(lineoff) at=0.1u
meas tran off_to find v(lineoff) at=18.1u
meas tran low_from find v(linelowoff) at=0.1u
meas tran low_to find v(linelowoff) at=18.1u
let leak_pa = abs(off_to - off_from) * 10e-12 / 18e-6 * 1e12
let leak_low_pa = abs(low_to - low_from) * 10e-12 / 18e-6 * 1e12
print leak_pa leak_low_pa
.endc
.end
