# CLAMON design

CLAMON multiplies a 250 MHz reference by N = 10 to 20 with a charge-pump PLL around a four-stage ring oscillator. The tristate detector drives one charge pump into a series-RC filter with a shunt capacitor, and the filter voltage tunes the ring through a degenerated V-to-I stage. A 4-bit band code picks one of 16 ring bands. The ring's eight phases feed a phase monitor whose 16 arbiters read the ring phase into 32 codes at each reference edge, and a divided-clock counter in the logic measures the frequency.

This page describes the transistor design as it stands in the first cut. Figures quoted here name their bench and corner, and come from schematic transistor runs unless they say otherwise.

## Operation

In normal operation the logic holds `sel1:sel0 = 00`, so the ring's control input `vc` follows the filter node `vctrl`. The detector compares the buffered reference with `div_clk` and pumps `vctrl` up when the reference leads. The loop settles with `div_clk` aligned to the reference and the output at N × 250 MHz.

Calibration uses the other preset codes. While `sel` is not `00`, `vc` is driven from a preset and `vctrl` is precharged to V_mid. The band search runs with the ring at V_mid, and the gain trim counts at V_lo and V_hi, whose difference is I_b through the same kind of resistor as the filter's R. The calibration logic in `rtl/` runs this sequence (doc/logic.md).

## Interface

| Port | Direction | Function |
|---|---|---|
| `ref_in` | in | 250 MHz reference |
| `en` | in | Bias enable, active high |
| `pfd_en` | in | Detector enable, low holds both flip-flops reset |
| `sel0`, `sel1` | in | Control mux: 00 loop, 01 V_lo, 10 V_mid, 11 V_hi |
| `t0` to `t3` | in | Pump trim, Icp = trim × I_b, binary, 1 to 15 |
| `n0` to `n4` | in | Divider ratio N, binary, 8 to 31 (10 to 20 used) |
| `c1` to `c15` | in | Band capacitor enables, thermometer; band b sets every c_i with i > b |
| `ld0` to `ld2` | in | Monitor phase-bus load, binary, from the band and N (doc/monitor.md) |
| `zero` | in | Monitor zero mode |
| `clk_out` | out | Output clock into the 20 fF spine |
| `div_clk` | out | Divided clock, also the detector's feedback |
| `ref_clk` | out | Buffered reference for the logic |
| `m0` to `m31` | out | Arbiter outputs, a circular thermometer code |
| `vdd`, `vss` | supply | 0.7 V ± 5% |

The 4-to-15 band decoder belongs to the logic, so the IP takes the thermometer enables directly. Band 0 has every capacitor element connected and is the slowest band.

The monitor's phase-bus load (`ld2:ld0`, 3.7 fF a step on every bus) is looked up from the band that the band search found and from N, as doc/monitor.md describes.

## Blocks

| Block | Leaf cells | Devices | Notes |
|---|---|---|---|
| Reference buffer | refbuf | 6 | Two inverters to the detector and monitor, a branch to `ref_clk` |
| Bias | bias | 23 | Constant-gm cell with start-up, I_b = 10 µA into each output (bench `bias`: 10.2, 10.1 and 10.8 µA at tt, ss and ff) |
| Detector | pfd | 36 | Two dynamic flip-flops, NAND reset gated by `pfd_en` |
| Pump | cp | 57 | Binary trim legs of I_b, replica branch held at `vctrl` by a rail-to-rail amplifier |
| Filter | filter | 0 | R = 5 kΩ, C1 = 17 pF, C2 = 0.57 pF, ideal and scaled by the corner |
| Presets | presets | 34 | V_mid from a divider, V_lo and V_hi from I_b through R_rep = 10 kΩ, transmission-gate mux, precharge gate |
| Ring | ring_stage, ring_vtoi, band_cap | 188 | Four pseudo-differential current-starved stages with cross-coupled keepers, 15 thermometer capacitor elements on each phase |
| Divider | tspc23, div_logic | 170 | Four TSPC 2/3 cells with range extension |
| Output buffer | outbuf | 8 | Four tapered inverters into the spine |
| Monitor | phbuf, interp, arbiter, refpath | 339 | Phase buffers, capacitive interpolators, 16 sense-latch arbiters with an output on each latch side, reference path with zero mux |

The monitor's switched load sits on the phase bus that feeds the interpolators and not on their summing nodes. Loading the summing nodes made the weighted pairs contend, which gave fine steps of 0.49 to 1.61 LSB (bench `interp`, tt, 5 GHz, an earlier schematic).

## Monitor readings

Interpolated phase k rises at k/32 of the output period after ph0. Output m(k) is high while phase k leads its complement k + 16 (modulo 32) at the sampling edge, and one arbiter serves both m(k) and m(k + 16), so the outputs form one circular run of ones. The reading is the index of the last one of that run, which is the floor of the sampling instant in LSB after ph0. Single bubbles are removed by a majority of three neighbours before the run is found. One LSB is 1/(32 f_out), 6.25 ps at 5 GHz.

In zero mode the reference path is fed by the first ph0 edge that follows the reference edge (gated through ph4), so the reading is the path's own offset. The logic stores it and subtracts it modulo 32 from every later reading. `clamon/monitor.py` holds the decoding, the zero subtraction and the conversion to time.

## Loop figures

The filter and pump follow the plan: Icp of about 85 µA at trim code 8, R = 5 kΩ, C1 = 17 pF and C2 = 0.57 pF. The plan assumed a ring gain of 2.5 GHz/V at 5 GHz, which gives a crossover near 8.5 MHz. The first-cut ring has 5.4 GHz/V there (bench loop, tt), so the gain trim sets code 3 to 5 in place of 8. After trim the crossover lies between 7.45 and 9.89 MHz with at least 58.5° of margin over every N at tt, ss and ff (bench model, schematic figures through the sampled plant and the RTL, doc/model.md). The transistor and settling runs keep code 8, where the loop is about twice as fast, because they judge the lock itself and the model's agreement, not the bandwidth. `clamon/model.py` holds the sampled model that the loop and settling benches compare with their runs. It takes each reference edge's pump charge as an impulse into the shunt node, propagates the filter exactly over one reference period and adds the ring cycles that the control voltage and the starting frequency residue give.
