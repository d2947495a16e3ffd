# Jitter estimate

The jitter bench (`python -m clamon jitter`, bench `jitter` of signoff/clamon.toml) estimates the phase noise of the 5 GHz output (N = 20) after calibration, and its jitter integrated from 1 to 100 MHz, at each corner. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on this page is an estimate from simulated sensitivities and device noise. None is the edge spread of a noiseless run, and none is a measurement of random jitter.

You can run it at one corner with `make bench BENCH=jitter CORNER=tt`, and its decks, logs and the table phase_noise.csv stay in `build/signoff/clamon.sim.jitter/spec/jitter/tt/`.

The estimate follows each noise source to the output in three steps. The ring's sensitivity to injected charge comes from charge kicks in one transient. Each device's noise comes from `.noise` at bias points of the cycle, and the control path's noise from `.noise` at lock. Each source then passes through the sampled loop model of `clamon/model.py` to the output, the ring's own noise high-passed by the loop and the control path's noise low-passed.

## Operating point

The bench finds the band, the trim code and the lock voltage that the calibration reaches at N = 20, with a shorter search than the model bench's ring sweep. It measures V_lo, V_mid and V_hi (`clamon.bias.levels`) and the ring at V_mid in all 16 bands in one run (`clamon.tuning.sweep`). It then applies the band search of rtl/band_search.sv and the gain trim of rtl/gain_trim.sv in Python (`clamon.bands.band_search`, `clamon.bands.trim_code`), with the ring measured at V_lo and V_hi in the chosen band. The lock voltage is where a quadratic through the three frequencies of that band meets 5 GHz. The kick run below measures the frequency at that voltage before its first kick, and the bench moves the control voltage once by the ring's gain if the ring runs more than 1% off 5 GHz. The frequency runs use the ring bench's 4 ps step and the kick run uses 1 ps (200 steps a cycle).

| Corner | Band | Trim | Lock voltage (V) | Ring gain (GHz/V) | Frequency of the kick run (GHz) |
|---|---|---|---|---|---|
| tt | 12 | 4 | 0.3448 | 5.31 | 5.0088 |
| ss | 14 | 6 | 0.3259 | 3.93 | 5.0111 |
| ff | 9 | 3 | 0.3491 | 6.38 | 5.0016 |

The table comes from bench jitter at each corner (schematic, run of dcb16c8). The model bench was not run with it, so its lock points are not compared here.

## Ring

### Impulse sensitivity

The ring runs at the lock voltage in its band, with the loads it has in the IP: the monitor's eight phase buffers with their interpolators and the table's bus load for the band at N = 20, the reference path's input inverters on ph0 and ph4, the output buffer into the spine and the divider's input cell (benches/jitter_ring.spice, doc/monitor.md). After 8 cycles of start-up and 3 quiet cycles, 60 kicks of 0.25 fC, each a 2 ps current triangle, go into three nodes of the ph0 half of stage 0 in turn: the output (ph0), the head node between the starving PMOS and the switch (hp) and the foot node (fp). The kicks are 1.517 cycles apart, so each node's 20 kicks fall on 20 phases of the cycle 0.05 cycle apart.

The delay that each kick adds to the later edges comes from one least-squares fit over the rising and falling crossings of all eight phases (`noise.kick_shifts`). Each edge is modelled as its series' offset, a common period times its cycle count, a cubic drift in time, and the sum of the shifts of the kicks before it. Edges from 2 ps before a kick to half a cycle after it are left out. The shift divided by the charge is the ISF in s/C, positive where injected charge delays the edges. The fit residual was 3.7, 10.8 and 1.5 fs at tt, ss and ff, with a peak ISF of 1.2 to 2.5 ps/fC (bench jitter, schematic, run of dcb16c8).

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
| tt | 5.31 | 4.26 |
| ss | 3.93 | 3.55 |
| ff | 6.38 | 6.06 |

Both columns come from bench jitter (schematic, run of dcb16c8). The ISF predicts a gain 20% low at tt and 10% low at ss, which is a wider gap than the 6% the method held at band 14. The V-to-I share scales with the square of this prediction, so at tt it may be understated by up to a third. The cause was not investigated.

## Control path

