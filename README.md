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

The loop locks on transistors at all three corners, and the calibration logic locks every N from 10 to 20 around the sampled model at each corner. Every figure below comes from `signoff sim` of every bench that has rows, at each row's corners and points, on the schematic netlists (transistors, ideal R and C) of 27f4add, and each row names its bench. The whole `signoff run` of CI runs the same benches at the same points, and its run on a clean clone of 022eaa9 gave every figure of the tables within 0.1%. The settling run has a behavioural ring and divider fitted at its corner, the transistor run has every block on transistors, monitor included, at N = 20, and the model bench runs the RTL sequencer in Icarus around a sampled plant of the blocks measured at its corner. The settling and the transistor run set their band and pump trim code as the calibration logic does at N = 20 (codes 3, 5 and 3 at tt, ss and ff since the ring's floor resistor R0 went from 3 to 3.45 kΩ, and 4, 6 and 3 before), and the design note “Calibrated operating point” compares every row of both benches at the earlier codes and at the fixed code 8. Bench flow runs the logic through the stock OpenROAD flow and times its slow and fast corners. Corners are tt (0.700 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, −40 °C, passives −20%).

<!-- datasheet:spec-rows begin -->
Figures from signoff sim of every bench that has rows, at each row's corners and points, on the schematic netlists of 27f4add.

