# Pump under mismatch

The detector, pump, bias and presets decide two figures that device offsets move. An up current unequal to the down current turns the reset overlap into a static phase error, and the ratio of the pump unit to the preset current sets the crossover after trim, because the gain trim holds G·(I_unit/I_pre)·(R/R_rep) constant and not the mirrors behind it. Every device of pfd, cp, bias and presets carries a threshold offset of 15 mV sigma in these runs, drawn by `clamon.mismatch`. The reference buffers, the filter and the ring's V-to-I stage that load the blocks carry none.

The pump now matches its up current to its down current by feedback on the output devices themselves (attempt 4), and the detector's reset overlap follows the pump's switches (attempt 5). Together they meet row static_error_mismatch at every corner. The crossover under mismatch still misses rows bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch, which stay in signoff/pending (see Findings).

## Benches

### pump_mismatch

Bench `pump_mismatch` (`python -m clamon pump_mismatch`, deck benches/pump_mismatch.spice) runs 20 copies of detector, pump, bias and presets in one ngspice session with seed 1, so copy k is the k-th draw of that session. Each copy has its own reference buffers on ref and fb through 1 kΩ, the filter cell on vctrl, and the presets in loop mode with the V-to-I stage on vc, as in the IP. vctrl starts at VDD/2 and the filter holds it there within a few millivolts.

Each copy runs at the trim code that the gain trim would choose for it. The bench first calibrates the seed-free ring at N = 20 as the logic does (`clamon.calibration`): the band search at V_mid, then the ring at V_lo and V_hi of the corner's presets in the band found, and the code from the logic's arithmetic. The ring carries no offsets, so with mismatch the ring gain D between the presets scales with the copy's V_hi − V_lo. A short run of the same deck, which draws the same offsets, gives each copy's preset span, and the copy's code is (G·N + D')//(2D') with D' = D·span/span_free, as the logic computes it. A code outside 1 to 15 is a clamp, which the logic flags. The bench then runs that copy at 15 or 1 and prints the number of clamps.

After 60 ns of start-up, which the dump loop of a copy with a low bias current at a high trim code needs, ref and fb arrive together, then fb 30 ps late and then 30 ps early, one reference cycle each. The charge into vctrl over each cycle (from 1 ns before the reference edge, 4 ns long) gives:

| Figure | Meaning |
|---|---|
| `pump_mismatch.static_error_ps` | largest magnitude over the copies of q0/I_dn for a positive q0 and q0/I_up for a negative one, with I_up = (q_lead − q0)/30 ps and I_dn = (q0 − q_lag)/30 ps |
| `pump_mismatch.static_error_free_ps` | the same for the seed-free copy |
| `pump_mismatch.updown_max_pct` | largest \|I_up − I_dn\| over their mean |
| `pump_mismatch.ratio_low_pct`, `ratio_high_pct` | lowest and highest min(I_up, I_dn)/trim over (V_hi − V_lo)/(10 kΩ·res_scale), against the seed-free copy |
| `pump_mismatch.trim_clamped` | copies whose trim clamps |

The static error is the phase at which the cycle's net charge is zero, leakage and switching charge included. At lock only one current acts, the one that cancels q0, so the error is q0 over that current and not over the mean. Where the reset overlap sets q0, it is the smaller current, and the model takes the smaller current as the detector's gain for the same reason. The ratio leaves out the rounding of the trim, which the model bench includes.

The deck holds the solver to short steps only around the edges. A source with a corner every 5 ps from 10 ps before to 150 ps after each rising edge (60 ps after each falling edge) and every 20 ps over the supply ramp sets the time points, and the maximum step elsewhere is 400 ps. On the seed-free copy at tt the grid moved the static error by 0.08 ps against a run at a fixed 1 ps step (8.32 and 8.24 ps), with 50 ps as the maximum step. Gear integration is used, because a run at ss lost its step on a falling edge with trap and with gear before the falling edges were added to the grid.

### Model bench

