Khomet threshold compensation, one column at code 128 of the linear staircase
.include $ROOT/circuits/khomet.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/stimuli/thresh.inc
acodes [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63] code_source
.model code_source d_source(input_file="$ROOT/benches/stimuli/thresh_codes.txt")

* one column and the shared phases
xphases kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in
+ kp1 kb kc kr_b kg kg_b kp2_b kd vddl vdd 0 khomet_phases
xcol ramp vs vb drain line kh_in0 kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd 0 channel
rline line load 2k
cline load 0 10p

* reset state, as in the eight-column benches
.nodeset v(xphases.xls_kp1.a)={vdd} v(xphases.xls_kp1.b)=0 v(xphases.xls_kb.a)={vdd} v(xphases.xls_kb.b)=0
.nodeset v(xphases.xls_kc.a)={vdd} v(xphases.xls_kc.b)=0 v(xphases.xls_kr.a)={vdd} v(xphases.xls_kr.b)=0
.nodeset v(xphases.xls_kg.a)={vdd} v(xphases.xls_kg.b)=0 v(xphases.xls_kp2.a)={vdd} v(xphases.xls_kp2.b)=0
.nodeset v(xphases.xls_kd.a)={vdd} v(xphases.xls_kd.b)=0 v(xcol.xls_kh.a)={vdd} v(xcol.xls_kh.b)=0
.ic v(xcol.t)={vdd-0.2} v(xcol.s)={vdd} v(xcol.b)=0 v(xcol.x)=0 v(line)=0 v(load)=0

.save v(line)
.tran 10n {t_stop}
.meas tran mid_code_v find v(line) at={t_level}
.end