The control deck (benches/jitter_control.spice) holds the pump, the bias cell, the filter cell, the presets in loop mode and the ring's V-to-I at the lock voltage and trim code, with the V-to-I loaded by the eight head and eight foot devices of the ring. vctrl is held at the lock voltage through a current-sensing source, so `.noise` gives the short-circuit noise current of everything on the node.

### Pump states at lock

At lock the pump spends almost the whole reference cycle idle. Both sources then conduct into the dump node, and the pump's amplifier holds dump at vctrl by driving the up-source gate vp, so the up current equals the down current. Over the reset overlap, about 50 ps a cycle, both switches move to vctrl together and dump floats. The dump loop needs tens of nanoseconds to settle, and Cp slows any step on vp, so vp keeps its idle value through the overlap. Neither one-sided state can stand for this. Held on alone, up runs away, because the amplifier drives vp towards ground, and with both switches held on dump has no defined voltage (failure note "Control deck with the dump-node pump read a runaway up current").

The deck therefore runs the idle state first, with the dump loop closed. That point gives the idle noise spectrum, the leakage into vctrl, the control path's power and the idle values of vp and dump. The deck then holds vp and dump at those values through two noiseless resistors, which the control section drops from 1 TΩ to 1 mΩ, and runs the remaining points in that held state:

- up alone on, which gives the up current as it starts a pulse
- down alone on, which gives the down current
- both on, which gives the on-state noise spectrum

Newton iteration finds every one of these points at tt, ss and ff, so the 20 ns transient that the deck keeps as a fallback (`optran`) is not used. The held up and down currents agree within 0.1% at every corner, which confirms that the held state is the idle balance.

| Corner | vctrl (V) | dump, idle (V) | vp, idle (V) | Up, held (µA) | Down, held (µA) |
|---|---|---|---|---|---|
| tt | 0.3448 | 0.3468 | 0.3725 | 45.41 | 45.38 |
| ss | 0.3259 | 0.3266 | 0.3436 | 50.89 | 50.87 |
| ff | 0.3491 | 0.3520 | 0.4003 | 44.05 | 44.01 |

These figures come from bench jitter's control deck (schematic, run of dcb16c8).

### Gating

The pump conducts into vctrl only during the reset overlap of each reference cycle. benches/jitter_overlap.spice measures the overlap with the detector, pump, filter, presets and V-to-I, the reference and feedback rising together through 1 kΩ with 15 ps edges, from up and dn above VDD/2. The pump's switched noise, the on-state PSD less the idle one, is gated by a train of pulses of duty d = overlap × f_ref (`noise.gated_psd`). Near the offset it is scaled by d², and harmonic n of the pulse train, with the power d²·sinc²(n·d), folds the switched PSD at n·f_ref down onto the offset. For a white PSD the fold adds up to d − d². The control deck's noise analyses therefore run from 10 kHz to 100 GHz at 40 points a decade. At tt the switched current noise is flat at 1.6·10⁻²² A²/Hz from 3 to 100 MHz, 1.3·10⁻²² A²/Hz at 1 GHz and about 2·10⁻²³ A²/Hz above 20 GHz (bench jitter, tt, schematic, run of dcb16c8). The filter resistor's share of the idle current is its thermal noise 4kTR through R and C1, and the rest is the presets and the pump's idle state.

### What the pump term includes

The pump and bias term is the drain noise of the up source (Npu1, Npu2) at the idle gate voltage, of the down source (Nnu1, Nnu2), of the four switches, and of the trim legs, mirror and bias cell as they reach the down source. It treats these sources as independent and leaves out the amplifier, whose output is held.

The held analysis differs from lock in two ways, and they pull in opposite directions:

- Below the dump loop's bandwidth the amplifier makes the up current follow the down current, so the down source's noise and the bias noise in it appear in the up current too and cancel in the current that reaches vctrl. The up source's own low-frequency noise is cancelled the same way. Taken as independent, these sources give an upper bound on their share at low offsets.
- The amplifier's own noise on vp reaches vctrl through the up source's gm during each overlap. The hold takes it, so it is not in the estimate.