The model bench measures the same cells at its own corner, because no bench reads another's results (deck benches/model_pump_mismatch.spice, `clamon.loop_mismatch`). Twenty copies of bias, pump and presets, again with seed 1, sit on vctrl held at VDD/2 through an ammeter each. Codes 8, 4, 2 and 3 are set in turn, each with down held on for 10 ns (15 ns for the first, after the supply ramp), and V_lo and V_hi are read from the presets. The up legs are taken equal to the down legs, because between pulses the pump's amplifier sets the up current equal to the down current on the dump node, and held on alone the up current runs away. Bench pump_mismatch measures the two in pulsed operation. The smallest leg is code 3 less code 2. A current that moves by more than 2% over its last 4 ns fails the run. The deck forces short steps over the start-up and after each change and allows 100 ps elsewhere. A seed-free copy runs alone in the same deck.

For each N the band and lock point are those of the seed-free calibration, because the ring has no offsets. A copy's trim code comes from the ring gain that the logic measured without mismatch, scaled by the copy's preset span in ring frequency, through the logic's own arithmetic (G·N + D divided by 2D, with G read from rtl/gain_trim.sv). The bench fails if that arithmetic does not give the logic's own code without mismatch. The copy's pump current is the seed-free table at that code and lock point, scaled by the copy's current over the seed-free current summed over the legs that the code turns on, up and down apart.

| Figure | Row |
|---|---|
| `model.bw_min_mismatch_mhz` | bandwidth_low_mismatch, at least 6 MHz |
| `model.bw_max_mismatch_mhz` | bandwidth_high_mismatch, at most 12 MHz |
| `model.pm_min_mismatch_deg` | phase_margin_mismatch, at least 55° |
| `model.clamped_copies` | none; a clamp prints 0 MHz, 1000 MHz and 0° |

The run folder keeps model_mismatch.csv, one line per N and copy.

## CPU time

Bench pump_mismatch takes the 400 ps maximum step where nothing switches, which is the settle before the first edge and the quiet part of each measured cycle, and its decks use KLU. The forced points around the edges and over the supply ramp are unchanged. The 20-copy run fell from 2383 to 1180 time points and the preset-span run from 386 to 272. The model bench's legs run is described under CPU time in the loop model document.

The table compares `signoff sim` of bench pump_mismatch on the commit before the change, in a second checkout, with the same bench after it. The runs were made within the same hour on the shared machine, so the ring runs of the calibration, which did not change, took 100 s of wall time before and 68 s after at tt.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| static_error_ps | 9.632 | 9.613 | 10.183 | 10.155 | 8.406 | 8.387 |
| static_error_free_ps | 4.958 | 4.942 | 4.442 | 4.416 | 5.093 | 5.077 |
| updown_max_pct | 3.48 | 3.45 | 8.88 | 8.87 | 2.52 | 2.66 |
| ratio_low_pct / ratio_high_pct | −47.17 / +100.06 | −47.16 / +100.05 | −32.56 / +57.80 | −32.55 / +57.79 | −62.31 / +180.69 | −62.36 / +180.85 |
| trim_clamped, trim, band | 2, 4, 12 | 2, 4, 12 | 1, 6, 14 | 1, 6, 14 | 2, 3, 9 | 2, 3, 9 |
| sim_cpu_min | 8.53 | 4.00 | 7.96 | 4.49 | 8.88 | 5.29 |

Every copy kept its trim code. A copy's static error moved by at most 0.05 ps, against the row's 20 ps, and its up and down currents by at most 0.13% at tt and ss and 0.51% at ff.

The 20-copy run at ff was also made at a 200 ps maximum step, at the same trims and outside signoff. Its static_error_ps of 8.391 ps lies between the 8.406 ps of the 50 ps run and the 8.387 ps of the 400 ps run, and its currents lie within 0.13% of the 50 ps run, so the longer step moves the row's figure by 0.02 ps and the currents by up to 0.5% at ff, which updown_max_pct shows (2.52, 2.59 and 2.66).

## Circuit

The mirrors that set the pump-to-preset ratio are degenerated with the kit's ideal resistors, which carry no offset and scale with res_scale on both sides of each mirror.

| Cell | Mirror | Degeneration |
|---|---|---|
| cp | reference diode and trim legs | 5 kΩ under the diode and 4.5 kΩ/weight under each leg, 50 mV at I_b |
| presets | preset diode, V_hi source, V_lo mirror | 10 kΩ each, 0.1 V at I_b |
| bias | reference diode Nn1 and the ib_cp and ib_pre copies | 10 kΩ each, with 10 kΩ added under R1 so that R1 still sets I_b |