| Row | Measured | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|---|
| `range_low` | lowest frequency of the lowest band over the control window | ≤ 2.5 GHz | 1.409 | 1.122 | 1.879 | vco, transistor schematic | met |
| `range_high` | highest frequency of the highest band over the control window | ≥ 5 GHz | 7.086 | 5.940 | 8.387 | vco, transistor schematic | met |
| `band_overlap` | least overlap of adjacent bands, as a share of the frequency where they meet | ≥ 5% | 29.81 | 15.54 | 41.39 | vco, transistor schematic | met |
| `lock_time` | cold start to held lock, band search and trim included, worst N | ≤ 4 µs | 2.924 | 2.932 | 2.924 | model, sampled model | met |
| `bandwidth_low` | lowest open-loop unity-gain frequency after trim, over N = 10 to 20 | ≥ 6 MHz | 8.086 | 8.665 | 10.05 | model, sampled model | met |
| `bandwidth_high` | highest open-loop unity-gain frequency after trim, over N = 10 to 20 | ≤ 12 MHz | 8.610 | 9.397 | 10.51 | model, sampled model | met |
| `phase_margin` | lowest phase margin after trim, over N = 10 to 20 | ≥ 55° | 63.05 | 62.16 | 60.17 | model, sampled model | met |
| `jitter` | integrated 1 to 100 MHz at 5 GHz, from the ring's impulse sensitivity and the pump and bias noise through the model | ≤ 4 ps | 2.823 | 3.447 | 2.707 | jitter, estimate | met |
| `jitter_stretch` | stretch goal for the integrated jitter | ≤ 3 ps | 2.823 | 3.447 | 2.707 | jitter, estimate | stretch, missed |
| `power` | supply power of the whole transistor loop at 5 GHz | ≤ 20 mW | 1.111 |  |  | loop, transistor schematic | met |
| `reference_spur` | sideband at the reference offset from the 5 GHz carrier, from the settled control ripple through the fitted gain | ≤ −35 dBc | −71.25 | −71.38 | −80.40 | settle, settling run | met |
| `static_phase_error` | magnitude of the untrimmed static phase error at the detector inputs, settled | ≤ 20 ps | 1.700 | 0.9554 | 1.749 | settle, settling run | met |
| `monitor_accuracy` | largest difference, modulo one output period, between the monitor reading and the reference-to-phase-0 delay that ngspice measures; the reference edge is the one at the detector and monitor input (the buffered reference, one reference-buffer delay after `ref_in`) | ≤ 2 LSB | 1.130 | 0.6837 | 0.6915 | loop, transistor schematic | met |
| `loop_start` | frequency error of the transistor run at its start, which the model is given | ≤ 300 ppm | 79.10 | 249.5 | 2.304 | loop, transistor schematic | met |
| `lock_typical_start` | phase error at the start of the settling run | ≥ 100 ps | 195.7 |  |  | settle, settling run | met |
| `lock_typical_held` | largest phase error over the last 20 reference cycles of the settling run | ≤ 25 ps | 2.381 |  |  | settle, settling run | met |
| `lock_typical_count` | largest difference between N and the output cycles counted in a divided-clock period of the transistor run | ≤ 0 | 0 |  |  | loop, transistor schematic | met |
| `lock_typical_correction` | phase error removed toward zero over the ten reference cycles after the phase step of the transistor run | ≥ 5 ps | 118.0 |  |  | loop, transistor schematic | met |
| `lock_start` | phase error at the start of the settling run | ≥ 100 ps | 195.7 | 193.3 | 196.6 | settle, settling run | met |
| `lock_held` | largest phase error over the last 20 reference cycles of the settling run | ≤ 25 ps | 2.381 | 1.393 | 2.916 | settle, settling run | met |
| `lock_count` | largest difference between N and the output cycles counted in a divided-clock period of the transistor run | ≤ 0 | 0 | 0 | 0 | loop, transistor schematic | met |
| `lock_correction` | phase error removed toward zero over the ten reference cycles after the phase step of the transistor run | ≥ 5 ps | 118.0 | 119.9 | 125.1 | loop, transistor schematic | met |
| `model_agreement` | largest difference of model and transistor phase error over the ten cycles after the phase step, as a share of the step | ≤ 20% | 5.438 | 7.493 | 5.281 | loop, transistor schematic | met |
| `model_agreement_settling` | largest difference of model and settling-run phase error over the whole run, as a share of the starting error | ≤ 20% | 2.093 | 11.63 | 7.933 | settle, settling run | met |
| `fine_step_low` (2.5 GHz / 5.0 GHz) | smallest fine step over 1/(32 f_out), no mismatch | ≥ 0.8 | 0.8753 / 0.9472 | 0.9342 / 0.9380 | 0.8596 / 0.8530 | interp, transistor schematic | met |
| `fine_step_high` (2.5 GHz / 5.0 GHz) | largest fine step over 1/(32 f_out), no mismatch | ≤ 1.2 | 1.099 / 1.060 | 1.054 / 1.117 | 1.090 / 1.151 | interp, transistor schematic | met |
| `dnl` (2.5 GHz / 5.0 GHz) | largest DNL magnitude over the fixed mismatch seeds, before any correction | ≤ 0.75 LSB |  | 0.7196 / 0.6715 |  | interp_mismatch, transistor schematic, mismatch seeds | met |
| `dnl_stretch` (2.5 GHz / 5.0 GHz) | stretch goal for the DNL | ≤ 0.5 LSB |  | 0.7196 / 0.6715 |  | interp_mismatch, transistor schematic, mismatch seeds | stretch, missed |
| `logic_bench` | failed cases of the self-checking logic bench, the calibration-failure case included | ≤ 0 | 0 |  |  | logic, RTL in Icarus | met |
| `logic_reset` | outputs left unknown after reset in the Icarus reset test | ≤ 0 | 0 |  |  | logic, RTL in Icarus | met |
| `flow_routing` | routing and antenna violations of the logic's stock flow | ≤ 0 | 0 |  |  | flow, stock flow | met |
| `flow_setup` | worst setup slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.6143 |  |  | flow, stock flow | met |
| `flow_hold` | worst hold slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.02175 |  |  | flow, stock flow | met |
<!-- datasheet:spec-rows end -->

The project's own rows hold the drift of a chosen band, the fine step where the monitor's load setting changes and at the slow and cold crossing, and the pump, bias and presets under mismatch. A clamp is a mismatch copy whose gain trim needs a code outside 1 to 15, which the logic flags as a calibration failure.

<!-- datasheet:own-rows begin -->
Figures from signoff sim of every bench that has rows, at each row's corners and points, on the schematic netlists of 27f4add.