Both effects are a fluctuation δvp of the gate, so the current at lock is the held one plus gm·δvp, where δvp is vp's noise in the idle state with the dump loop closed. The control deck reads that noise with `.noise` of vp at the idle point, and gm with `.noise` from the vp hold to vctrl at the held point with both switches on. The bench gates and shapes gm²·S_vp as it does the held term and reports its share as `jitter.pump_gate_ps`. Below 1 MHz the gate term equals the held switched PSD (3.9·10⁻²¹ A²/Hz at 10 kHz and 2.0·10⁻²² A²/Hz at 1 MHz at tt), as it must if the loop cancels the held noise there. Near 100 MHz it rises to 1.3·10⁻²¹ A²/Hz at tt, which is the amplifier's noise where the loop no longer corrects it.

| Corner | Pump and bias, held (ps) | Gate term gm²·S_vp (ps) | Bound on the pump term (ps) | Bound on the jitter (ps) |
|---|---|---|---|---|
| tt | 0.30 | 0.16 | 0.46 | 2.44 |
| ss | 0.29 | 0.13 | 0.42 | 2.86 |
| ff | 0.32 | 0.24 | 0.56 | 2.76 |

The two terms are correlated, so the pump term at lock is at most their sum, whatever the correlation, and the jitter is at most the root sum of squares with that sum in place of the held term. The bench reports that bound as `jitter.rms_bound_ps`. It changes the jitter by 0.04 ps or less at every corner, and `jitter.rms_ps` carries the held term alone. The charge that the switches inject at each edge repeats every cycle, so it gives a reference spur and is not part of the noise.

## Loop

Icp is the smaller of the held up and down currents, because the loop settles on that side, and Kvco the slope of the quadratic at the lock voltage. The sampled model's response to a reference step (`model.phase_response`), differenced and transformed at the reference edges, gives the loop's error transfer |E/Φ|² up to half the reference frequency (`noise.error_transfer`). Above 125 MHz the continuous-time |1/(1 + G)|² is used. The ring's and the V-to-I's phase noise are multiplied by |E/Φ|². A noise current into vctrl is first turned into free-running phase through the filter's impedance Z and the ring's gain, |Z·Kvco/f|², and then multiplied by |E/Φ|², which makes it low-pass with a flat in-band value of (2π·N/Icp)².

The jitter is σ_t = √(∫ S_φ df)/(2π·f_0) from 1 to 100 MHz, integrated as a power law between the 51 points of the grid (10 per decade from 10 kHz to 1 GHz).

## Results

Every figure below is an estimate from simulated sensitivities and device noise, from bench jitter at the corner named, on the schematic netlists (transistors, ideal R and C), run of dcb16c8 with `signoff sim signoff/clamon.toml jitter --corner tt,ss,ff -j 2`. A figure for one source is the jitter that source alone would give, and the sources add as squares.

| Figure | tt | ss | ff |
|---|---|---|---|
| `jitter.rms_ps`, 1 to 100 MHz (row jitter, at most 4 ps) | 2.41 | 2.84 | 2.72 |
| ring starving devices (Nphp, Nnfp), ps | 1.05 | 1.33 | 1.09 |
| ring switches and keepers, ps | 0.67 | 0.93 | 0.54 |
| V-to-I, with the presets' loop-mode switch, ps | 1.94 | 2.24 | 2.33 |
| pump and bias, gated, vp held, ps | 0.30 | 0.29 | 0.32 |
| `jitter.pump_gate_ps`, amplifier's gate noise, not in the total | 0.16 | 0.13 | 0.24 |
| `jitter.rms_bound_ps`, with the pump term bounded | 2.44 | 2.86 | 2.76 |
| filter resistor, ps | 0.62 | 0.58 | 0.62 |
| presets and pump idle, ps | 0.001 | 0.002 | 0.001 |
| L(1 MHz), dBc/Hz | −101.1 | −98.1 | −102.3 |
| `jitter.fom_db` | −232.8 | −232.5 | −230.4 |
| `jitter.fom_power_mw` | 0.903 | 0.692 | 1.243 |
| ring power (kick run), mW | 0.706 | 0.522 | 0.996 |
| Icp at lock, µA | 45.4 | 50.9 | 44.0 |
| reset overlap, ps | 49.4 | 69.5 | 36.1 |
| vctrl leakage with the pump idle, nA | 0.08 | 0.07 | 0.09 |
| `sim_cpu_min` | 4.20 | 3.97 | 5.72 |