R1 is 7 kΩ, which brings I_b back to 10.9 µA at tt with the added resistors. Bench bias gives 10.9, 8.4 and 13.7 µA at tt, ss and ff (10.2, 10.1 and 10.8 µA for the first cut), so I_b now follows the corner's resistors more, which the trim absorbs, and the presets step by 100.6, 90.4 and 104.1 mV.

Both dump switches of the pump drain to one node, dump. Between pulses the up source feeds only the down source through it, and the pump's amplifier holds dump at vctrl by driving the up source's gate, so the up current equals the down current by KCL and only the amplifier's offset remains, through the sources' output conductance. The replica branch is gone. Cdump (2 pF), Cc (1 pF) with Rz (15 kΩ) and Cp (0.1 pF) set the loop, as the record of attempt 4 gives. Held on alone, the up current runs away, so the benches that hold a switch on read the down current and take the up current equal to it, and bench pump_mismatch measures both in pulsed operation. The detector's reset NAND reads the switch gates themselves and its path has no added delay (attempt 5), which gives an overlap of 29.4, 40.6 and 21.8 ps at tt, ss and ff (bench pump, code 8).

In the circuits before attempt 4, the pump's own sources (the pump diode, the down source, the up source and both halves of the replica) were not degenerated. With 2 kΩ under each (attempt 3) up against down matched to 11.5% at ss, but the drops left the upper trim codes no headroom: at ss code 12 gave only 1.20 times code 6 (56 against 46 µA), so a copy with a low I_b could not reach its current, and the planted pump fault, which doubles every trim leg, raised the crossover at ss to 9.99 MHz only and was no longer caught. Without that degeneration code 12 gives 1.70 times code 6 at ss (doc/failures/pump-degeneration-headroom.md).

## Attempts

Every figure below comes from 20 copies with seed 1 on the schematic netlists (transistors, ideal R and C). The runs marked harness ran the bench's own functions on scratch netlists through a small script, not through `signoff sim`.

| Attempt | Circuit | Run | static_error_ps | updown_max_pct | ratio low / high (%) | CPU (min) |
|---|---|---|---|---|---|---|
| 0 | first cut, trim 4 for every copy | tt, signoff sim | 29.2 | 47.1 | −30.8 / +213 | 3.6 |
| 0 | first cut, each copy's trim | tt, harness | 38.7 | 63.7 | −26.8 / +168 | 4.0 |
| 1 | bias copies, presets and trim legs at 0.1 V, pump sources at 1 kΩ, trim 4 | tt, harness | 28.2 | 36.6 | −25.1 / +122 | 3.4 |
| 2 | as 1, pump sources at 2 kΩ, each copy's trim | tt, harness | 23.8 | 29.3 | −21.8 / +88.0 | 4.2 |
| 2 | as above | ss, harness | 28.1 | 25.1 | −15.8 / +41.3 | 4.1 |
| 2b | as 2, pump sources at 4 kΩ | tt, harness | 19.1 | 18.5 | −18.6 / +42.9 | 4.2 |
| 2b | as above | ss, harness | 22.6 | 15.8 | −14.8 / +22.0 | 4.1 |
| 3 | bias as 1 with R1 at 7 kΩ, legs at 50 mV, pump sources at 2 kΩ | tt, harness | 22.2 | 26.7 | −22.5 / +47.2 | 3.8 |
| 3 | as above | ss, harness | 18.5 | 11.5 | −15.3 / +17.8 | 3.8 |
| 3 | as above | ff, signoff sim | 22.8 | 39.6 | −29.0 / +105.6 | 4.2 |
| final | as 3 without the pump sources' degeneration | tt, signoff sim | 36.8 | 61.0 | −30.4 / +78.5 | 4.0 |
| final | as above | ss, signoff sim | 28.9 | 35.3 | −18.7 / +42.3 | 3.8 |
| final | as above | ff, signoff sim | 37.8 | 84.0 | −46.0 / +128.6 | 4.5 |
| 4 | final with both dump switches on one node held at vctrl, replica removed, 60 ns start-up | tt, signoff sim | 13.7 | 1.6 | −47.2 / +100.0 | 6.6 |
| 4 | as above | ss, signoff sim | 14.5 | 7.0 | −30.9 / +62.5 | 6.5 |
| 4 | as above | ff, signoff sim | 11.8 | 3.8 | −63.8 / +179.0 | 6.7 |

