# CLAMON

CLAMON is an integer-N clock generator IP for the fabric clock of a network-on-chip switch die. It makes 2.5 to 5.0 GHz in 250 MHz steps (N = 10 to 20) from a 250 MHz reference, with a ring-oscillator charge-pump PLL on the ASAP7 predictive FinFET models at 0.7 V. A built-in monitor, a counter-plus-two-level-interpolation TDC on the ring's eight phases, reports the output frequency and the reference-to-oscillator phase, and the same monitor measures the ring's gain so that the loop bandwidth can be set by ratios.

```
ref_in ─► refbuf ─┬─► PFD ─► CP (4-bit trim) ─► filter (R + C1, C2) ─► presets / control mux ─► ring (4 stages, 16 bands) ─┬─► outbuf ─► clk_out (20 fF spine)
                  │    ▲                                                                                                    ├─► divider (TSPC 2/3 chain) ─► div_clk
                  │    └──────────────────────────────────── fb = div_clk ◄─────────────────────────────────────────────────┤
                  ├─► monitor reference path (zero mux, replica delay, fan-out) ─► 16 arbiters ◄── passive interpolators ◄──┘ ph[7:0]
                  └─► ref_clk ─► logic (sequencer, band search, gain trim, lock detect, self-test, registers)
                     bias (constant-gm) ─► CP, presets
```

## Results

The loop locks on transistors at all three corners, and the calibration logic locks every N from 10 to 20 around the sampled model at each corner. Every figure below comes from the CI run of the whole `signoff run` (clean clone of 071b821) on the schematic netlists (transistors, ideal R and C), and each row names its bench. The settling run has a behavioural ring and divider fitted at its corner, the transistor run has every block on transistors, monitor included, at N = 20, and the model bench runs the RTL sequencer in Icarus around a sampled plant of the blocks measured at its corner. Corners are tt (0.700 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, −40 °C, passives −20%).

| Row | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.561 | 1.210 | 2.118 | vco, transistor ring |
| range_high | ≥ 5.0 GHz | 6.418 | 5.274 | 7.756 | vco, transistor ring |
| band_overlap | ≥ 5% | 23.9 | 11.4 | 34.2 | vco, transistor ring |
| fine_step_low (2.5 / 5.0 GHz) | ≥ 0.8 | 0.891 / 0.945 | 0.879 / 0.928 | 0.858 / 0.895 | interp, transistor monitor |
| fine_step_high (2.5 / 5.0 GHz) | ≤ 1.2 | 1.059 / 1.073 | 1.186 / 1.125 | 1.092 / 1.056 | interp, transistor monitor |
| dnl (2.5 / 5.0 GHz) | ≤ 0.75 LSB at ss |  | 0.677 / 0.682 |  | interp_mismatch, transistor monitor, 20 mismatch seeds |
| dnl_stretch (stretch, gates nothing) | ≤ 0.5 LSB at ss |  | missed |  | interp_mismatch |
| lock_time | ≤ 4 µs | 2.66 | 2.94 | 2.66 | model, RTL around the sampled plant |
| bandwidth_low | ≥ 6 MHz | 8.93 | 7.31 | 8.76 | model, every N after trim |
| bandwidth_high | ≤ 12 MHz | 9.58 | 9.41 | 9.54 | model, every N after trim |
| phase_margin | ≥ 55° | 62.6 | 62.1 | 59.7 | model, every N after trim, sampling delay included |
| jitter | ≤ 4 ps | 3.38 | 3.32 | 2.90 | jitter, estimate from simulated ISF and device noise through the model |
| jitter_stretch (stretch, gates nothing) | ≤ 3 ps | missed | missed | met | jitter, estimate |
| lock_start, lock_typical_start | ≥ 100 ps | 194.1 | 192.3 | 194.2 | settle, settling run |
| lock_held, lock_typical_held | ≤ 25 ps | 3.62 | 7.64 | 1.95 | settle, settling run |
| static_phase_error | ≤ 20 ps | 3.08 | 7.11 | 1.48 | settle, settling run |
| reference_spur | ≤ −35 dBc | −64.8 | −71.6 | −61.2 | settle, settling run |
| model_agreement_settling | ≤ 20% | 5.6 | 9.0 | 1.6 | settle, settling run against the model |
| lock_count, lock_typical_count | 0 | 0 | 0 | 0 | loop, transistor run |
| lock_correction, lock_typical_correction | ≥ 5 ps | 115.4 | 121.7 | 111.5 | loop, transistor run |
| model_agreement | ≤ 20% | 8.9 | 10.8 | 7.2 | loop, transistor run against the model |
| loop_start | ≤ 300 ppm | 0.9 | 6.9 | 170.3 | loop, transistor run |
| monitor_accuracy | ≤ 2 LSB | 0.52 | 0.56 | 0.72 | loop, transistor run |
| power | ≤ 20 mW | 1.10 |  |  | loop, transistor run |
| logic_bench | 0 failures | 0 |  |  | logic, cocotb on Icarus around the plant |
| logic_reset | 0 unknown | 0 |  |  | logic, Icarus reset test |
| flow_routing, flow_setup, flow_hold |  | not built |  |  | stock flow of the logic |

