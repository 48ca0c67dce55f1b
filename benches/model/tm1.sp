* TM1 of th_inv: drain current against gate and source, at the drain's highest and lowest level
vvdd vdd 0 {vdd}
vreset_side vs_pin 0 {vdd-0.2}
vgate gate 0 0.8
vsource source 0 0
vdrain_high drain_high 0 {vdd-0.2}
vdrain_low drain_low 0 {vdd-1.9}

* switches of th_inv held open
vmeter_high source source_high 0
vmeter_low source source_low 0
xhigh gate drain_high source_high 0 vdd vdd vs_pin vdd 0 th_inv
xlow gate drain_low source_low 0 vdd vdd vs_pin vdd 0 th_inv

.control
dc vgate 0.2 2.2 5m vsource 0 1.2 0.05
wrdata tm1.dat v(source) i(vmeter_high) i(vmeter_low)
.endc
