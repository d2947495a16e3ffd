# Pump under mismatch, attempt 4

Rows static_error_mismatch, bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch.

## Change

The lever is feedback on the pump's own output devices. Both dump switches now drive one node, dump: Npsw2 steers the idle up current into it and Nnsw2 draws the idle down current from it. The amplifier that held the replica node at vctrl now holds dump at vctrl by driving the up-source gate vp, with its inputs on dump where they were on the replica node. Between pulses the up source feeds only the down source, so KCL sets the up current equal to the down current in the output devices themselves. Only the amplifier's offset remains, through the sources' output conductance. The replica branch (Npr1 to Npr3, Nnr1 to Nnr3) is removed, which leaves the pump 51 devices.

| Part | Value | Reason |
|---|---|---|
| Cdump, dump to vss | 2 pF·cap_scale | puts the loop's crossover between the zero and the pole of Rz and Cp at every code |
| Cc, vdd to vpz | 1 pF·cap_scale | dominant pole |
| Rz, vpz to vp | 15 kΩ·res_scale | zero near 10 MHz, because dump integrates as vp does (failure note Dump loop ringing without a zero) |
| Cp, vdd to vp | 0.1 pF·cap_scale | slows the step that Rz passes, so long one-sided pulses keep the up current (failure note Up current kicked by long one-sided pulses) |

### Loop stability

One pump with its bias cell and presets, vctrl held by a source, ran 60 ns from zero and then took a 200 ps up pulse, a 200 ps down pulse, a 60 ps pulse on both, and 2 ns pulses up and down, 10 ns apart (a script outside the benches on the committed netlist, 0.15 fF wire load). The table gives dump against vctrl during the start-up, and the largest excursion of dump after each pulse (the kick) with the largest swing to the other side (the overshoot, as a share of the kick). Each is taken against a line fitted to dump over the 3 ns before the pulse, because dump still drifts slowly there.

| Corner | Code | vctrl (V) | dump − vctrl at 30 / 60 ns (mV) | 200 ps up: kick (mV) / overshoot (%) | 200 ps down | 2 ns up | 2 ns down |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.150 | −21.6 / +8.9 | −1.2 / 0 | +1.1 / 32 | −11.1 / 0 | +9.4 / 32 |
| tt | 1 | 0.350 | −4.3 / +4.9 | −1.2 / 0 | +1.2 / 53 | −11.9 / 0 | +9.5 / 56 |
| tt | 1 | 0.550 | −2.1 / +9.6 | −1.2 / 0 | +1.2 / 0 | −11.9 / 0 | +10.8 / 0 |
| tt | 15 | 0.150 | −74.2 / −19.6 | −8.5 / 3 | +8.9 / 11 | −69.7 / 16 | +76.2 / 3 |
| tt | 15 | 0.350 | −23.8 / −8.6 | −14.3 / 27 | +14.0 / 41 | −131.5 / 24 | +101.9 / 10 |
| tt | 15 | 0.550 | −56.6 / −35.3 | −15.1 / 1 | +14.6 / 7 | −145.9 / 1 | +94.5 / 29 |
| ss | 1 | 0.333 | −5.0 / +14.3 | −0.9 / 0 | +0.8 / 0 | −7.5 / 0 | +7.4 / 0 |
| ss | 15 | 0.150 | −114.3 / −54.9 | −4.1 / 0 | +4.2 / 65 | −42.0 / 0 | +42.2 / 48 |
| ss | 15 | 0.333 | −49.2 / −18.2 | −8.2 / 7 | +8.1 / 17 | −77.0 / 13 | +59.4 / 68 |
| ss | 15 | 0.515 | −86.6 / −56.3 | −8.7 / 0 | +8.5 / 23 | −84.4 / 0 | +64.0 / 30 |
| ff | 1 | 0.367 | +2.0 / +5.0 | −1.9 / 15 | +1.9 / 9 | −18.9 / 21 | +15.6 / 0 |
| ff | 15 | 0.367 | −9.4 / −4.9 | −24.8 / 37 | +24.3 / 37 | −214.1 / 25 | +90.5 / 44 |

Every response returns after one swing to the other side, without sustained ringing, at codes 1 and 15 over the window at every corner. The largest swings, 48 to 68%, follow the 2 ns down pulse at code 15 at ss, where vp slews to about 0.35 V and back. The zero leaves a slow closed-loop pole near it, so dump approaches its final offset over tens of nanoseconds after start-up, most slowly at code 15 (still 55 mV below vctrl at 60 ns at the window ends at ss). A copy with a low bias current at a high code is slower still, so bench pump_mismatch starts its pulses after 60 ns in place of 30 ns (copy 17 at trim 12 read an up current of −12.6 µA after 30 ns at tt).

A one-sided pulse takes one source off dump, which then moves by I·t/Cdump. Over the reset overlap at lock both sources leave dump together and it does not move. During acquisition the pulses are long, and the table gives the charge of a 250 ps up pulse over that of a 250 ps down pulse (same script):

| Corner | Code | Up over down charge, 250 ps pulses | Fall of vp within the up pulse (mV) |
|---|---|---|---|
| tt | 1 | 1.011 | 0.3 |
| tt | 8 | 1.013 | 3.5 |
| tt | 15 | 1.010 | 6.0 |
| ss | 1 | 0.990 | 0.0 |
| ss | 15 | 0.996 | 1.8 |
| ff | 1 | 1.005 | 0.9 |
| ff | 15 | 1.041 | 18.8 |