| Row | Measured | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|---|
| `range_low_fast_hot` (0.7 V / 0.735 V, 125 °C) | lowest frequency of the lowest band over the control window at ff, 125 C, 0.70 and 0.735 V | ≤ 2.5 GHz |  |  | 2.304 / 2.353 | vco, transistor schematic | met |
| `drift_reach` | least reach margin of a band chosen at one temperature and supply extreme and held at the other, N = 10 and 20 | ≥ 0% | 10.58 | 7.127 | 10.07 | drift, transistor schematic | met |
| `bandwidth_high_typical` | highest crossover after trim over N = 10 to 20 at the typical corner | ≤ 12 MHz | 8.610 |  |  | model, sampled model | met |
| `static_error_mismatch` | largest untrimmed static phase error over 20 mismatch copies of detector, pump, bias and presets, at mid-window with each copy's own trim | ≤ 20 ps | 9.613 | 10.28 | 8.387 | pump_mismatch, transistor schematic, mismatch copies | met |
| `bandwidth_low_mismatch` | lowest crossover after trim over N = 10 to 20 and 20 mismatch copies of pump, bias and presets | ≥ 6 MHz | 0 | 4.128 | 0 | model, sampled model | missed, pending |
| `bandwidth_high_mismatch` | highest crossover after trim over N = 10 to 20 and 20 mismatch copies of pump, bias and presets | ≤ 12 MHz | 1000 | 12.90 | 1000 | model, sampled model | missed, pending |
| `phase_margin_mismatch` | lowest phase margin after trim over N = 10 to 20 and 20 mismatch copies of pump, bias and presets, sampling delay included | ≥ 55° | 0 | 57.11 | 0 | model, sampled model | missed, pending |
| `fine_step_load_low` (4.0 GHz) | smallest fine step over 1/(32 f_out) at N = 16, where the load setting changes at ss and tt, no mismatch | ≥ 0.8 | 0.9219 | 0.9493 | 0.8834 | interp, transistor schematic | met |
| `fine_step_load_high` (4.0 GHz) | largest fine step over 1/(32 f_out) at N = 16, where the load setting changes at ss and tt, no mismatch | ≤ 1.2 | 1.078 | 1.075 | 1.062 | interp, transistor schematic | met |
| `fine_step_cold_typical_low` (3.5 GHz, −40 °C) | smallest fine step over 1/(32 f_out) at tt, -40 C, N = 14, no mismatch | ≥ 0.8 | 0.9018 |  |  | interp, transistor schematic | met |
| `fine_step_cold_typical_high` (3.5 GHz, −40 °C) | largest fine step over 1/(32 f_out) at tt, -40 C, N = 14, no mismatch | ≤ 1.2 | 1.089 |  |  | interp, transistor schematic | met |
| `dnl_between` (3.25 GHz / 4.0 GHz) | largest DNL magnitude over the fixed mismatch seeds at N = 13 and 16, before any correction | ≤ 0.75 LSB |  | 0.7220 / 0.6840 |  | interp_mismatch, transistor schematic, mismatch seeds | met |
| `fine_step_cold_low` (2.5 GHz / 5.0 GHz, −40 °C) | smallest fine step over 1/(32 f_out) at ss, -40 C, 0.665 V, no mismatch | ≥ 0.8 |  | 0.8484 / 0.8982 |  | interp, transistor schematic | met |
| `fine_step_cold_high` (2.5 GHz / 5.0 GHz, −40 °C) | largest fine step over 1/(32 f_out) at ss, -40 C, 0.665 V, no mismatch | ≤ 1.2 |  | 1.124 / 1.109 |  | interp, transistor schematic | met |
<!-- datasheet:own-rows end -->

The rows that are not met, the parts still missing and the budgets of the plan that the blocks miss are listed in `signoff/pending`, which CI prints:

<!-- datasheet:pending begin -->
| Item | Status |
|---|---|
| row `bandwidth_low_mismatch` | 4.13 MHz at ss over 20 mismatch copies of pump, bias and presets, and at tt and ff copies whose bias current falls to 0.1 to 0.2 of the seed-free one clamp their trim (11 N-and-copy pairs at each) while the others reach down to 3.95 and 4.03 MHz (bench model, schematic, pump of attempt 4, ring with R0 at 3.45 kOhm); the ratio of the pump to the presets' mirrors sets the crossover after trim; tried: degeneration (attempts 1 to 3), feedback-matched pump (4), preset span made by the pump's own currents with the trim from the smaller half-span (6, which meets the rows at ss and clamps at tt and ff, not landed), codes equal in ratio on top of 6 (7, which still clamps copies with 0.09 to 0.16 of the seed-free current at every corner, not landed); attempts 8 (a bias core with less spread) and 9 (presets made by the pump's own steered currents, trim from the smaller half-span, fifteen legs equal in ratio placed with spare codes at both ends) meet the row at tt, ss and ff with seed 1 and on seeds 2 and 3 (but 13.03 MHz at ff on seed 2 for bandwidth_high_mismatch), and were not carried because their operating point misses model_agreement_settling at ff, see pump-up-acquisition-ff; records Pump under mismatch, attempts 1 to 9 |
| row `bandwidth_high_mismatch` | 12.90 MHz at ss over 20 mismatch copies of pump, bias and presets, and at tt and ff copies clamp their trim while the others reach 13.83 and 17.49 MHz (bench model, schematic, pump of attempt 4, ring with R0 at 3.45 kOhm); same causes and attempts as bandwidth_low_mismatch, attempts 8 and 9 included |
| row `phase_margin_mismatch` | 57.1 deg at ss over 20 mismatch copies, and at tt and ff copies clamp their trim while the others reach down to 57.9 and 48.6 deg (bench model, schematic, pump of attempt 4, ring with R0 at 3.45 kOhm); same causes and attempts as bandwidth_low_mismatch, attempts 8 and 9 included |
| `block-rows` | the divider, pump and bias benches print figures but have no rows of the project's own yet, so signoff run does not run them; the pump under mismatch has rows through bench pump_mismatch and the model bench |
| `pump-reset-ff` | detector reset overlap 21.8 ps at ff against the planned 30 ps, with the transfer still linear (10-to-30 ps charge ratio 0.335, bench pump, schematic); 29.4 ps at tt and 40.6 ps at ss, within the planned 45 ps; the crossings were not rerun with this detector |
| `bias-core-mismatch` | the constant-gm core moves I_b by 30% sigma at tt, 13% at ss and 55% at ff under 15 mV per device (one device at a time, linear sum), so copies with a low I_b need trim codes above 15 or in the pump's compressed range (doc/failures/bias-core-mismatch.md); the core of attempt 8 gives 9.6%, 5.0% and 11.9% sigma and a lowest copy of 0.77, 0.85 and 0.73 of the seed-free current over 60 copies (bias spread harness, schematic) and was not carried with attempt 9 |
| `ring-gain-spread` | ring gain spread over the window 18.0% at tt, 22.2% at ss and 27.0% at ff against the planned 15% (bench vco, schematic, signoff sim on 27f4add, R0 at 3.45 kOhm); the model takes the local slope at each lock voltage, so the bandwidth rows hold |
| `ring-power` | ring power 0.67 mW at 5 GHz at tt against the planned 3 mW (bench vco, schematic, signoff sim on 27f4add, ring scaled by 1.75, R0 at 3.45 kOhm); the jitter estimate meets 4 ps at every corner with it (2.82, 3.45 and 2.71 ps at tt, ss and ff, bench jitter, schematic, estimate, figures that read low, see jitter-isf-sampling) and misses the 3 ps stretch at ss, where kicks placed by the ring's measured period gave 3.03 ps already on the ring with R0 at 3 kOhm; with R0 at 3 kOhm the ring took 0.71 mW and the estimate was 2.40, 2.83 and 2.71 ps |
| `monitor-edge` | arbiter-input edge 1.63 to 2.49 phase spacings over the 66 points of make interp-sweep (tt, ss and ff at -40 and 125 C) and the 11 of bench interp at tt and 25 C, on the ring with R0 at 3.45 kOhm (bench interp, schematic), against the planned 1.2 to 1.5; the capacitive interpolator needs about 1.6 or more for its fine steps (0.816 to 1.168 over those runs), and above about 2.6 at ss the half-period zero pulse shifts or is lost (doc/failures/monitor-zero-runt.md) |
| `jitter-budget` | ring and V-to-I share of the jitter 2.71 ps at tt (3.37 at ss, 2.62 at ff) against the planned 1 ps, total 2.82 ps at tt against the planned 2 ps; pump, filter and bias 0.81 ps at tt against 1.5 ps (bench jitter, schematic, signoff sim on 27f4add, estimate from simulated ISF and device noise); the ring runs on less current at 5 GHz since R0 went from 3 to 3.45 kOhm, which raised the total from 2.40, 2.83 and 2.71 ps; the row's 4 ps is met by the bench's figure; its 3 ps stretch is missed at ss, by the bench's 3.45 ps and by the 3.03 ps that kicks placed by the ring's measured period gave on the ring with R0 at 3 kOhm, and is not shown met at tt and ff, because the bench's figures read low (jitter-isf-sampling) |
| `jitter-isf-sampling` | the kick run of bench jitter times its kicks by the nominal 200 ps while the ring runs 0.18% fast at tt and 0.22% at ss, so the kicks on one node fall 0.008 to 0.105 cycle apart in place of 0.05 and the ISF's ring gain reads 4.26 against 5.31 GHz/V measured at tt; with kicks 1.017 cycles apart the gains agree (5.31 against 5.31 at tt, 4.01 against 3.93 at ss) and the estimate is 2.89 / 3.03 / 2.79 ps at tt / ss / ff (kick run alone at each corner's lock point, schematic, estimate, ring with R0 at 3 kOhm), which meets the 4 ps row and misses the 3 ps stretch at ss; the bench still runs the old schedule |
| `pump-up-acquisition-ff` | an acquisition with up pulses at ff misses model_agreement_settling: 30.5% against 20% with the landed pump when V_mid is raised by 14.5 mV so that N = 20 starts 1.8% slow (bench settle on a copy of e39eab5, schematic), and 33.6% with the pump of attempt 9 at its own operating point; the run follows the model with 0.8 to 0.9 of the pump current; the landed design meets the row only because N = 20 starts fast at every corner (doc/failures/pump-up-acquisition-ff.md) |
| `flow-cpu` | bench flow took 5.95, 9.63 and 7.21 times bench vco at tt in the CI runs of 18d2233, c42f5c5 and d19d110 (18.3 and 20.9 CPU-minutes, vco at tt 1.9 and 2.9) against the 8 allowed a bench at one corner and the planned 4, which are the plan's 20 and 10 CPU-minutes over 2.5 CPU-minutes for vco at tt, between the 1.9 and 2.9 of those runs, because the plan gives no time for vco; in the CI run of 22d029e, which recorded vco only over its three corners, the flow took 2.02 times that sum against 2.38 and 1.97 in the other two (bench flow, routed layout); it reads Liberty copies without the unused cells, which took 17.0 against 19.6 CPU-minutes in runs made side by side (doc/flow.md); the detailed router takes most of the time; the planted SDC fault stops after the clock tree at 1.32 and 0.97 times vco at tt |
| `review-lock-drift` | the lock detector holds the phase taken at lock, so a die calibrated cold at ss that warms to 125 C moves the reading by 4 to 5 codes and can lose lock and recalibrate; the held phase does not follow drift yet and no row holds the reading's move |
| `review-output-gate` | clk_out runs through every calibration, up to 93% above the asked frequency at N = 10 at ff; no output gate holds it until lock yet |
| `review-wire-study` | the wire-load study ran before the calibrated trim, the dump-node pump, the detector of attempt 5, the zero at lock, the four-bit load table and R0 at 3.45 kOhm (with which bench vco alone was rerun at 0.30 fF: range_high 5.088 GHz at ss, schematic), and rows dnl_between, fine_step_cold_typical_low and _high and range_low_fast_hot were never run at 0.30 fF; not rerun yet |
| `review-crossings` | the crossings predate the dump-node pump, whose dump loop was never run with slow transistors and -20% passives or fast transistors and +20% passives, and only bench vco has run at ff and 125 C with 0.70 and 0.735 V; not rerun yet |
| `review-zero-check` | ZERO is stored from any word and the self-test captures a zero-mode word as its reference, so a lost zero pulse leaves PHASE near 0 with no flag and an early self-test fails a good die; not built yet |
| `review-reach-factors` | the reach check of the end bands uses factors fixed at tt, so the window edge it tests moves at ff with a low supply or +20% passives; not shown at the crossings yet |
| `review-dnl-population` | the DNL rows are judged on seeds 1 to 20 with 0.03 to 0.08 LSB of margin, and a second draw of 20 seeds reached 0.800 LSB at N = 13; the 60-seed distribution and the margin by design are not built yet |
| `review-trim-headroom` | bench pump does not show the top trim code's headroom at ss at the top of the window, because the trim of attempt 9, for which it was built, was not carried |
| `signoff-cpu` | the whole signoff run took 86.2 times bench vco at tt in the CI run of 022eaa9 (spec 81.0, faults 5.24, vco at tt 1.231 CPU-minutes), with the two vco runs of row range_low_fast_hot at 1.03 and 1.04, 71.8 in the CI run of 18d2233 (spec 66.8, faults 5.01, vco at tt 1.263 CPU-minutes), 103.7 in the CI run of c42f5c5 (spec 98.1, faults 5.58) and 75.4 in that of d19d110 (spec 71.2, faults 4.21), with the same benches and figures, against the 80 allowed, which is the plan's 200 CPU-minutes over 2.5 CPU-minutes for vco at tt, between the 1.9 and 2.9 of those runs; bench loop at ff took 8.63 in the run of c42f5c5 against the 8 allowed a bench at one corner; the CI run of 22d029e recorded vco only over its three corners, and its whole run took 20.7 times that sum against 25.6 and 20.6 in the other two; the ratio moves by 37% between the hosts of c42f5c5 and d19d110, so the budget is not held with margin; two attempts are recorded (Sign-off CPU budget, attempts 1 and 2): a smaller logic for the flow, then one thread a ngspice run and fewer time points in every bench, which took the whole run from 25.4 to 20.6 times the sum of vco's three corners (CI runs of 69998c0 and d19d110); the fast corner costs most, because the ring's devices collapse the time step there at the coarser steps |
<!-- datasheet:pending end -->