The row jitter is met at every corner, and the worst corner is ss at 2.84 ps. The bound on the pump term in the control path section raises it to 2.86 ps at most. The stretch row (at most 3 ps) is under 3 ps at every corner in this run, but these figures read low (Kick schedule below), and with evenly sampled kicks ss reads 3.03 ps, so the stretch is missed at ss. It is printed and gates nothing. At ff the V_hi ring run reruns at a 2 ps step (doc/failures/jitter-fast-corner-step.md).

The figure of merit is 10·log10((σ_t/1 s)²·(P/1 mW)), with P the ring's power and the control path's power as this bench measures them. The ring's power is the mean supply power of the ring, its V-to-I and its band switches over the quiet cycles of the kick run. The control path's power is the supply power of the pump, bias cell and presets at the control deck's idle point. The divider, buffers and monitor are not in P, so the figure is not the whole IP's.

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot is drawn by `make jitter-plot` from the tt run's phase_noise.csv (bench jitter, tt, schematic, run of dcb16c8). It shows each source's contribution to L(f) and the total, with the integration band shaded.

### What dominates

The V-to-I is the largest source at every corner, 65% of the jitter power at tt (62% at ss, 74% at ff). The ring's starving devices come next (19% at tt), then the ring's switches and keepers (8%), the filter resistor (7%) and the pump and bias (2%). The ring's own devices and the V-to-I are inside the loop's oscillator, so their noise is high-passed and peaks at 4 to 5 MHz, below the crossover and inside the integration band. The pump and bias noise is low-passed and flat below the crossover, and the filter resistor's, which the series C1 blocks at low offsets, peaks near 5 MHz.

Within the V-to-I, a `.noise` run of the probe with a per-device summary, made once outside the bench on the tt control deck (10 kHz to 1 GHz), puts the diode-connected devices Npd and Nnd and the mirror Npm first, then the resistors R0 and Ra, then the presets' loop-mode transmission gate and the input device Nin.

### Levers

The row is met with the ring as it is, so the ring was not changed for it; the stretch is missed at ss (Kick schedule below). The control path is a small share, so the pump's noise is not a lever. The V-to-I is the one source worth working on, through its diode-connected devices and its mirror.

## Checks of the method

The ISF's scale and sign are checked at every corner by the ring gain that it predicts through the starving devices' gm (table above). The sign agrees at every corner, and the scale within 5% at ff, 10% at ss and 20% at tt.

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

Not included: the pump amplifier's own noise on vp (bounded in the control path section), the reference's own noise, the detector's timing noise, the divider, the output buffer, the monitor's phase buffers, the band switches, the tap inverters and supply noise. The V-to-I's noise enters through the cycle's mean of ISF times gm alone, so its white noise near the ring's harmonics is left out. The ring's eight half-stages are taken as equal, although only stage 0's ph4 tap drives the output buffer, and only ph0 and ph4 drive the reference path.

The unit tests (tests/test_noise.py, tests/test_bench_jitter.py) hold the measurement code to known answers: kick shifts recovered from synthetic edges with a drift and a glitch, the ring formula against L = Γ_rms²·S_i/(2·q_max²·(2πf)²) and against the variance growth of a random walk, the gating, the loop transfers against the model's crossover, the integration of a 1/f² and a flat PSD against their closed forms, the figure of merit, the control section's switch states and holds at each analysis, and the band search and trim replica on the tt ring.

## Cost

The bench takes 5 to 7.3 CPU-minutes of simulation a corner, within the budget of 20. The kick run is about two thirds of it and the ring at V_mid in every band most of the rest. A run costs in proportion to its time points, because device evaluation takes nearly all of its time. In the tt kick deck cut to its first 4 ns, ngspice's own count gave the device load 91% of the analysis time at 3.5 Newton iterations a time point, and the matrix solve 1%. KLU in place of the sparse solver gained nothing measurable.

The ring deck saves only the vectors that the bench writes. Every figure and the kick run's waveform stay identical at every corner, and in the 4 ns piece the time outside the device load and the solve fell from 4.8 to 3.6 s of 59 s. That is about 2% of a ring run and less than the spread of this machine, on which the unchanged bench took 6.30 and 5.47 CPU-minutes at tt an hour apart.