With the first compensation the same pulse gave 1.254 at code 8 at tt, and the model's agreement in bench settle missed its row.

### Benches

Held on alone, the up current runs away, because the amplifier then drives vp to a rail. The down current held on stays valid, because its gate is the diode nd and its drain sits on the held vctrl. The benches that hold a switch on now read the down current only and take the up current equal to it: the model's pump table (benches/model_pump.spice), the model's mismatch legs (benches/model_pump_mismatch.spice, now 10 ns a code after the first 30 ns), the pump state of benches settle and loop (`clamon.blocks.pump_state`) and the static run of bench pump, whose detector run now gives the up and down currents from the charge over 30 ps of lead and lag. A version that read the up current with both switches held on drifted by up to 3% a nanosecond at code 1 (failure note Up current read with both switches held on). Bench pump_mismatch measures both currents of every copy in pulsed operation, which shows the equality.

Bench jitter is not adapted. Its control deck reads the up current at an operating point with up on, and the pump's on-state noise at one with both on, where dump floats. Neither point represents lock with this pump, so its pump and bias share is not valid for this circuit, and the bench was not run.

The copies are not the same draws as in the earlier attempts. Every device of a copy takes the next agauss draw of the session, and the pump has six devices fewer, so copy k of seed 1 now holds other offsets in every cell.

## Result

Twenty copies with seed 1 on the schematic netlists, each figure from `signoff sim` of its bench on commit 3c98aa7, against the same benches on the product at 85f16c9.

| Figure | tt | ss | ff | Baseline tt / ss / ff |
|---|---|---|---|---|
| pump_mismatch.static_error_ps | 13.68 | 14.48 | 11.84 | 52.97 / 35.05 / 65.14 |
| pump_mismatch.static_error_free_ps | 8.22 | 7.43 | 8.24 | 8.38 / 8.16 / 8.19 |
| pump_mismatch.updown_max_pct | 1.58 | 7.01 | 3.83 | 61.0 / 35.3 / 84.0 |
| pump_mismatch.trim_clamped | 2 | 1 | 2 | 2 / 0 / 2 |
| pump_mismatch sim_cpu_min | 6.61 | 6.51 | 6.72 | 4.33 / 4.29 / 4.80 |
| model.bw_min_mhz / bw_max_mhz | 8.99 / 9.65 | 7.52 / 9.32 | 8.67 / 9.15 | the same |
| model.pm_min_deg | 62.6 | 62.3 | 59.6 | the same |
| model.lock_time_us | 2.93 | 2.94 | 2.66 | the same |
| model.bw_min_mismatch_mhz / bw_max_mismatch_mhz | clamp (3.45 / 14.68 over the other copies) | 4.11 / 13.24 | clamp (4.01 / 16.98 over the other copies) | 3.78 / 12.10, 4.05 / 11.74, clamp (3.08 / 15.32) |
| model.pm_min_mismatch_deg | clamp (55.6 over the other copies) | 56.6 | clamp (48.5 over the other copies) | 57.2 / 58.9 / clamp (42.3) |
| model.clamped_copies | 11 (copy 8, N = 10 to 20) | 0 | 17 (copies 6 and 8) | 0 / 0 / 9 |
| model sim_cpu_min | 7.38 | 8.67 | 10.49 | 8.84 / 9.27 / 10.85 |

The figures without mismatch do not move, because the model takes the smaller current as the detector's gain and the down current held on is the same as before. The baseline columns come from the same benches on 85f16c9, where a clamp prints 0 MHz, 1000 MHz and 0°, and the extremes over the other copies come from each run's model_mismatch.csv.

Bench settle (code 8, no mismatch) meets every row at the three corners. The tt run is on d9bc6d5 and the ss and ff runs on later trees, all with the devices of 3c98aa7.

| settle | tt | ss | ff |
|---|---|---|---|
| static_phase_error (ps) | 3.02 | 4.40 | 1.66 |
| lock_held, end_ps (ps) | 3.57 | 4.83 | 2.28 |
| spur_dbc | −64.9 | −70.4 | −60.8 |
| agreement_pct | 7.6 | 3.1 | 4.8 |
| icp_ua, the down current | 87.4 | 65.4 | 113.0 |
| sim_cpu_min | 4.83 | 5.13 | 4.87 |

With the first compensation (Cc 0.5 pF, Rz 20 kΩ, Cdump 1 pF, no Cp) the agreement at tt was 20.56% and missed its row. Bench pump at tt (code 8 from a 10 µA source, 2.56 CPU-minutes) gives 86.7 µA up against 88.4 µA down in pulsed operation (2.0%), a reset overlap of 44.8 ps and 6.48 ps of static error.

The planted fault tests/faults/pump_mirror_fins.patch, regenerated for this schematic, gives bw_max_mhz of 17.74 MHz at tt (bench model, `signoff sim` on a patched copy of d9bc6d5, 7.32 CPU-minutes), so bandwidth_high_typical still catches it.

The static error row is met at every corner: 13.68, 14.48 and 11.84 ps at tt, ss and ff against at most 20 ps, because up now matches down in every copy within 1.6, 7.0 and 3.8%, and what is left is mostly the switching charge that the seed-free copy already shows (7.4 to 8.2 ps). The bandwidth and margin rows stay missed, as they did with every earlier lever. The lever does not touch the ratio of the pump unit to the preset current, which still moves the crossover after trim from 3.45 to 16.98 MHz, and a copy whose preset span drives its trim code outside 1 to 15 clamps at tt and ff. The clamps come from the bias core and the presets, which the new draws place on other copies.
