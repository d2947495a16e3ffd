# Pump under mismatch, attempt 5

Row static_error_mismatch. The lever is the detector's reset overlap, which turns any difference between the up and down currents into charge at zero phase.

## Change

The reset now follows the pump's switches. The reset NAND of the detector reads up and dn, which are switch gates themselves. Up turns off the up side's dump switch (Npsw2) and dn turns on the down switch (Nnsw1), and each is the later of its side's two gate signals. The NAND therefore fires only once both switches have turned on, at whatever speed the corner gives their drivers. The path behind the NAND used to carry a deliberately slow 1-fin pull-up that stretched the overlap to 30 ps at ff. That delay is gone, and every gate of the path is sized to return the reset within one gate delay, so the overlap is the switch gates' swing plus the four gates of the loop.

The upb pass gate went from 4 to 2 fins to cut the switching charge. It loads upi less, so up rises about 3 ps sooner at tt (142.0 against 145.1 ps after the reference edge, detector deck of bench pump on scratch netlists) and the up side's dump switch turns off sooner, which evens the charge of the two sides. A pass gate of 1 fin left upb later than up and the transfer lost its linearity (failure note "Reset sensed ahead of the switch gates").

| Device (pfd) | Fins before | Fins after | Role |
|---|---|---|---|
| Npr3 | 1 | 4 | reset pull-up, no added delay |
| Nnr1, Nnr2 | 2 | 3 | reset NAND pull-down |
| Nnu1, Nnd1 | 2 | 4 | arming-node clear |
| Npu3, Npd3 | 3 | 5 | output pull-up against the keeper |
| Npu7, Nnu7 | 4 | 2 | upb pass gate |

The output switches in the pump are unchanged. With Npsw1 at 32 fins or Nnsw1 at 12 fins the seed-free charge at zero phase became −0.46 and −0.45 fC against −0.38 fC at tt (bench pump's detector deck on scratch netlists, code 8), so neither was taken.

## Result

The baseline is commit 85f16c9. Bench pump runs code 8 from a 10 µA bias source without mismatch, and bench pump_mismatch runs 20 copies with seed 1. Every figure in the table below comes from `signoff sim` on the schematic netlists, before and after.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pump.reset_ps | 45.0 | 29.4 | 63.0 | 40.6 | 33.2 | 21.8 |
| pump.charge_ratio_10_30 (1/3 when linear) | 0.3337 | 0.3347 | 0.3350 | 0.3365 | 0.3335 | 0.3351 |
| pump.sign_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| pump.q_zero_fc | −0.628 | −0.384 | −0.664 | −0.408 | −0.567 | −0.352 |
| pump.mismatch_max_pct (up against down) | 1.11 | 1.11 | 7.25 | 7.25 | 1.02 | 1.02 |
| pump sim_cpu_min | 3.14 | 3.24 | 2.39 | 2.89 | 2.78 | 2.81 |
| pump_mismatch.static_error_ps | 52.97 | 33.08 | 35.05 | 23.02 | 65.14 | 46.00 |
| pump_mismatch.static_error_free_ps | 8.38 | 5.06 | 8.16 | 4.99 | 8.19 | 5.03 |
| pump_mismatch.updown_max_pct | 61.0 | 64.4 | 35.3 | 42.3 | 84.0 | 90.7 |
| pump_mismatch.trim_clamped | 2 | 2 | 0 | 0 | 2 | 2 |
| pump_mismatch sim_cpu_min | 4.33 | 5.48 | 4.29 | 6.06 | 4.80 | 5.58 |

The transfer stays linear near zero at every corner. Phase offsets of ±3 ps, added to bench pump's detector deck and run on scratch netlists equal to the committed cells (outside `signoff sim`), give a charge per picosecond 1.008, 1.012 and 1.007 times that at ±30 ps at tt, ss and ff. At each corner the switch gates finish their swing just before the reset turns them back (at tt upb reaches 0.02 V and up 0.69 V 60 ps after the reference edge, and the turn-off starts about 2 ps later), so a shorter overlap would need faster switch drivers and not a shorter reset path.

Under mismatch the slope near zero moves with each copy's up-against-down imbalance, with either detector. In 20 copies with seed 1 at trim 4 at ff (bench pump_mismatch's deck with ±3 and ±10 ps added, run by a script outside `signoff sim`), the charge per picosecond at ±3 ps is 0.80 to 1.15 times that at ±30 ps with this detector and 0.77 to 1.21 times with the detector of 85f16c9, and 0.92 to 1.05 against 0.87 to 1.07 at ±10 ps. Every copy's charge rises with the phase over all seven offsets with both. The copies that read lowest carry more up than down current and those that read highest the reverse, which points to the imbalance and not to a dead zone, because a dead zone would lower every copy's reading. The shorter overlap narrows the spread. That run took 8.4 CPU-minutes for each detector.

Benches settle and jitter were run at tt only, without mismatch, and bench model was not run. The settle baseline is the CI run of 5520dff, whose settle bench and circuit are those of 85f16c9, and the jitter baseline is a `signoff sim` run with the detector of 85f16c9.

| Figure at tt | Before | After |
|---|---|---|
| settle, static_phase_error (ps) | 3.04 | 0.06 |
| settle, lock_held (ps) | 3.59 | 0.73 |
| settle, reference_spur (dBc) | −64.80 | −64.51 |
| settle, model_agreement_settling (%) | 2.44 | 1.12 |
| settle sim_cpu_min | 3.3 | 5.62 |
| jitter.rms_ps (estimate) | 2.513 | 2.489 |
| jitter.pump_bias_ps (estimate) | 0.463 | 0.308 |
| jitter.overlap_ps | 49.2 | 30.8 |
| jitter sim_cpu_min | 5.79 | 6.31 |

The pump's gated noise falls with the overlap, because its duty falls, and the ring and V-to-I terms, which are unchanged, still set the jitter. Every CPU time here after the change and the jitter baseline comes from a machine shared with other runs, so it reads higher than the CI run (the jitter baseline took 5.79 CPU-minutes against the CI run's 4.0 on the same circuit).

The static error falls by 29 to 38% and the seed-free error by about 39%, but the worst copy still misses the 20 ps of the row at every corner. At tt copy 1 carries 23.9 µA up against 46.7 µA down, so each picosecond of effective overlap costs it 0.95 ps of static error. Its 33.1 ps are about 10 ps of switching charge (the seed-free charge over its 23.9 µA) and 23 ps from about 25 ps of effective overlap. To reach 20 ps it would need an effective overlap near 11 ps, well under the 24 ps that up takes to swing from 0.1 to 0.69 V at tt. The row needs up matched against down as well, which this lever does not touch. The measured up-against-down spread rose by 3 to 7 points, with the static currents of bench pump unchanged, and was not studied further.
