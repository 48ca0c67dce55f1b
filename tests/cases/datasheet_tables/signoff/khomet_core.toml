# stand-in core configuration for tests of scripts/datasheet_tables.py

[[spec]]
name = "linearity"
figure = "conv_linear.inl_mv"
max = 12.5
unit = "mV"
about = "endpoint-fit INL, extracted core, every corner"
