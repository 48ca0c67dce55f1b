* Drawn core of one column: both metering stages and their capacitor array
.subckt core ramp vs vb dr t s b x kp1 kh_b kh_f_b kr_b kc kb kp2_b kd vdd vss
xth ramp t s kp1 kh_b kr_b vs vdd vss th_inv
xcap t b s dr vss cap_array
xref b vb kc kh_f_b kb vdd vss ref_gen
xout b x kp2_b kd vdd vss out_pmos
.ends core
