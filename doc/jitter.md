# Jitter estimate

The jitter bench (`python -m clamon jitter`, bench `jitter` of signoff/clamon.toml) estimates the phase noise of the 5 GHz output (N = 20) after calibration, and its jitter integrated from 1 to 100 MHz, at each corner. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on this page is an estimate from simulated sensitivities and device noise. None is the edge spread of a noiseless run, and none is a measurement of random jitter.

You can run it at one corner with `make bench BENCH=jitter CORNER=tt`, and its decks, logs and the table phase_noise.csv stay in `build/signoff/clamon.sim.jitter/spec/jitter/tt/`.

The estimate follows each noise source to the output in three steps. The ring's sensitivity to injected charge comes from charge kicks in one transient. Each device's noise comes from `.noise` at bias points of the cycle, and the control path's noise from `.noise` at lock. Each source then passes through the sampled loop model of `clamon/model.py` to the output, the ring's own noise high-passed by the loop and the control path's noise low-passed.

## Operating point

The bench finds the band, the trim code and the lock voltage that the calibration reaches at N = 20, with a shorter search than the model bench's ring sweep. It measures V_lo, V_mid and V_hi (`bench_bias.levels`) and the ring at V_mid in all 16 bands in one run (`bench_vco.sweep`). It then applies the band search of rtl/band_search.sv and the gain trim of rtl/gain_trim.sv in Python (`clamon.bands.band_search`, `clamon.bands.trim_code`), with the ring measured at V_lo and V_hi in the chosen band. The lock voltage is where a quadratic through the three frequencies of that band meets 5 GHz. The kick run below measures the frequency at that voltage before its first kick, and the bench moves the control voltage once by the ring's gain if the ring runs more than 1% off 5 GHz. The frequency runs use the ring bench's 4 ps step and the kick run uses 1 ps (200 steps a cycle).

| Corner | Band | Trim | Lock voltage (V) | Ring gain (GHz/V) | Frequency of the kick run (GHz) | Model bench at N = 20 (band, trim, V) |
|---|---|---|---|---|---|---|
| tt | 14 | 4 | 0.3242 | 5.32 | 5.0073 | 14, 4, 0.324 |
| ss | 15 | 5 | 0.4063 | 3.44 | 5.0107 | 15, 5, 0.407 |
| ff | 10 | 4 | 0.3672 | 6.21 | 5.0018 | 10, 4, 0.367 |

The last column is the model bench's CI run (doc/model.md), which runs the RTL around its sampled plant. The two agree on band and trim at every corner and on the lock voltage within 1 mV. The ring gain here is the quadratic's slope at the lock voltage, which differs from the model bench's local segment slope by up to 12% (ss, 3.08 GHz/V there).

## Ring

### Impulse sensitivity

The ring runs at the lock voltage in its band, with the loads it has in the IP: the monitor's eight phase buffers with their interpolators and the table's bus load for the band at N = 20, the reference path's input inverters on ph0 and ph4, the output buffer into the spine and the divider's input cell (benches/jitter_ring.spice, doc/monitor.md). After 8 cycles of start-up and 3 quiet cycles, 60 kicks of 0.25 fC, each a 2 ps current triangle, go into three nodes of the ph0 half of stage 0 in turn: the output (ph0), the head node between the starving PMOS and the switch (hp) and the foot node (fp). The kicks are 1.517 cycles apart, so each node's 20 kicks fall on 20 phases of the cycle 0.05 cycle apart.

The delay that each kick adds to the later edges comes from one least-squares fit over the rising and falling crossings of all eight phases (`noise.kick_shifts`). Each edge is modelled as its series' offset, a common period times its cycle count, a cubic drift in time, and the sum of the shifts of the kicks before it. Edges from 2 ps before a kick to half a cycle after it are left out. The shift divided by the charge is the ISF in s/C, positive where injected charge delays the edges. The fit residual was 4.0, 9.7 and 1.5 fs at tt, ss and ff, against shifts of up to 1 ps (peak ISF 2.2 to 3.9 ps/fC).

### Device noise

Every device of the half-stage whose drain or source is a kicked node is copied from the corner's ring_stage netlist into a fixture (benches/jitter_devices.spice), with its terminals held at the node voltages of one of 20 instants of a quiet cycle. The drain's short-circuit noise current is read through a zero-volt source and a noiseless current-controlled source, and the gain from the gate source gives the device's gm at that instant. These are the two starving devices (Nphp, Nnfp), the two switches (Npip, Nnip) and the two keepers (Npkp, Nnkp). A device's ISF is that of its source node minus that of its drain node, zero on a supply.

