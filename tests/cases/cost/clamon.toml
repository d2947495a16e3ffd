# Cost case: project part
include = "limits.toml"

[[fault]]
patch = "tests/faults/band_search.patch"
fails = "spec:logic_bench"

[[spec]]
name = "fine_step_cold"
figure = "interp.step_max_ratio"
max = 1.2
corners = ["ss"]
reason = "the slow and cold crossing"
at = { fout_ghz = [2.5], temp = -40 }
about = "largest fine step at -40 C"
