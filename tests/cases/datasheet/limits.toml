kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -20

[[spec]]
name = "trim_error"
figure = "trim.error_c"
min = -1.5
max = 1.5
unit = "°C"
about = "error after two-point trim"

[[spec]]
name = "trim_error_stretch"
figure = "trim.error_c"
min = -1.0
max = 1.0
unit = "°C"
stretch = true
about = "stretch: error after two-point trim within 1.0 °C"

[[spec]]
name = "model_error"
figure = "model.error_c"
max = 0.3
unit = "°C"
about = "model against the whole circuit"
