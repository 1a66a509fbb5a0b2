# two oscillator rows alone, for a crossing where nothing is missed
[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = -40

[[bench]]
name = "osc"
command = "python3 bench/osc.py"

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
