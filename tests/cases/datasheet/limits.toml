# Datasheet generator case: specification part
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

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "range_high"
figure = "vco.fmax_ghz"
min = 5.0
unit = "GHz"
about = "highest frequency of the highest band"

[[spec]]
name = "jitter"
figure = "jitter.rms_ps"
max = 4.0
unit = "ps"
about = "integrated jitter"

[[spec]]
name = "jitter_stretch"
figure = "jitter.rms_ps"
max = 3.0
unit = "ps"
stretch = true
about = "stretch goal for the jitter"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20.0
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "supply power"

[[spec]]
name = "monitor_accuracy"
figure = "loop.monitor_error_lsb"
max = 2.0
unit = "LSB"
about = "largest monitor reading error"

[[spec]]
name = "fine_step_high"
figure = "interp.step_max_ratio"
max = 1.2
at = { fout_ghz = [2.5, 5.0] }
about = "largest fine step"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0.0
unit = "ns"
corners = ["tt"]
reason = "the flow runs once"
about = "worst setup slack"