Attempt 2b matched best but gave only 36 µA at code 8 and 22 against 29 µA (up against down) at code 4 at the top of the window at ss, so the trim lost its upper codes. Attempt 3 takes 2 kΩ in the pump and halves the legs' degeneration to leave the legs headroom, and moves R1 to bring I_b back to 10 µA. Its model bench gave 3.80, 5.09 MHz and a clamp as the lowest crossover at tt, ss and ff, and its pump could not carry the planted fault at ss (see Circuit), so the final circuit drops the pump sources' degeneration and keeps the rest.

Attempt 4 matches up and down by feedback on the output devices and meets the static error at every corner. Its copies hold other draws than the rows above, because the pump lost six devices, and the ratio still spreads as widely (record Pump under mismatch, attempt 4).

The rows of attempts 0 to 3 and of the final circuit were taken with the earlier formula, which divided the zero-offset charge by the mean of the two currents. Rows of attempt 4 divide it by the current that cancels it.

Attempt 5 makes the detector's reset overlap follow the pump's switches. Alone it brings the static error to 33.1, 23.0 and 46.0 ps at tt, ss and ff and the seed-free error from 8.2 to 5.0 ps, because the worst copy's up and down currents still differ by a factor of two. Together with attempt 4 it gives the figures under Results.

Attempt 6 makes the preset span with the pump's own currents and sets the trim from the smaller half-span. It meets the bandwidth and margin rows at ss and misses them at tt and ff through copies with a very low bias current, and it was not carried into the product. Attempt 7 keeps attempt 6 and makes the trim's 15 codes equal in ratio (1.22 a step, 16 to 1). Every copy that trims lands within 6.99 to 12.09 MHz, but copies with 0.09 to 0.16 of the seed-free current still clamp at every corner, because with the seed-free trim in the middle of the range the top code leaves room for only 3.6 to 6.6 times the seed-free current, and it was not carried into the product. The records Pump under mismatch, attempts 5, 6 and 7 give their figures.

Attempt 8 redraws the bias core, and attempt 9 makes the presets with the pump's own sources, steered through R_rep, sets the trim from the smaller half-span and makes the trim fifteen legs equal in ratio. Taken together onto every bench of the IP, they meet the three rows at tt, ss and ff with seed 1 and no clamped copy (7.11 to 9.74, 6.21 to 9.14 and 6.75 to 10.58 MHz, at least 57.4°), and on seeds 2 and 3 except 13.03 MHz at ff on seed 2. They were not carried into the product, because their operating point starts the settling run at ff slow, where bench settle misses model_agreement_settling, a shortfall of the pump in up-pulse acquisition that the landed pump shows too (records Pump under mismatch, attempts 8 and 9, and the failure note Up-pulse acquisition at ff).

## Results

