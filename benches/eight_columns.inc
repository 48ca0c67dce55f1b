* Eight columns, each driving its data line
xdut ramp vs vb drain line0 line1 line2 line3 line4 line5 line6 line7
+ kh_in0 kh_in1 kh_in2 kh_in3 kh_in4 kh_in5 kh_in6 kh_in7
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
