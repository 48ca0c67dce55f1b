* Khomet, eight columns and their shared phases

.subckt khomet_phases kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in
+ kp1 kb kc kr_b kg kg_b kp2_b kd vddl vdd vss
xls_kp1 kp1_in kp1 kp1_b vddl vdd vss ls
xls_kb kb_in kb kb_b vddl vdd vss ls
xls_kc kc_in kc kc_b vddl vdd vss ls
xls_kr kr_in kr kr_b vddl vdd vss ls
xls_kg kg_in kg kg_b vddl vdd vss ls
xls_kp2 kp2_in kp2 kp2_b vddl vdd vss ls
xls_kd kd_in kd kd_b vddl vdd vss ls
.ends khomet_phases

.subckt khomet ramp ramp_f vs vb drain line0 line1 line2 line3 line4 line5 line6 line7
+ kh_in0 kh_in1 kh_in2 kh_in3 kh_in4 kh_in5 kh_in6 kh_in7
+ kh_f_in0 kh_f_in1 kh_f_in2 kh_f_in3 kh_f_in4 kh_f_in5 kh_f_in6 kh_f_in7
+ kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in vddl vdd vss

xphases kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in
+ kp1 kb kc kr_b kg kg_b kp2_b kd vddl vdd vss khomet_phases

xcol0 ramp ramp_f vs vb drain line0 kh_in0 kh_f_in0 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
xcol1 ramp ramp_f vs vb drain line1 kh_in1 kh_f_in1 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
xcol2 ramp ramp_f vs vb drain line2 kh_in2 kh_f_in2 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
xcol3 ramp ramp_f vs vb drain line3 kh_in3 kh_f_in3 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
xcol4 ramp ramp_f vs vb drain line4 kh_in4 kh_f_in4 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
xcol5 ramp ramp_f vs vb drain line5 kh_in5 kh_f_in5 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
xcol6 ramp ramp_f vs vb drain line6 kh_in6 kh_f_in6 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
xcol7 ramp ramp_f vs vb drain line7 kh_in7 kh_f_in7 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss channel
.ends khomet
