# Cost case: specification part
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "range_low"
figure = "vco.fmin_ghz"
max = 2.5
unit = "GHz"
about = "lowest frequency"

[[spec]]
name = "fine_step_high"
figure = "interp.step_max_ratio"
max = 1.2
corners = ["tt"]
reason = "one point is enough for the case"
at = { fout_ghz = [2.5] }
about = "largest fine step"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0.0
corners = ["tt"]
reason = "the logic bench runs once"
about = "failed cases"
