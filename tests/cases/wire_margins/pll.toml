# two corners, one bench and rows with lower and upper limits, for tests/test_wire_margins.py
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = -40

[[bench]]
name = "model"
command = "python3 bench/loop.py model"

[[bench]]
name = "logic"
command = "python3 bench/logic.py"
no_corners = "event-driven"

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
name = "cold_lock"
figure = "model.cold_lock_us"
max = 5
unit = "us"

[[spec]]
name = "power"
figure = "model.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "jitter_wire2x"
figure = "model.jitter_ps"
max = 5
unit = "ps"
at = {wire_scale = 2.0}

[[spec]]
name = "range_high"
figure = "osc.f_high_ghz"
min = 6.0
unit = "GHz"
