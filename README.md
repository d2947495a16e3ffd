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

RESULTS_TABLE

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