The project's own rows hold the drift of a chosen band, the fine step where the monitor's load setting changes and at the slow and cold crossing, and the pump, bias and presets under mismatch. A clamp is a mismatch copy whose gain trim needs a code outside 1 to 15, which the logic flags as a calibration failure.

| Row | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| drift_reach | ≥ 0% | 8.80 | 5.23 | 3.76 | drift, transistor ring at both extremes |
| fine_step_load_low / high at 4.0 GHz | ≥ 0.8 / ≤ 1.2 | 0.868 / 1.175 | 0.839 / 1.202 | 0.883 / 1.061 | interp, where the load setting changes |
| fine_step_cold_low / high (2.5 / 5.0 GHz) | ≥ 0.8 / ≤ 1.2 |  | 0.843 / 1.116 at 2.5 GHz, 0.888 / 1.127 at 5.0 GHz |  | interp at ss and −40 °C |
| static_error_mismatch | ≤ 20 ps | 36.8 | 28.9 | 37.8 | pump_mismatch, 20 mismatch copies |
| bandwidth_low_mismatch | ≥ 6 MHz | 4.14 | 4.24 | clamp | model, 20 mismatch copies of pump, bias and presets |
| bandwidth_high_mismatch | ≤ 12 MHz | 12.88 | 12.20 | clamp | model, 20 mismatch copies |
| phase_margin_mismatch | ≥ 55° | 58.6 | 58.2 | clamp | model, 20 mismatch copies |

The rows that are not built or not met, the parts still missing and the first-cut budgets that miss the plan are listed in `signoff/pending`. Under mismatch (15 mV sigma on every device, fixed seeds), the redesigned monitor meets the DNL row (doc/monitor.md), while the pump's static error and the loop's bandwidth under pump, bias and presets mismatch miss the project's rows after three recorded attempts (doc/pump-mismatch.md). The jitter is an estimate from the ring's simulated impulse sensitivity and device noise through the sampled model (doc/jitter.md), because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's gain is about twice the plan's, so the gain trim sets code 3 to 5, and doc/model.md gives band, code, lock voltage, crossover and margin for every N at each corner. The settling run now ends once the model says the loop has settled (120 to 183 reference cycles), so its spur is read closer to the end of the transient than before and sits near −65 dBc. Outside CI, `make crossings` runs each block's shortest bench at the crossings of process, temperature, supply and passives (doc/crossings.md). The detector reset width misses the plan there and is listed in `signoff/pending`. The first-cut monitor's fine step failed at slow process and −40 °C, and the redesigned monitor meets it there and keeps it as rows fine_step_cold_low and fine_step_cold_high. The plots below come from the CI run named above, drawn by `clamon.plots` (`make plots` draws them from your own `make bench` runs).

![Ring bands at tt](doc/plots/tuning_tt.png)
![Settling run at tt](doc/plots/settle_tt.png)
![Phase step at tt](doc/plots/loop_step_tt.png)
![Phase noise by source at tt, an estimate](doc/plots/phase_noise_tt.png)

### Bench times

