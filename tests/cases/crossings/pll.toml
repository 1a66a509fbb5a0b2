# the model, standby and loop rows that tests/test_crossings.py judges
[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = -40

[[bench]]
name = "model"
command = "python3 bench/loop.py model"

[[bench]]
name = "standby"
command = "python3 bench/standby.py"

[[bench]]
name = "loop"
command = "python3 bench/loop.py loop"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5
unit = "ps"

[[spec]]
name = "relock"
figure = "model.relock_ns"
max = 500
unit = "ns"
at = {temp = 125}

[[spec]]
name = "standby_power"
figure = "standby.power_uw"
max = 50
unit = "uW"

[[spec]]
name = "range_high"
figure = "osc.f_high_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "lock"
figure = "loop.locked"
min = 1

[[spec]]
name = "static_phase_error"
figure = "loop.static_phase_error_ps"
max = 25
unit = "ps"
