# Wire-study case: configuration with one row of its own
include = "signoff/limits.toml"

[[spec]]
name = "fine_step_cold_high"
figure = "interp.step_max_ratio"
max = 1.2
corners = ["ss"]
at = { fout_ghz = [2.5], temp = -40 }