`make datasheet` writes the three tables above, here and in doc/datasheet.md, from the values of a `signoff run` or `signoff sim`. Every row of the specification is met at every corner it names, and row range_low_fast_hot adds the fast process at 125 °C with the nominal and high supply, where band 0 missed 2.5 GHz until R0 was raised (doc/failures/ring-floor-fast-hot-supply.md). The lower floor current costs jitter, because the ring makes 5 GHz on less current: the estimate rose from 2.40, 2.83 and 2.71 ps to 2.82, 3.45 and 2.71 ps at tt, ss and ff, which meets the 4 ps row and misses the 3 ps stretch at ss. Under mismatch (15 mV sigma on every device, fixed seeds), the monitor meets the DNL row (doc/monitor.md), and the pump's static error meets its own row, because the pump matches its up current to its down current on the output devices and the detector's reset overlap follows the pump. The loop's bandwidth and margin under pump, bias and presets mismatch still miss the project's own rows, which stay pending after the attempts recorded in doc/attempts/ (doc/pump-mismatch.md). Attempts 8 and 9, a bias core with less spread and presets made by the pump's own steered currents with an equal-ratio trim, meet them at every corner, and were not carried because their operating point exposes a shortfall of the pump in up-pulse acquisition at ff (doc/failures/pump-up-acquisition-ff.md). Benches settle and loop run the band and trim code that the calibration logic's own arithmetic gives at their corner (doc/trim-point.md). The jitter is an estimate from the ring's simulated impulse sensitivity and device noise through the sampled model (doc/jitter.md), because ngspice has no periodic noise analysis and its devices are silent in transient. The ring stage and band elements were scaled by 1.75 so that the top band holds 5 GHz at ss with the ring's wire load doubled, and `make wire-study` reruns the benches at 0.30 fF (doc/wire_load_study.md). That study was made before the calibrated trim, the dump-node pump and the raised R0, so `signoff/pending` lists its rerun as review-wire-study. Bench vco alone was rerun at 0.30 fF with R0 at 3.45 kΩ, and range_high at ss reads 5.088 GHz there. Outside CI, `make crossings` runs each block's shortest bench at the crossings of process, temperature, supply and passives (doc/crossings.md), and `make interp-sweep` and `make dnl-sweep` run the monitor at every N and both temperature ends. The plots below come from the `signoff sim` runs of 27f4add that the tables come from, drawn by `clamon.plots` from their run folders (`make plots` draws them from your own `make bench` runs).

