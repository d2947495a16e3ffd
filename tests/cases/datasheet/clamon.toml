# Datasheet generator case: project part
include = "limits.toml"

[[spec]]
name = "drift_reach"
figure = "drift.margin_pct"
min = 0.0
unit = "%"
about = "least reach margin"

[[spec]]
name = "fine_step_cold_high"
figure = "interp.step_max_ratio"
max = 1.2
corners = ["ss"]
reason = "the slow and cold crossing"
at = { fout_ghz = [2.5, 5.0], temp = -40 }
about = "largest fine step at -40 C"

[[spec]]
name = "static_error_mismatch"
figure = "pump_mismatch.static_error_ps"
max = 20.0
unit = "ps"
about = "largest static phase error over mismatch copies"
