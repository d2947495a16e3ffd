# Pump under mismatch

The detector, pump, bias and presets decide two figures that device offsets move. An up current unequal to the down current turns the reset overlap into a static phase error, and the ratio of the pump unit to the preset current sets the crossover after trim, because the gain trim holds G·(I_unit/I_pre)·(R/R_rep) constant and not the mirrors behind it. Every device of pfd, cp, bias and presets carries a threshold offset of 15 mV sigma in these runs, drawn by `clamon.mismatch`. The reference buffers, the filter and the ring's V-to-I stage that load the blocks carry none.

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

The deck holds the solver to short steps only around the edges. A source with a corner every 5 ps from 10 ps before to 150 ps after each rising edge (60 ps after each falling edge) and every 20 ps over the supply ramp sets the time points, and the maximum step elsewhere is 50 ps. On the seed-free copy at tt this moved the static error by 0.08 ps against a run at a fixed 1 ps step (8.32 and 8.24 ps). Gear integration is used, because a run at ss lost its step on a falling edge with trap and with gear before the falling edges were added to the grid.

### Model bench

The model bench measures the same cells at its own corner, because no bench reads another's results (deck benches/model_pump_mismatch.spice, `clamon.loop_mismatch`). Twenty copies of bias, pump and presets, again with seed 1, sit on vctrl held at VDD/2 through an ammeter each. Codes 8, 4, 2 and 3 are set in turn, each with down held on for 10 ns (30 ns for the first, after the supply ramp), and V_lo and V_hi are read from the presets. The up legs are taken equal to the down legs, because between pulses the pump's amplifier sets the up current equal to the down current on the dump node, and held on alone the up current runs away. Bench pump_mismatch measures the two in pulsed operation. The smallest leg is code 3 less code 2. A current that moves by more than 2% over its last 4 ns fails the run. The deck forces short steps over the start-up and after each change and allows 100 ps elsewhere. A seed-free copy runs alone in the same deck.

For each N the band and lock point are those of the seed-free calibration, because the ring has no offsets. A copy's trim code comes from the ring gain that the logic measured without mismatch, scaled by the copy's preset span in ring frequency, through the logic's own arithmetic (G·N + D divided by 2D, with G read from rtl/gain_trim.sv). The bench fails if that arithmetic does not give the logic's own code without mismatch. The copy's pump current is the seed-free table at that code and lock point, scaled by the copy's current over the seed-free current summed over the legs that the code turns on, up and down apart.

| Figure | Row |
|---|---|
| `model.bw_min_mismatch_mhz` | bandwidth_low_mismatch, at least 6 MHz |
| `model.bw_max_mismatch_mhz` | bandwidth_high_mismatch, at most 12 MHz |
| `model.pm_min_mismatch_deg` | phase_margin_mismatch, at least 55° |
| `model.clamped_copies` | none; a clamp prints 0 MHz, 1000 MHz and 0° |

The run folder keeps model_mismatch.csv, one line per N and copy.

## Circuit

The mirrors that set the pump-to-preset ratio are degenerated with the kit's ideal resistors, which carry no offset and scale with res_scale on both sides of each mirror.

| Cell | Mirror | Degeneration |
|---|---|---|
| cp | reference diode and trim legs | 5 kΩ under the diode and 4.5 kΩ/weight under each leg, 50 mV at I_b |
| presets | preset diode, V_hi source, V_lo mirror | 10 kΩ each, 0.1 V at I_b |
| bias | reference diode Nn1 and the ib_cp and ib_pre copies | 10 kΩ each, with 10 kΩ added under R1 so that R1 still sets I_b |

R1 is 7 kΩ, which brings I_b back to 10.9 µA at tt with the added resistors. Bench bias gives 10.9, 8.4 and 13.7 µA at tt, ss and ff (10.2, 10.1 and 10.8 µA for the first cut), so I_b now follows the corner's resistors more, which the trim absorbs, and the presets step by 100.6, 90.4 and 104.1 mV.

