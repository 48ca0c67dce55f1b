* One column with the shared phase shifters, driving its data line
* It takes column 7's hold, so it converts that column's code.
xphases kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in
+ kp1 kb kc kr_b kg kg_b kp2_b kd vddl vdd 0 khomet_phases
xcol ramp ramp_f vs vb drain line kh_in7 kh_f_in7 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd 0 channel

* data line
rline line load 2k
cline load 0 10p

* reset state, as in the eight-column benches
.nodeset v(xphases.xls_kp1.a)={vdd} v(xphases.xls_kp1.b)=0 v(xphases.xls_kb.a)={vdd} v(xphases.xls_kb.b)=0
.nodeset v(xphases.xls_kc.a)={vdd} v(xphases.xls_kc.b)=0 v(xphases.xls_kr.a)={vdd} v(xphases.xls_kr.b)=0
.nodeset v(xphases.xls_kg.a)={vdd} v(xphases.xls_kg.b)=0 v(xphases.xls_kp2.a)={vdd} v(xphases.xls_kp2.b)=0
.nodeset v(xphases.xls_kd.a)={vdd} v(xphases.xls_kd.b)=0
.nodeset v(xcol.xls_kh.a)={vdd} v(xcol.xls_kh.b)=0 v(xcol.xls_kh_f.a)={vdd} v(xcol.xls_kh_f.b)=0
.ic v(xcol.t)={vdd-0.2} v(xcol.s)={vdd} v(xcol.s_f)={vdd} v(xcol.b)=0 v(xcol.x)=0 v(line)=0 v(load)=0