| Run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `sim_cpu_min` | 5.47 | 5.84 | 5.05 | 4.96 | 5.13 | 5.92 |
| kick run (s) | 227 | 248 | 228 | 225 | 190 | 214 |
| ring at V_mid in every band (s) | 56 | 49 | 39 | 36 | 67 | 90 |
| rings at V_lo and V_hi (s) | 20 | 31 | 19 | 20 | 22 | 27 |
| fixtures, control deck and overlap run (s) | 27 | 26 | 18 | 17 | 22 | 18 |

The table comes from bench jitter alone at one corner at a time (schematic), before and after the change (e363c44 and bd37b7f), on a machine at a load average of about 9 on 8 cores. The run times are the wall times of each deck, which about equal their CPU time. Both versions take the same time points, for example 21092 in the kick run and 3630 in the ring at V_mid at tt, and at ff the ring at V_mid and at V_hi collapse at 4 ps and rerun at 2 ps in both.

### Kick schedule

The kick run was not shortened, because every shorter schedule moved the ISF. The runs below also show that the bench's own schedule samples the ISF unevenly at tt and ss, so its figure there is not the better estimate. The first row below is the bench's own run at tt. Each other row is the kick run alone at the same lock point (band 12, trim 4, 0.34478 V), with the rest of the estimate made as the bench makes it (schematic). The CPU column is the kick run's own, on a machine whose speed moved by up to a fifth between runs, so the time points are the better measure.

| Kick run | Time points | CPU (min) | Fit residual (fs) | Ring gain from the ISF (GHz/V) | Ring switches and keepers (ps) | `jitter.rms_ps` |
|---|---|---|---|---|---|---|
| the bench, 1.517 cycles apart, 8 start-up cycles, 1 ps, reltol 1e-4 | 21092 | 4.6 | 3.7 | 4.26 | 0.67 | 2.40 |
| 1.017 cycles apart | 15192 | 3.1 | 2.6 | 5.31 | 0.66 | 2.89 |
| 0.817 cycles apart, 5 start-up cycles | 12232 | 2.7 | 5.8 | 4.91 | 0.61 | 2.67 |
| 2 ps maximum step | 10957 | 2.5 | 4.3 | 4.25 | 0.83 | 2.39 |
| 4 start-up cycles | 20292 | 4.1 | 8.9 | 4.35 | 0.69 | 2.42 |
| 5 start-up cycles, reltol 1e-3 | 20488 | 4.1 | 7.3 | 4.34 | 0.68 | 2.42 |

The kicks are timed by the nominal period of 200 ps, while the ring runs 0.18% fast at tt and 0.22% at ss. Over the 91 cycles of kicks they slip by 0.16 cycle at tt and 0.20 at ss, so the 20 kicks on one node fall with gaps from 0.008 to 0.105 cycle instead of 0.05. At ff, where the ring runs 0.03% fast, the gaps stay between 0.042 and 0.060 cycle. With kicks 1.017 cycles apart the gaps are 0.016 to 0.064 cycle at tt and ss, and the ring gain from the ISF agrees with the measured one (5.31 against 5.31 GHz/V at tt, 4.01 against 3.93 GHz/V at ss), while the jitter rises to 2.89 ps at tt and 3.03 ps at ss, which is above the stretch row. At ff, where the bench's gaps are already even, the closer kicks moved the ring gain from the ISF from 6.06 to 6.22 GHz/V (6.38 measured) and the jitter from 2.71 to 2.79 ps. These figures come from the kick run alone at the bench's lock point of each corner, as in the table. The ISF has sharp peaks near the crossings, so the estimate follows the phases at which they are sampled. The bench still runs the old schedule and prints its figures. The evenly sampled estimate (2.89, 3.03 and 2.79 ps) still meets the 4 ps row at every corner. It misses the 3 ps stretch at ss, and `signoff/pending` lists that until the kick schedule follows the ring's own period and the ISF's scale check is redone.

The runs at V_lo and V_hi keep their 8 start-up cycles. At ss the ring still runs 0.25% slow 4 cycles after its start, and a shorter run would save about 4 s a corner while moving the lock voltage and with it the kick phases.