Simulator CPU minutes of one corner (`sim_cpu_min`, which every bench prints) in the CI run of a clean clone of 071b821 on 8 cores:

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 2.2 | 2.4 | 3.3 |
| interp (2.5 / 4.0 / 5.0 GHz) | 1.7 / 1.8 / 1.1 | 1.9 / 1.8 / 1.6 | 2.9 / 2.2 / 2.1 |
| interp at −40 °C (2.5 / 5.0 GHz) |  | 2.0 / 1.4 |  |
| interp_mismatch (2.5 / 5.0 GHz) |  | 6.3 / 6.0 |  |
| settle | 4.2 | 8.1 | 3.4 |
| loop | 13.3 | 13.2 | 12.8 |
| model | 7.9 | 7.8 | 10.7 |
| jitter | 4.1 | 3.9 | 4.4 |
| pump_mismatch | 4.3 | 4.3 | 4.7 |
| drift | 2.4 | 1.4 | 2.7 |
| logic | 0.3 |  |  |
| fault band_search_direction (bench logic) | 0.5 |  |  |
| fault interp_weights (bench interp at ss, −40 °C, 2.5 / 5.0 GHz) |  | 2.2 / 1.5 |  |
| fault pump_mirror_fins (bench model) | 7.2 |  |  |

The whole `signoff run` took 166 CPU-minutes of simulation (spec 155, faults 11) and 28 minutes of wall time (spec 1221 s, faults 441 s), and the whole `.ci/run` 29 minutes. In an earlier CI run with identical figures the same benches took up to 30% more CPU time, so these times carry that spread. Any bench may take at most 20 CPU-minutes at one corner and the whole `signoff run` at most 200, because a CI machine may have only 2 cores. The interp and pump faults rerun the ss cold row and the typical-corner copy of bandwidth_high, which keeps the faults at 11 CPU-minutes. The divider, pump and bias benches have no rows yet and are run by hand with `make bench`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help` is its manual). It runs every bench of `signoff/clamon.toml` at the typical, slow and fast corners and holds each figure to the specification's limits, which `signoff/clamon.limits.toml` locks. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of rows not yet met and parts not yet built, which CI prints.

## Getting started

The machine must have ngspice, xschem, Icarus Verilog, `signoff` and the ASAP7 kit under `$PDK_ROOT`. Set up the Python environment and the netlists, then run the main job, the whole transistor loop at the typical corner:

```
make venv netlists
make bench BENCH=loop CORNER=tt
```

Run the unit tests and the whole sign-off (this is what CI runs, through `.ci/run`):

```
make test
```

`make bench BENCH=NAME CORNER=ss` runs any one bench at one corner, and its deck, log and waveforms stay in `build/signoff/clamon.sim.NAME/`. `make logic` runs the logic bench outside signoff, `make logic-synth` reads and synthesises the RTL with Yosys, and `make crossings` runs the corner crossings (about 80 CPU-minutes, outside CI). `make -j3 interp-sweep` runs bench interp at every N from 10 to 20 at the three corners (about 70 CPU-minutes, outside CI), and doc/monitor.md describes the monitor under mismatch and its bench, interp_mismatch.

doc/datasheet.md is the integrator's guide to the IP. `make diagram` draws its block diagram, and `make datasheet VALUES=build/signoff/clamon/spec/values.csv SOURCE="..."` rewrites its results tables from the values of a whole `signoff run`, with SOURCE naming that run.

`make -j2 wire-study` reruns benches vco, interp, interp_mismatch, jitter and loop with the wire load of the ring and the fine interpolator at 0.15 and 0.30 fF (outside CI), and doc/wire_load_study.md has the results.

`make flow` runs the logic through the stock OpenROAD flow of `$FLOW_HOME` on asap7 into `build/flow/`, as bench `flow` does, and `make flow-plot` draws the routed result (doc/flow.md).

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `sym/` | Device symbols that write BSIM-CMG instances |
| `spice/` | Hand-written levels above the leaf cells: ring, divider, monitor and the whole IP |
| `rtl/` | Calibration logic in SystemVerilog (doc/logic.md) |
| `flow/` | Configuration, constraints and script of the stock OpenROAD flow that routes the logic (doc/flow.md) |
| `clamon/` | Benches, measurements, the sampled loop model, the plant that the logic runs against and its cocotb tests (`python -m clamon BENCH`) |
| `benches/` | Bench decks that the scripts fill, and bench-only behavioural stand-ins |
| `tests/` | Unit tests of the measurement code, the model and the plant, known-answer cases, the logic's reset test and the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and the record of design failures |

Python packages come from `requirements.txt` (numpy, scipy, control 0.10.2, matplotlib, pytest, cocotb 2.1.0), all served by the package index.