The landed circuit (the pump of attempt 4 and the detector of attempt 5) at the three corners, 20 copies with seed 1 on the schematic netlists, each figure from `signoff sim` of its bench on the merged tree of 754b9ac with the detector of 48326c3, run with other simulations on the machine, so the CPU times read high.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump_mismatch.trim (seed-free, from the ring's calibration at N = 20) | 4 | 6 | 3 |
| pump_mismatch.static_error_ps | 9.63 | 10.18 | 8.41 |
| pump_mismatch.static_error_free_ps | 4.96 | 4.44 | 5.09 |
| pump_mismatch.updown_max_pct | 3.5 | 8.9 | 2.5 |
| pump_mismatch.ratio_low_pct / ratio_high_pct | −47.2 / +100.1 | −32.6 / +57.8 | −62.3 / +180.7 |
| pump_mismatch.trim_clamped | 2 | 1 | 2 |
| pump_mismatch sim_cpu_min | 7.27 | 7.09 | 7.58 |
| model.bw_min_mismatch_mhz / bw_max_mismatch_mhz | clamp | 4.11 / 13.24 | clamp |
| model.pm_min_mismatch_deg | clamp | 56.6 | clamp |
| model.clamped_copies (N and copy pairs) | 11 | 0 | 17 |
| model.bw_min_mhz / bw_max_mhz, without mismatch | 8.99 / 9.65 | 7.52 / 9.32 | 8.67 / 9.15 |
| model.pm_min_deg / lock_time_us, without mismatch | 62.6 / 2.93 | 62.3 / 2.94 | 59.6 / 2.66 |
| model sim_cpu_min | 6.72 | 6.99 | 8.57 |

The corrected figures of the product before these changes (commit 85f16c9, the same benches) were 52.97, 35.05 and 65.14 ps of static error, and a crossover under mismatch of 3.78 to 12.10 MHz at tt, 4.05 to 11.74 MHz at ss and a clamp at ff. With the formulas of the earlier landings, which divided the zero-offset charge by the mean current and took the mean as the detector's gain, the same circuit read 36.8, 28.9 and 37.8 ps and 4.14 to 12.88 MHz at tt.

The planted fault tests/faults/pump_mirror_fins.patch, regenerated for the pump of attempt 4, gives bw_max_mhz of 17.74 MHz at tt (bench model on a patched copy), so bandwidth_high_typical still catches it.

## Findings

The constant-gm core moves I_b far more than any mirror. With 15 mV on one device at a time the linear sum of the core's eight devices gives 51% sigma at tt, 28% at ss and 65% at ff for the first cut (DC operating points of 24 bias cells, each with one device offset), because the voltage across R1 is about 0.1 V and the core devices sit in moderate inversion. With the resistors of the final circuit it is 30%, 13% and 55%. The trim restores the pump current for any I_b, but a copy whose I_b falls to a third needs a code above 15 and clamps, as 2 of 20 copies do at tt and at ff in bench pump_mismatch (doc/failures/bias-core-mismatch.md). Variants with a 1-fin reference diode reached 5 to 10% sigma, but there Nn2 leaves saturation and R1 no longer sets the current, so they were not taken.

The pump's own mirrors set up against down. One device at a time at +15 mV (the pump of attempt 3 with 2 kΩ under its sources, 57 pumps each in an up-held and a down-held copy, code 2 at 23 µA, vctrl at VDD/2, tt, a 30 ns transient run by a script outside the benches) gives these largest shares, and a linear sum over the pump of 20.7% sigma for up against down and 17.7% for the pump against the presets:

| Device | Up (%) | Down (%) | Role |
|---|---|---|---|
| Nnu1, Nnu2 | | +8.7, +6.5 | down source |
| Nnr1, Nnr2 | +8.7, +6.5 | | replica nmos |
| Npu2, Npu1 | +8.2, +5.6 | | up source |
| Npr2, Npr1 | −7.9, −5.6 | | replica pmos |
| Nnd1, Nnd2 | −8.1, −6.3 | −8.1, −6.3 | pump diode, moves both and the ratio |
| Npl1b, Npl1a | +6.4, +4.1 | +6.4, +4.1 | trim leg of code 2 |
| Npb2, Npb1 | −5.4, −3.7 | −5.4, −3.7 | reference diode |

The amplifier, the switches and the always-on replica devices each move either current by less than 0.25%. At the trimmed current of about 44 µA the degeneration drop is twice that at code 2, so these shares are the larger end, and the final pump, which has no degeneration there, has larger ones. The pump's sources need a tenth of a volt or more of degeneration to match, which the window and the upper trim codes can't spare at 0.665 V with this topology (doc/failures/pump-degeneration-headroom.md).

The seed-free copy already has 8 to 9 ps of static error at the trimmed current in the final circuit, and had 11 to 12 ps in attempt 3 (doc/failures/pump-zero-offset-charge.md). It comes from the switching, not from leakage: the net charge of the aligned cycle lies within the 170 ps around the edges.

Under the landed circuit the crossover under mismatch is set by two things that no lever tried here removes together. The first is the ratio of the pump to the presets' own mirrors, which moves the crossover after trim by −47% to +181% (ratio figures above). Attempt 6 removes it by making the preset span with the pump's own currents, and then every copy whose current at the reference code lies within a factor of two of the seed-free one lands within 7.4 to 11.5 MHz at every corner. The second is the trim's range against the constant-gm core's spread: a copy whose bias current falls to 0.1 to 0.2 of the seed-free one needs a code above 15 and clamps, in every attempt. Attempt 7 makes the trim's codes equal in ratio on top of attempt 6, which removes the binary legs' own ratio error, but its 16 to 1 range still leaves the weakest copies clamped, and a weak up source whose share grows with the code takes one copy to 12.09 MHz at ff. The copies ask for 0.64 to 8.9 times the reference current over the three corners, so the next lever is a range placed low, with the seed-free trim near code 3 or 4, or a bias core with a smaller spread. Until both the span and the range are solved, the three bandwidth rows stay in signoff/pending.