The noise of one device is taken as one process scaled by the square root of its PSD at each instant, so its rate of edge delay has the single-sided PSD

S_y(f) = ⟨h·√S(f)⟩² + ⟨h²·S_w⟩ − ⟨h·√S_w⟩²

where h is the ISF, S the drain noise PSD at each instant, S_w its white level (taken at 1 GHz) and ⟨ ⟩ the mean over the cycle (`noise.rate_psd`). The first term carries the flicker noise through the ISF's mean, and the others fold the white noise near every harmonic down. The other seven half-stages repeat the first one shifted in time, so the ring's total is eight times the half-stage's. The free-running phase PSD is S_φ(f) = (f_0/f)²·S_y(f), and L(f) = S_φ/2.

The tap inverters drive the output buffer and dummy loads, and no ring node, so their noise is left out, as are the band switches, the phase buffers, the output buffer and the divider.

### V-to-I

The V-to-I drives vbp and vbn, the gates of the starving devices. A voltage on either moves every starving device's current by its gm, so the ring's fractional frequency moves by

δf/f_0 = −8·(⟨h_p·gm_p⟩·δv_bp + ⟨h_n·gm_n⟩·δv_bn)

with the ISF and gm of the ph0 half's starving devices at each instant. The control deck (benches/jitter_control.spice) holds this sum in a probe of two voltage-controlled sources, and `.noise` of the probe gives the V-to-I's noise as fractional frequency, with its vbp and vbn parts correlated. The same probe gives the ring gain that the ISF predicts, which checks the ISF's scale and sign against the gain measured from the ring's frequencies.

| Corner | Ring gain measured (GHz/V) | Ring gain from the ISF and gm (GHz/V) |
|---|---|---|
| tt | 5.32 | 5.41 |
| ss | 3.44 | 3.36 |
| ff | 6.21 | 5.84 |

## Control path

The control deck holds the pump, the bias cell, the filter cell, the presets in loop mode and the ring's V-to-I at the lock voltage and trim code, with the V-to-I loaded by the eight head and eight foot devices of the ring. vctrl is held at the lock voltage through a current-sensing source, so `.noise` gives the short-circuit noise current of everything on the node, once with the pump's switches off and once with both on. The noise analyses run at operating points from Newton iteration. The two points with one switch on, which give the up and down currents, have none that Newton iteration finds at ff, so they come from a 20 ns transient (`optran`), as doc/failures/jitter-noise-operating-point.md describes.

The tristate pump conducts into vctrl only during the reset overlap of each reference cycle. benches/jitter_overlap.spice measures the overlap with the detector, pump, filter, presets and V-to-I, the reference and feedback rising together through 1 kΩ with 15 ps edges, from up and dn above VDD/2. The pump's switched noise, the on-state PSD less the off-state one, is gated by a train of pulses of duty d = overlap × f_ref (`noise.gated_psd`). Near the offset it is scaled by d², and harmonic n of the pulse train, with the power d²·sinc²(n·d), folds the switched PSD at n·f_ref down onto the offset. For a white PSD the fold adds up to d − d². The control deck's noise analyses therefore run from 10 kHz to 100 GHz at 40 points a decade. The pump's switched current noise is flat at 7.7·10⁻²³ A²/Hz from 3 to 100 MHz at tt, but peaks 39 times higher near 1.33 GHz and falls to about a quarter of the flat level above 20 GHz, so the fold has to follow the spectrum. An earlier version of the bench took the PSD at 1 GHz as the white level for every harmonic and gave 1.24 ps for the pump and bias at tt, against 0.73 ps with the fold. The bias cell's noise reaches vctrl through the pump's currents and is part of that term. The filter resistor's share of the off-state current is its thermal noise 4kTR through R and C1, and the rest is the presets and the pump's off state.

## Loop

