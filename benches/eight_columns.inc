* Eight columns, each driving its data line
xdut ramp ramp_f vs vb drain line0 line1 line2 line3 line4 line5 line6 line7
+ kh_in0 kh_in1 kh_in2 kh_in3 kh_in4 kh_in5 kh_in6 kh_in7
+ kh_f_in0 kh_f_in1 kh_f_in2 kh_f_in3 kh_f_in4 kh_f_in5 kh_f_in6 kh_f_in7
+ kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in vddl vdd 0 khomet

* data lines
rline0 line0 load0 2k
cline0 load0 0 10p
rline1 line1 load1 2k
cline1 load1 0 10p
rline2 line2 load2 2k
cline2 load2 0 10p
rline3 line3 load3 2k
cline3 load3 0 10p
rline4 line4 load4 2k
cline4 load4 0 10p
rline5 line5 load5 2k
cline5 load5 0 10p
rline6 line6 load6 2k
cline6 load6 0 10p
rline7 line7 load7 2k
cline7 load7 0 10p

* reset state
* d_cosim reports zero on every output at time zero, so the operating point sees kr and kd low
* too, with TR and TD open and T, B, X and the lines floating. T is held at vs, S and S_F at vdd as in
* clock 291, the rest discharged. The controller's kr and kd arrive 0.3 ns into the transient and
* flip their two shifters.
.nodeset v(xdut.xphases.xls_kp1.a)={vdd} v(xdut.xphases.xls_kp1.b)=0 v(xdut.xphases.xls_kb.a)={vdd} v(xdut.xphases.xls_kb.b)=0
.nodeset v(xdut.xphases.xls_kc.a)={vdd} v(xdut.xphases.xls_kc.b)=0 v(xdut.xphases.xls_kr.a)={vdd} v(xdut.xphases.xls_kr.b)=0
.nodeset v(xdut.xphases.xls_kg.a)={vdd} v(xdut.xphases.xls_kg.b)=0 v(xdut.xphases.xls_kp2.a)={vdd} v(xdut.xphases.xls_kp2.b)=0
.nodeset v(xdut.xphases.xls_kd.a)={vdd} v(xdut.xphases.xls_kd.b)=0
.nodeset v(xdut.xcol0.xls_kh.a)={vdd} v(xdut.xcol0.xls_kh.b)=0 v(xdut.xcol1.xls_kh.a)={vdd} v(xdut.xcol1.xls_kh.b)=0
.nodeset v(xdut.xcol2.xls_kh.a)={vdd} v(xdut.xcol2.xls_kh.b)=0 v(xdut.xcol3.xls_kh.a)={vdd} v(xdut.xcol3.xls_kh.b)=0
.nodeset v(xdut.xcol4.xls_kh.a)={vdd} v(xdut.xcol4.xls_kh.b)=0 v(xdut.xcol5.xls_kh.a)={vdd} v(xdut.xcol5.xls_kh.b)=0
.nodeset v(xdut.xcol6.xls_kh.a)={vdd} v(xdut.xcol6.xls_kh.b)=0 v(xdut.xcol7.xls_kh.a)={vdd} v(xdut.xcol7.xls_kh.b)=0
.nodeset v(xdut.xcol0.xls_kh_f.a)={vdd} v(xdut.xcol0.xls_kh_f.b)=0 v(xdut.xcol1.xls_kh_f.a)={vdd} v(xdut.xcol1.xls_kh_f.b)=0
.nodeset v(xdut.xcol2.xls_kh_f.a)={vdd} v(xdut.xcol2.xls_kh_f.b)=0 v(xdut.xcol3.xls_kh_f.a)={vdd} v(xdut.xcol3.xls_kh_f.b)=0
.nodeset v(xdut.xcol4.xls_kh_f.a)={vdd} v(xdut.xcol4.xls_kh_f.b)=0 v(xdut.xcol5.xls_kh_f.a)={vdd} v(xdut.xcol5.xls_kh_f.b)=0
.nodeset v(xdut.xcol6.xls_kh_f.a)={vdd} v(xdut.xcol6.xls_kh_f.b)=0 v(xdut.xcol7.xls_kh_f.a)={vdd} v(xdut.xcol7.xls_kh_f.b)=0
.ic v(xdut.xcol0.t)={vdd-0.2} v(xdut.xcol0.s)={vdd} v(xdut.xcol0.s_f)={vdd} v(xdut.xcol0.b)=0 v(xdut.xcol0.x)=0 v(line0)=0 v(load0)=0
.ic v(xdut.xcol1.t)={vdd-0.2} v(xdut.xcol1.s)={vdd} v(xdut.xcol1.s_f)={vdd} v(xdut.xcol1.b)=0 v(xdut.xcol1.x)=0 v(line1)=0 v(load1)=0
.ic v(xdut.xcol2.t)={vdd-0.2} v(xdut.xcol2.s)={vdd} v(xdut.xcol2.s_f)={vdd} v(xdut.xcol2.b)=0 v(xdut.xcol2.x)=0 v(line2)=0 v(load2)=0
.ic v(xdut.xcol3.t)={vdd-0.2} v(xdut.xcol3.s)={vdd} v(xdut.xcol3.s_f)={vdd} v(xdut.xcol3.b)=0 v(xdut.xcol3.x)=0 v(line3)=0 v(load3)=0
.ic v(xdut.xcol4.t)={vdd-0.2} v(xdut.xcol4.s)={vdd} v(xdut.xcol4.s_f)={vdd} v(xdut.xcol4.b)=0 v(xdut.xcol4.x)=0 v(line4)=0 v(load4)=0
.ic v(xdut.xcol5.t)={vdd-0.2} v(xdut.xcol5.s)={vdd} v(xdut.xcol5.s_f)={vdd} v(xdut.xcol5.b)=0 v(xdut.xcol5.x)=0 v(line5)=0 v(load5)=0
.ic v(xdut.xcol6.t)={vdd-0.2} v(xdut.xcol6.s)={vdd} v(xdut.xcol6.s_f)={vdd} v(xdut.xcol6.b)=0 v(xdut.xcol6.x)=0 v(line6)=0 v(load6)=0
.ic v(xdut.xcol7.t)={vdd-0.2} v(xdut.xcol7.s)={vdd} v(xdut.xcol7.s_f)={vdd} v(xdut.xcol7.b)=0 v(xdut.xcol7.x)=0 v(line7)=0 v(load7)=0
