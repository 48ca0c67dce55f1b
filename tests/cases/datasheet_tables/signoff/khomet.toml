# stand-in configuration for tests of scripts/datasheet_tables.py
include = "signoff/khomet.limits.toml"

[[spec]]
name = "tm1_headroom"
figure = "conv_linear.t_minus_s_min_v"
min = 0.12
unit = "V"
corners = ["fast_hot"]
at = {vdd = 3.0}
about = "least T less S of the code-255 column over the ramp"

[[spec]]
name = "linearity_mismatch"
figure = "conv_linear.inl_mv"
max = 12.5
unit = "mV"
samples = 3
corners = ["tt"]
