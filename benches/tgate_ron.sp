Transmission gate on-resistance, leakage and injection
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* on-resistance, 10 mV across the closed gate
vcm xon 0 0.9
vdiff lineon xon 10m
xon xon lineon hi 0 vdd 0 tgate

* hold: gate open, x held near vb as TM2 holds it, the line held by a source whose current is
* the leakage; a drift of a floating 10 pF line over 18 us is below the simulator's tolerance
vxoff xoff 0 0.9
vlineoff lineoff 0 0.9
xoff xoff lineoff 0 hi vdd 0 tgate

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

.ic v(caplow)=0.9 v(linelow)=0.9 v(xlow)=0.9 v(caphigh)=2.5 v(linehigh)=2.5 v(xhigh)=2.5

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

* leakage into the held line, code-0 level and worst over the line range
dc vlineoff 0.8 $&near_top 0.01
let leak = abs(i(vlineoff))
meas dc leak_low find leak at=0.9
meas dc leak_max max leak
let leak_low_pa = leak_low * 1e12
let leak_max_pa = leak_max * 1e12
print leak_low_pa leak_max_pa

save v(caplow) v(caphigh)
tran 10p 300n
meas tran low_before find v(caplow) at=99n
meas tran low_after find v(caplow) at=300n
meas tran high_before find v(caphigh) at=99n
meas tran high_after find v(caphigh) at=300n
let inject_low_mv = (low_after - low_before) * 1000
let inject_high_mv = (high_after - high_before) * 1000
print inject_low_mv inject_high_mv
.endc
.end
