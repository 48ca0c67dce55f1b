# stand-in limits file for tests of scripts/datasheet_tables.py, not the specification

[[spec]]
name = "gamma_conversion"
figure = "conv_gamma.gamma_err_mv"
max = 12.5
unit = "mV"
about = "line error after endpoint correction, every corner"

[[spec]]
name = "threshold_typical"
figure = "thresh.mid_code_v"
min = 0
unit = "V"
corners = ["tt"]
at = {vdd = 3.3, temp = 27}
stretch = true

[[spec]]
name = "threshold_mismatch"
figure = "thresh.mid_code_v"
samples = 20
statistic = "sigma"
max = 0.008
unit = "V"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
max = 3.0
unit = "mV"
about = "model | transistors, worst gamma error"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
