Khomet threshold compensation, one column at code 128 of the linear staircase
.include $ROOT/circuits/khomet.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/stimuli/thresh.inc
acodes [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63] code_source
.model code_source d_source(input_file="$ROOT/benches/stimuli/thresh_codes.txt")

* every column's code is 128, so the column that takes column 7's hold converts it
.include $ROOT/benches/one_column.inc

.save v(line)
.tran 10n {t_stop}
.meas tran mid_code_v find v(line) at={t_level}
.end