The pump's own sources (the pump diode, the down source, the up source and both halves of the replica) are not degenerated. With 2 kΩ under each (attempt 3) up against down matched to 11.5% at ss, but the drops left the upper trim codes no headroom: at ss code 12 gave only 1.20 times code 6 (56 against 46 µA), so a copy with a low I_b could not reach its current, and the planted pump fault, which doubles every trim leg, raised the crossover at ss to 9.99 MHz only and was no longer caught. Without that degeneration code 12 gives 1.70 times code 6 at ss (doc/failures/pump-degeneration-headroom.md).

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

## Results

The table gives the circuit of attempt 3 without the pump sources' degeneration, the product before attempt 4. The record Pump under mismatch, attempt 4 gives the figures of the dump-node pump.

The final circuit at the three corners, 20 copies with seed 1 on the schematic netlists, each figure from `signoff sim` of its bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump_mismatch.static_error_ps | 36.8 | 28.9 | 37.8 |
| pump_mismatch.static_error_free_ps | 8.4 | 8.2 | 8.2 |
| pump_mismatch.updown_max_pct | 61.0 | 35.3 | 84.0 |
| pump_mismatch.ratio_low_pct / ratio_high_pct | −30.4 / +78.5 | −18.7 / +42.3 | −46.0 / +128.6 |
| pump_mismatch.trim_clamped | 2 | 0 | 2 |
| pump_mismatch sim_cpu_min | 3.98 | 3.81 | 4.50 |
| model.bw_min_mismatch_mhz / bw_max_mismatch_mhz | 4.14 / 12.88 | 4.24 / 12.20 | clamp (3.64 / 15.85 over the other copies) |
| model.pm_min_mismatch_deg | 58.6 | 58.2 | clamp (46.3 over the other copies) |
| model.clamped_copies | 0 | 0 | 10 (copy 2, at N = 11 to 20) |
| model.bw_min_mhz / bw_max_mhz, without mismatch | 8.93 / 9.58 | 7.31 / 9.41 | 8.76 / 9.54 |
| model.pm_min_deg / lock_time_us, without mismatch | 62.6 / 2.66 | 62.1 / 2.94 | 59.7 / 2.66 |
| model sim_cpu_min | 6.46 | 6.73 | 9.20 |

The fault tests/faults/pump_mirror_fins.patch, planted in a copy with the final circuit, gives bw_max_mhz of 17.60, 15.11 and 17.79 MHz at tt, ss and ff (bench model, `signoff sim` on the patched copy), so bandwidth_high still catches it at every corner.

Bench settle, rerun without mismatch on the final circuit (`signoff sim`, code 8), meets every row: static_phase_error 3.08, 7.11 and 1.48 ps, lock held within 3.62, 7.64 and 1.95 ps, spur −64.8, −71.6 and −61.2 dBc and agreement 5.6, 9.0 and 1.6% at tt, ss and ff, in 3.55, 7.29 and 2.98 CPU-minutes. The first cut's CI run gave 3.02, 7.80 and 1.90 ps of static error. Bench pump (code 8 from a 10 µA bias source, no mismatch) keeps up within 1.1, 7.3 and 1.0% of down over the window and the reset width at 45.0, 63.0 and 33.2 ps at tt, ss and ff, the same widths as before, in 2.1, 2.3 and 2.3 CPU-minutes.

The static error and the bandwidth under mismatch miss their rows, which stay in signoff/pending with these figures. The pump's own sources set up against down, as in the first cut, so the static error is barely better than the first cut's 38.7 ps at tt. The degenerated bias copies, presets and trim legs narrow the pump-to-preset ratio from −27% to +168% to the figures above. At tt the two copies that fall below 6 MHz have preset spans within 11% of the seed-free one, so the pump's own mirrors set their ratio, while the copies with a low I_b (spans 55 to 72% below) stay within the limits at trim codes 8 to 15.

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