Icp is the mean of the up and down currents at lock, from the control deck's operating points, and Kvco the slope of the quadratic at the lock voltage. The sampled model's response to a reference step (`model.phase_response`), differenced and transformed at the reference edges, gives the loop's error transfer |E/Φ|² up to half the reference frequency (`noise.error_transfer`). Above 125 MHz the continuous-time |1/(1 + G)|² is used. The ring's and the V-to-I's phase noise are multiplied by |E/Φ|². A noise current into vctrl is first turned into free-running phase through the filter's impedance Z and the ring's gain, |Z·Kvco/f|², and then multiplied by |E/Φ|², which makes it low-pass with a flat in-band value of (2π·N/Icp)².

The jitter is σ_t = √(∫ S_φ df)/(2π·f_0) from 1 to 100 MHz, integrated as a power law between the 51 points of the grid (10 per decade from 10 kHz to 1 GHz).

## Results

Every figure below is an estimate from simulated sensitivities and device noise, from bench jitter at the corner named, on the schematic netlists (transistors, ideal R and C), run with `signoff sim signoff/clamon.toml jitter --corner CORNER`. A figure for one source is the jitter that source alone would give, and the sources add as squares.

| Figure | tt | ss | ff |
|---|---|---|---|
| `jitter.rms_ps`, 1 to 100 MHz (row jitter, at most 4 ps) | 3.52 | 3.32 | 2.83 |
| ring starving devices (Nphp, Nnfp), ps | 1.69 | 1.85 | 1.36 |
| ring switches and keepers, ps | 1.07 | 1.12 | 0.68 |
| V-to-I, with the presets' loop-mode switch, ps | 2.74 | 2.42 | 2.19 |
| pump and bias, gated, ps | 0.73 | 0.45 | 0.73 |
| filter resistor, ps | 0.63 | 0.53 | 0.58 |
| presets and pump off, ps | 0.001 | 0.003 | 0.001 |
| L(1 MHz), dBc/Hz | −97.6 | −96.3 | −101.8 |
| `jitter.fom_db` | −230.5 | −231.7 | −231.1 |
| `jitter.fom_power_mw` | 0.712 | 0.614 | 0.981 |
| ring power (kick run), mW | 0.487 | 0.389 | 0.710 |
| Icp at lock, µA | 44.0 | 53.1 | 47.9 |
| reset overlap, ps | 49.2 | 69.7 | 35.9 |
| vctrl leakage with the pump off, nA | 0.08 | 0.39 | 0.09 |
| `sim_cpu_min` | 2.85 | 2.61 | 3.16 |

The table above was made before the pump, bias and presets were degenerated against mismatch (doc/pump-mismatch.md). The CI run of the merged design, with the redesigned monitor as well, gives 3.38, 3.32 and 2.90 ps at tt, ss and ff (bench jitter, schematic, estimate), with the pump and bias share at 0.45, 0.29 and 0.54 ps and the figure of merit at −230.8, −231.8 and −230.8 dB. At ff its V_hi ring run now reruns at a 2 ps step (doc/failures/jitter-fast-corner-step.md).

The row jitter is met at every corner, and the worst corner is tt at 3.38 ps in that CI run. The stretch row (at most 3 ps) is met at ff only. It is printed and gates nothing.

The figure of merit is 10·log10((σ_t/1 s)²·(P/1 mW)), with P the ring's power and the control path's power as this bench measures them. The ring's power is the mean supply power of the ring, its V-to-I and its band switches over the quiet cycles of the kick run. The control path's power is the supply power of the pump, bias cell and presets at the control deck's operating point with the pump off. The divider, buffers and monitor are not in P, so the figure is not the whole IP's. The loop bench's whole-IP power (1.10 mW at tt in the CI run of 071b821) would give −229.0 dB at tt.

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot is drawn by `make jitter-plot` from the tt run's phase_noise.csv (bench jitter, tt, schematic). It shows each source's contribution to L(f) and the total, with the integration band shaded.

### What dominates

The V-to-I is the largest source at every corner, 60% of the jitter power at tt. The ring's starving devices come next (23% at tt), then the ring's switches and keepers (9%), the pump and bias (4%) and the filter resistor (3%). The ring's own devices and the V-to-I are inside the loop's oscillator, so their noise is high-passed and peaks at 4 to 5 MHz, below the 9 MHz crossover and inside the integration band. The pump and bias noise is low-passed and flat below the crossover, and the filter resistor's, which the series C1 blocks at low offsets, peaks near 5 MHz.