![Ring bands at tt](doc/plots/tuning_tt.png)
![Settling run at tt](doc/plots/settle_tt.png)
![Phase step at tt](doc/plots/loop_step_tt.png)
![Phase noise by source at tt, an estimate](doc/plots/phase_noise_tt.png)

### Bench times

Every bench prints the CPU-minutes of the simulators and tools that it starts (`sim_cpu_min`, which for bench flow is the flow's own CPU time). The same tree has cost up to 2.4 times as many CPU-minutes on one host as on another, so the cost of a bench at one corner, of a fault and of the whole run is given as a ratio to bench vco at tt in the same run. The table gives these ratios for the CI run of a clean clone of 18d2233 on 8 cores, with the CI run of c42f5c5 in brackets. The ratios of 18d2233 come from the cost table that its CI log printed (four digits), and those of c42f5c5 from CPU-minutes recorded with one decimal, good to about 5% for a bench of 2 CPU-minutes. Bench vco took 1.263 CPU-minutes at tt in the run of 18d2233 and 1.9 in that of c42f5c5, which gives the minutes back. The last column sums every corner and point of the bench.

<!-- cost:table begin -->
| Bench | tt | ss | ff | All its points |
|---|---|---|---|---|
| vco | 1.00 (1.00) | 1.02 (1.26) | 1.45 (1.79) |  |
| interp (2.5 / 4.0 / 5.0 GHz) | 0.65 (1.11) / 0.50 (0.89) / 0.53 (1.00) | 0.57 (1.00) / 0.47 (0.79) / 0.49 (0.84) | 1.20 (2.00) / 0.92 (1.42) / 0.82 (1.21) | 7.88 (12.4) |
| interp at −40 °C | 0.55 (0.74) (3.5 GHz) | 0.64 (0.79) / 0.53 (0.63) (2.5 / 5.0 GHz) |  |  |
| interp_mismatch (2.5 / 3.25 / 4.0 / 5.0 GHz) |  | 2.13 (3.53) / 2.09 (2.63) / 2.07 (2.58) / 2.09 (3.58) |  | 8.38 (12.3) |
| settle | 1.59 (3.00) | 1.95 (3.58) | 1.56 (2.84) | 5.10 (9.42) |
| loop | 3.97 (6.53) | 3.49 (6.26) | 5.26 (8.63) | 12.7 (21.4) |
| model | 3.44 (2.84) | 3.48 (3.11) | 4.03 (4.16) | 10.9 (10.1) |
| jitter | 1.90 (2.47) | 1.68 (2.05) | 2.08 (3.79) | 5.66 (8.32) |
| pump_mismatch | 1.46 (2.21) | 1.40 (2.21) | 1.66 (2.37) | 4.52 (6.79) |
| drift | 0.73 (1.26) | 0.53 (0.89) | 0.73 (1.26) | 1.99 (3.42) |
| logic | 0.14 (0.21) |  |  | 0.14 (0.21) |
| flow | 5.95 (9.63) |  |  | 5.95 (9.63) |
| fault band_search_direction (bench logic) | 0.17 (0.32) |  |  |  |
| fault interp_weights (bench interp, 3.5 GHz, −40 °C) | 0.52 (0.89) |  |  |  |
| fault pump_mirror_fins (bench model) | 3.46 (3.05) |  |  |  |
| fault sdc_period_ns (bench flow) | 0.86 (1.32) |  |  |  |
| Whole run, spec part |  |  |  | 66.8 (98.1) |
| Whole run, faults part |  |  |  | 5.01 (5.58) |
| Whole run |  |  |  | 71.8 (103.7) |
<!-- cost:table end -->

The table is written by `python -m clamon.cost tests/cases/cost/recorded_18d2233.csv --markdown --beside tests/cases/cost/recorded_c42f5c5.csv` from the recorded CPU-minutes, and tests/test_cost.py compares it with its generator within 0.1%. The run of 18d2233 took 17.4 minutes of wall time for the sign-off (spec 777 s, faults 268 s) and the run of c42f5c5 37 minutes (spec 1838 s, faults 361 s). Against the run of c42f5c5, bench model rose from 2.84 to 3.44 times vco at tt and from 3.10 to 3.48 at ss, and the pump fault, which reruns it at tt, from 3.05 to 3.46, because bench model now measures the pump's charge against pulse width at its own corner for the acquisition of the lock-time run (Loop model, Pump charge during acquisition). Every other ratio fell or held. The run of d19d110 took 75.4 times vco at tt for the whole run. The design review's run of e39eab5 on its own host took 83 times bench vco at tt (90 CPU-minutes, with bench vco at 1.08). The CI run of 22d029e recorded bench vco only as the sum of its three corners (8.3 CPU-minutes), so no ratio to vco at tt can be formed for it. Its whole run took 20.7 times that sum, against 25.6 and 20.6 in the runs of c42f5c5 and d19d110 and 25.4 in the CI run of 69998c0, which came before every ngspice run was given one thread and each bench fewer time points ("Sign-off CPU budget, attempt 2" has each bench before and after). The ratio of the whole run still moves by 37% between the hosts of c42f5c5 and d19d110, and that of a single bench by up to a factor of 2 (bench settle at tt took 3.00 and 1.52 times vco), so the benches do not slow down alike from one host to another.

The plan's budget is 20 CPU-minutes for a bench at one corner and 200 for the whole run, and it gives no time for bench vco. Taking vco at tt as 2.5 CPU-minutes, between the 1.9 and 2.9 of the runs above, the budget is 8 and 80 times vco at tt. The run of 18d2233 meets both (bench flow at 5.95, bench loop at ff at 5.26 and the whole run at 71.8), as did that of d19d110 (75.4), and the run of c42f5c5 misses both (bench flow at 9.63, bench loop at ff at 8.63 and the whole run at 103.7), so `signoff/pending` keeps them open as `signoff-cpu` and `flow-cpu`. The fast corner costs most, because the ring's devices collapse the time step there at the coarser steps, so the ring sweeps, bench loop and two interp points run at a finer step at ff. The interp and pump faults rerun the cold typical row and the typical-corner copy of bandwidth_high, and the SDC fault stops the flow after the clock tree. The divider, pump and bias benches have no rows and are run by hand with `make bench`. Row range_low_fast_hot, which came after the run of 18d2233, adds two runs of bench vco at ff and 125 °C, at 0.70 and 0.735 V. They took 0.55 and 0.47 times vco at tt in the `signoff sim` of 27f4add, beside other simulations, so the whole run grows by about one vco at tt, 1.4% of the 71.8 above. The recorded runs have no figures for them, so the table leaves the sum over vco's points blank, the baseline has no such item, and `make cost` in CI lists the two points as not compared. In the CI run of a clean clone of 022eaa9 the whole run took 86.2 times bench vco at tt (spec 81.0, faults 5.24, vco at tt 1.231 CPU-minutes), and the two runs took 1.03 and 1.04. Bench settle at ss rose from 1.95 to 3.00, because at band 15 and trim 5 its run lasts 185 reference cycles, and bench drift at ss from 0.53 to 0.89, because at N = 10 it keeps bands 7 and 8 and runs both at the hot end. Most other ratios rose by 10 to 30%, where the change set no longer run, as the whole run did between the CI runs of 18d2233 and 2370bdc (71.8 and 84.7 with the same tree), so the host's spread is the likely cause. No run was repeated to separate the two. In the CI run of a clean clone of fc1ee4f the whole run took 88.8 times bench vco at tt (spec 83.8, faults 4.91, vco at tt 1.357 CPU-minutes), and bench logic rose from 0.10 to 0.26, because its case selftest_edge_on_reference runs the self-test 24 times, about 26,000 reference cycles, more than its other cases together.

`make cost` prints the ratio of every bench at every corner and point, of each fault and of the whole run (spec part, faults part and total) from the folder of the last whole `signoff run`, build/signoff/clamon. It fails, and prints no ratio, where the folder is missing, bench vco has no run at tt, a run has no `sim_cpu_min` or a file is garbled. In CI only `make test` gates: its unit tests (tests/test_cost.py among them) and the verdict of `signoff run` give the exit status of `.ci/run`. After it, `.ci/run` prints the ratio table and every ratio that rose by more than a tenth over `signoff/cost_baseline.csv` (`python -m clamon.cost build/signoff/clamon --compare signoff/cost_baseline.csv`). That step only prints. If it can't run, CI prints a line that starts `ci: FAILED to print the sign-off cost`, and the exit status is still that of `make test`. A change that raises a ratio by more than a tenth must state its reason. The baseline was written from the cost table of the CI run of 18d2233, and its first line names that run. You can renew it from a whole run with `python -m clamon.cost build/signoff/clamon --write-baseline signoff/cost_baseline.csv --source "the CI run of COMMIT"`.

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

`make bench BENCH=NAME CORNER=ss` runs any one bench at one corner, and its deck, log and waveforms stay in `build/signoff/clamon.sim.NAME/`. `make logic` runs the logic bench outside signoff, `make logic-synth` reads and synthesises the RTL with Yosys, and `make crossings` runs the corner crossings (about 80 CPU-minutes, outside CI). `make -j3 interp-sweep` runs bench interp at every N from 10 to 20 at the three corners, each at −40 and 125 °C (66 runs, 217 CPU-minutes before the bench was cut by about a third, outside CI), and `make -j3 dnl-sweep` runs bench interp_mismatch at ss at every N (11 runs, 80 CPU-minutes before the bench was cut by about a fifth). doc/monitor.md gives both sweeps and describes the monitor under mismatch and its bench, interp_mismatch. `make -j6 mismatch-draws` runs benches pump_mismatch and model with mismatch seeds 2 and 3 at tt, ss and ff (12 runs, outside CI). They were run on the circuits of attempts 8 and 9, whose record gives the figures, and not yet on the landed pump.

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
