# CLAMON

CLAMON is an integer-N clock generator IP for the fabric clock of a network-on-chip switch die. It makes 2.5 to 5.0 GHz in 250 MHz steps (N = 10 to 20) from a 250 MHz reference, with a ring-oscillator charge-pump PLL on the ASAP7 predictive FinFET models at 0.7 V. A built-in monitor, a counter-plus-two-level-interpolation TDC on the ring's eight phases, reports the output frequency and the reference-to-oscillator phase, and the same monitor measures the ring's gain so that the loop bandwidth can be set by ratios.

```
ref_in ─► refbuf ─┬─► PFD ─► CP (4-bit trim) ─► filter (R + C1, C2) ─► presets / control mux ─► ring (4 stages, 16 bands) ─┬─► outbuf ─► clk_out (20 fF spine)
                  │    ▲                                                                                                    ├─► divider (TSPC 2/3 chain) ─► div_clk
                  │    └──────────────────────────────────── fb = div_clk ◄─────────────────────────────────────────────────┤
                  ├─► monitor reference path (zero mux, replica delay, fan-out) ─► 32 arbiters ◄── interpolators ◄──────────┘ ph[7:0]
                  └─► ref_clk ─► logic (sequencer, band search, gain trim, lock detect, self-test, registers)
                     bias (constant-gm) ─► CP, presets
```

## Results

The loop locks on transistors at all three corners. Every row below comes from `signoff run` or `signoff sim` of the schematic netlists (transistors, ideal R and C), and each names its bench. The settling run has a behavioural ring and divider fitted at its corner, and the transistor run has every block on transistors, monitor included, at N = 20. Corners are tt (0.700 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, −40 °C, passives −20%).

| Row | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 1.663 | 1.293 | 2.244 | vco, transistor ring |
| range_high | ≥ 5.0 GHz | 6.421 | 5.268 | 7.763 | vco, transistor ring |
| band_overlap | ≥ 5% | 29.4 | 16.9 | 39.4 | vco, transistor ring |
| fine_step_low (2.5 / 5.0 GHz) | ≥ 0.8 | 0.930 / 0.928 | 0.909 / 0.880 | 0.900 / 0.843 | interp, transistor monitor |
| fine_step_high (2.5 / 5.0 GHz) | ≤ 1.2 | 1.075 / 1.089 | 1.138 / 1.107 | 1.142 / 1.127 | interp, transistor monitor |
| lock_start, lock_typical_start | ≥ 100 ps | 195.0 | 192.9 | 196.3 | settle, settling run |
| lock_held, lock_typical_held | ≤ 25 ps | 3.83 | 6.67 | 2.60 | settle, settling run |
| static_phase_error | ≤ 20 ps | 3.83 | 6.63 | 2.60 | settle, settling run |
| reference_spur | ≤ −35 dBc | −77.0 | −85.1 | −89.2 | settle, settling run |
| model_agreement_settling | ≤ 20% | 5.9 | 9.8 | 2.1 | settle, settling run against the model |
| lock_count, lock_typical_count | 0 | 0 | 0 | 0 | loop, transistor run |
| lock_correction, lock_typical_correction | ≥ 5 ps | 116.1 | 122.1 | 116.1 | loop, transistor run |
| model_agreement | ≤ 20% | 8.8 | 11.4 | 7.2 | loop, transistor run against the model |
| loop_start | ≤ 300 ppm | 2.5 | 5.4 | 170.2 | loop, transistor run |
| monitor_accuracy | ≤ 2 LSB | 0.50 | 1.80 | 0.69 | loop, transistor run |
| power | ≤ 20 mW | 1.27 | | | loop, transistor run |
| lock_time, bandwidth_low, bandwidth_high, phase_margin | | not built | | | model bench and logic |
| jitter | ≤ 4 ps | not built | | | jitter estimate |
| dnl | ≤ 0.75 LSB at ss | not built | | | interpolator mismatch bench |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | | not built | | | logic |

The rows that are not built, the parts still missing and the first-cut budgets that miss the plan are listed in `signoff/pending`. The gain of the ring is 5.3 GHz/V at 5 GHz at tt, about twice the plan, so at trim code 8 the continuous-time model with the loop bench's tt figures (Icp 84.4 µA, 5.44 GHz/V) puts the crossover at 17 MHz with 67° of margin, above the 12 MHz limit, until the gain trim exists. The plots below are made by `make plots` from the runs named in their titles.

![Ring bands at tt](doc/plots/tuning_tt.png)
![Settling run at tt](doc/plots/settle_tt.png)
![Phase step at tt](doc/plots/loop_step_tt.png)

### Bench times

Wall times of one corner in a whole `signoff run` on 8 cores (each bench runs one ngspice at a time, and signoff runs corners side by side):

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 13.2 min | 15.4 min | 18.4 min |
| interp (2.5 / 5.0 GHz) | 3.4 / 1.8 min | 3.5 / 1.9 min | 3.2 / 1.8 min |
| settle | 15.8 min | 16.0 min | about 30 min |
| loop | 61.4 min | 60.2 min | 61.9 min |

The whole `.ci/run` took about 85 minutes, well over the 30 minutes that CI aims at, because the transistor run alone took an hour a corner. Bench loop now takes 15.4, 16.1 and 15.2 CPU-minutes of simulation at tt, ss and ff (`signoff sim` of bench loop, the three corners side by side), within the 20 CPU-minutes that any bench may take at one corner; its whole `signoff run` times above are not remeasured. The divider, pump and bias benches have no rows yet and are run by hand with `make bench` (at tt they took 350 s, 203 s and 19 s of CPU).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help` is its manual). It runs every bench of `signoff/clamon.toml` at the typical, slow and fast corners and holds each figure to the specification's limits, which `signoff/clamon.limits.toml` locks. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of rows not yet met and parts not yet built, which CI prints.

## Getting started

The machine must have ngspice, xschem, `signoff` and the ASAP7 kit under `$PDK_ROOT`. Set up the Python environment and the netlists, then run the main job, the whole transistor loop at the typical corner:

```
make venv netlists
make bench BENCH=loop CORNER=tt
```

Run the unit tests and the whole sign-off (this is what CI runs, through `.ci/run`):

```
make test
```

`make bench BENCH=NAME CORNER=ss` runs any one bench at one corner, and its deck, log and waveforms stay in `build/signoff/clamon.sim.NAME/`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `sym/` | Device symbols that write BSIM-CMG instances |
| `spice/` | Hand-written levels above the leaf cells: ring, divider, monitor and the whole IP |
| `clamon/` | Benches, measurements and the sampled loop model (`python -m clamon BENCH`) |
| `benches/` | Bench-only behavioural stand-ins |
| `tests/` | Unit tests of the measurement code and the model |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and the record of design failures |

Python packages come from `requirements.txt` (numpy, scipy, control 0.10.2, matplotlib, pytest, cocotb 2.1.0), all served by the package index.
