# Wire-study case: limits

[[spec]]
name = "range_high"
figure = "vco.fmax_ghz"
min = 5.0
unit = "GHz"
corners = ["ss"]

[[spec]]
name = "fine_step_low"
figure = "interp.step_min_ratio"
min = 0.8
corners = ["ss"]
at = { fout_ghz = [2.5] }

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 4.0
unit = "us"

[[corner]]
name = "tt"
temp = 25

[[corner]]
name = "ss"
temp = 125

[[corner]]
name = "ff"
temp = -40
