# rows of every block bench, for tests/test_crossings.py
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

[[bench]]
name = "osc"
command = "python3 bench/osc.py"

[[bench]]
name = "pump"
command = "python3 bench/pump.py"

[[bench]]
name = "buffer"
command = "python3 bench/buffer.py"

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 3.0
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "band_overlap"
figure = "osc.overlap_pct"
min = 20
unit = "%"
at = {temp = [-40, 125]}

[[spec]]
name = "range_high_wire2x"
figure = "osc.f_high_ghz"
min = 6.0
unit = "GHz"
at = {temp = [-40, 125], wire_scale = 2.0}

[[spec]]
name = "reference_spur"
figure = "pump.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "duty_low"
figure = "buffer.duty_min_pct"
min = 47
unit = "%"
at = {temp = [-40, 125]}

[[spec]]
name = "duty_high"
figure = "buffer.duty_max_pct"
max = 53
unit = "%"
at = {temp = [-40, 125]}

[[spec]]
name = "phase_margin_passive_low_ss"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"
corners = ["ss"]
reason = "slow devices with low passives give the smallest crossover over the filter's zero"
at = {res_scale = 0.8, cap_scale = 0.8, temp = [-40, 125]}
