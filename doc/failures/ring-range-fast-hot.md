# Slowest band misses 2.5 GHz at ff, hot and low supply

## What failed

The drift bench at ff (schematic) froze band 0 for N = 10 at −40 °C and 0.735 V, because even that band runs at 2.870 GHz at V_mid there. At 125 °C and 0.665 V the same band runs at 2.544 GHz at the bottom of the control window (0.15 V), so 2.5 GHz lies 1.74% outside the window and the loop can't lock at N = 10. No band does better, because band 0 is the slowest. The drift_reach row reads −1.74% at ff.

## Cause

The ring runs faster hot than cold at the bottom of the window. The V-to-I input (16-fin slvt over 3 kOhm) is in weak inversion at vc = 0.15 V, where its current rises with temperature. At ff band 0 makes 2.244 GHz at 0.15 V cold and 2.544 GHz hot, although the hot case also has the lower supply. At the top of the window the usual order returns (band 0 at VDD − 0.15 V makes 3.553 GHz cold and 3.277 GHz hot), so the window narrows hot from both ends. The sign-off corners never pair the fast process with 125 °C, so the vco bench's range_low (2.244 GHz at ff) does not show it.

## Fix

Ce1 in band_cap, the element that is switched in for band 0 alone, was raised from 1.671 fF to 3.300 fF, so no other band moves. The size was set with the ring's frequency taken as inversely proportional to its total capacitance. The vco bench at ff (schematic, before the change) gave 2.244 GHz for band 0 and 2.383 GHz for band 1 at 0.15 V, a step of 6.19%, so band 1 sees 27.0 fF of effective capacitance on each phase (Ce1 over the step).

A first size of 3.710 fF aimed at 2.375 GHz, 5% under 2.5 GHz, at ff, 125 °C and 0.665 V. It reached 2.376 GHz there (bench vco, schematic, sim_cpu_min 1.26) and drift_reach read 4.96% at ff. At the ss_rc_low crossing (ss, 125 °C, 0.665 V, res_scale = cap_scale = 0.8) the narrow window of the slow, hot ring left band 0 only 4.69% of overlap with band 1, which misses band_overlap (at least 5%, bench vco, schematic, sim_cpu_min 1.73). The two crossings pull Ce1 in opposite directions, so the size sits between them. From the two runs, 3.300 fF puts band 0 at about 2.41 GHz at ff_hot and near 6% of overlap at ss_rc_low.

The runs after the change to 3.300 fF (schematic) are listed below. range_low, range_high and band_overlap are met in every vco run. Band 0's overlap with band 1 is the smallest overlap of the ring in each run.

| vco run | Band 0 at 0.15 V | Band 1 at 0.15 V | Step | Band 0 overlap with band 1 | sim_cpu_min |
|---|---|---|---|---|---|
| tt | 1.561 GHz | 1.781 GHz | 14.1% | 23.9% | 1.44 |
| ss | 1.210 GHz | 1.394 GHz | 15.2% | 11.4% | 1.52 |
| ff | 2.118 GHz | 2.382 GHz | 12.5% | 34.2% | 1.98 |
| ff_hot (ff, 125 °C, 0.665 V) | 2.406 GHz | 2.698 GHz | 12.1% | 14.1% | 1.22 |
| ss_rc_low (ss, 125 °C, 0.665 V, passives −20%) | 2.018 GHz | 2.281 GHz | 13.0% | 5.9% | 1.27 |

The step follows cap_scale (1.0, 1.2 and 0.8 at tt, ss and ff), because the explicit capacitors scale with it and the device capacitance does not.

| drift run | N = 10, chosen cold | drift.margin_pct | sim_cpu_min |
|---|---|---|---|
| tt | band 3: 11.96% | 8.80 | 2.19 |
| ss | band 7: 11.73% | 5.23 | 1.52 |
| ff | band 0: 3.76% | 3.76 | 2.43 |

At ff band 0 is still the band chosen cold for N = 10 (2.713 GHz at V_mid), and hot its window runs from 2.406 to 3.105 GHz, so the loop can lock at 2.5 GHz with 3.76% to spare. The tightest cases at tt and ss use other bands, and their margins are within 0.1 point of the earlier runs (8.87% and 5.29%).

The switch Ns1 (2 fins) was not resized, and its on-resistance now works into an element twice as large. The bench frequencies follow the 1/C model within 0.1% at ff_hot, which suggests the switch does not limit the step. A V-to-I that stays in strong inversion at 0.15 V would remove the cause and give both crossings more room, but it changes every band's gain.
