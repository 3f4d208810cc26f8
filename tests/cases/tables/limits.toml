# Rows and corners for the results table tests

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "range_high"
figure = "vco.f_high_ghz"
min = 5.0
unit = "GHz"
about = "highest output frequency (transistors, oscillator bench)"

[[spec]]
name = "pump_window"
figure = "pump.mismatch_pct"
max = 10
unit = "%"
about = "up/down mismatch (transistors)"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 7.5
max = 12.5
unit = "MHz"
about = "unity-gain frequency after trim (model fitted at the corner)"

[[spec]]
name = "jitter_stretch"
figure = "model.rj_ps"
max = 3.5
unit = "ps"
stretch = true
about = "stretch: random jitter (model estimate)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 13
unit = "mW"
corners = ["tt"]
reason = "the specification binds power at the typical corner"
about = "supply power in lock (transistors)"

[[spec]]
name = "model_agreement"
figure = "loop.model_error_pct"
max = 20
unit = "%"
about = "difference between the model's and the transistors' step response"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
reason = "the logic's bench runs RTL against the model"
about = "failed cases of the bench that closes the logic's loops around the model"
