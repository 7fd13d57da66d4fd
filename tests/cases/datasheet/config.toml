include = "limits.toml"

[[spec]]
name = "vref_sensitivity"
figure = "vref.sensitivity_c_per_mv"
max = 0.75
unit = "°C/mV"
about = "shift of the trimmed reading per mV of VREF"