Within the V-to-I, a `.noise` run of the probe with a per-device summary, made once outside the bench on the tt control deck (10 kHz to 1 GHz), puts the diode-connected devices Npd and Nnd and the mirror Npm first, then the resistors R0 and Ra, then the presets' loop-mode transmission gate and the input device Nin.

### Levers

The row is met with the ring as it is, so the ring was not changed. The ring and its V-to-I run on 0.49 mW at tt against the plan's 3 mW. To meet the 3 ps stretch at tt, the oscillator's share (11.5 ps² of 12.4 ps²) would have to fall to 8.1 ps², about 1.4 times less noise power. If the ring and the V-to-I were scaled in width and current together at a fixed frequency, their noise power would fall in proportion to their current, so about 1.4 times the current (0.7 mW at tt) would reach 3 ps. This is an estimate from the figures above and was not simulated.

## Checks of the method

The ISF's scale and sign are checked at every corner by the ring gain that it predicts through the starving devices' gm (table above), which agrees with the measured gain within 6%.

The kick charge and the time step were checked at tt with the kick run alone, kicks at the same phases, and the ISF compared with the bench's. Each row gives the ISF's mean over the cycle, which carries the flicker noise of the starving devices, and its rms relative to the 0.5 fC run.

| Kick, step | Mean op (ps/fC) | Mean hp (ps/fC) | Mean fp (ps/fC) | rms op, hp, fp against 0.5 fC | Fit residual (fs) |
|---|---|---|---|---|---|
| 1 fC, 1 ps | 0.044 | −0.121 | 0.300 | 1.00, 0.91, 1.00 | 4.3 |
| 0.5 fC, 1 ps | 0.005 | −0.159 | 0.333 | 1 | 4.1 |
| 0.25 fC, 1 ps (the bench) | 0.007 | −0.184 | 0.352 | 0.97, 1.08, 0.99 | 4.0 |
| 0.125 fC, 1 ps | −0.014 | −0.197 | 0.338 | 0.96, 1.09, 1.00 | 4.0 |
| 0.5 fC, 0.5 ps | 0.019 | −0.168 | 0.313 | 0.97, 1.04, 0.98 | 4.1 |

The head node's mean still moves by 7% from 0.25 to 0.125 fC, and the time step moves the means by about 6%, so the flicker part of the starving devices' share carries an error of that order. In the earlier version of the bench that folded the pump's noise from its 1 GHz level, with its other steps unchanged, the jitter at tt was 3.62 ps with 0.5 fC kicks and 3.68 ps with 0.25 fC. The 1 fC run first failed, because a kick near a crossing added an edge (doc/failures/jitter-kick-glitch.md).

At tt the sampled model's error transfer |E/Φ| peaks at 1.155 near 30 MHz, where the continuous-time loop peaks at 1.121, and the continuous-time loop with a half-period delay at 1.255 near 24 MHz (tests/test_noise.py checks that order). In that earlier version, with 0.5 fC kicks, the delayed continuous-time loop in place of the sampled model gave 3.52 ps at ss, against 3.33 ps with the sampled model.

Not included: the reference's own noise, the detector's timing noise, the divider, the output buffer, the monitor's phase buffers, the band switches, the tap inverters and supply noise. The V-to-I's noise enters through the cycle's mean of ISF times gm alone, so its white noise near the ring's harmonics is left out. The ring's eight half-stages are taken as equal, although only stage 0's ph4 tap drives the output buffer, and only ph0 and ph4 drive the reference path.

The unit tests (tests/test_noise.py, tests/test_bench_jitter.py) hold the measurement code to known answers: kick shifts recovered from synthetic edges with a drift and a glitch, the ring formula against L = Γ_rms²·S_i/(2·q_max²·(2πf)²) and against the variance growth of a random walk, the gating, the loop transfers against the model's crossover, the integration of a 1/f² and a flat PSD against their closed forms, the figure of merit, and the band search and trim replica on the tt ring.

## Cost

The bench takes 2.6 to 3.2 CPU-minutes of simulation a corner (`sim_cpu_min` above), against a target of 6. In a tt run of the bench, beside one other bench, the kick run (20.5 ns at 1 ps) took 109 s of wall time, the ring at V_mid in every band 35 s, the runs at V_lo and V_hi 14 s, and the fixtures (120 noise analyses in one session), the control deck and the overlap run 20 s together. The three corners add about 9 CPU-minutes to the whole sign-off.
