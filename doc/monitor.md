# Monitor under mismatch

The monitor reads the ring phase at each reference edge with 32 arbiters. Each of the eight ring phases passes a phase buffer (phbuf, two inverters) onto a phase bus whose load is set by ld0 and ld1. Between each pair of adjacent buses an interpolator (interp) makes four summing nodes from weighted inverter pairs (4:0, 3:1, 2:2, 1:3), and arbiter k compares summing node k with node k + 16, its complement. The decoder in rtl/mon_decode.sv takes the end of the circular run of ones as the code. One code is 1/(32 f_out) wide, 6.25 ps at 5 GHz.

The specification holds the largest DNL over fixed mismatch seeds at ss to 0.75 LSB, before any correction, at 2.5 and 5.0 GHz (row dnl; row dnl_stretch asks for 0.5 LSB and gates nothing). Mismatch is 15 mV sigma on delvtrand of every device, whatever its size, so a larger device has the same threshold spread as a small one.

## Where an offset turns into time

Every device between a ring phase and the arbiter's decision moves the decision instant.

| Stage | How its offset becomes time | Spreads over |
|---|---|---|
| Phase buffer | A drive change of a few percent over the loaded bus edge moves that bus edge | the seven codes fed by that bus, so mostly INL |
| Interpolator pair | A drive change of the pair moves its own summing node over the node's slow edge | one code |
| Arbiter | Its input-referred offset over the slope of the difference it senses | one code edge |

The arbiter's offset turns into σ_t = σ_V / S, where S is the slope of the difference at the crossing. For a straight edge with a 10-90% time E the difference moves at 1.6 VDD / E, so σ_t = σ_V · E / (1.6 VDD). The input pair alone gives σ_V = √2 · 15 mV = 21 mV, which is 0.10 LSB at ss for an edge of 1.3 phase spacings (5.2 LSB), and 0.15 LSB for each code's width. Twenty seeds give 640 code widths, so the largest of them lies near 3.2 σ.

## Measuring the DNL

Bench interp_mismatch (`python -m clamon interp_mismatch`, clamon/bench_interp_mismatch.py) runs seeds 1 to 20 at the output frequency in SIGNOFF_FOUT_GHZ. The dnl rows name ss alone, and signoff runs the bench only there, so the bench exits with an error at any other corner instead of simulating. The load setting comes from N as in the logic. clamon/mismatch.py puts delvtrand = agauss(0, 15 mV, 1) on every device of phbuf, interp, refpath and arbiter, and each seed is written ahead of the corner's header.

The decision instant of each code is found in two decks per seed.

1. benches/interp_edges.spice runs the monitor with offsets on phbuf, interp and refpath. The ring phases come from pulse sources through 1 kΩ with 10-90% edges of a quarter period, every output carries a logic input, and the reference stays low so the arbiters only load the summing nodes. The monitor needs about three periods from a zero start to reach its running state, so the fourth period is read. With two periods one seed gave a double crossing at 2.5 GHz and the DNL at 5.0 GHz moved by 0.08 LSB. For each arbiter the bench finds where its input difference crosses zero on the rising and on the falling side, and the common level of the two inputs there.
2. benches/interp_offsets.spice holds the 32 arbiters with their own offsets. Each arbiter's inputs are held at the common level of its rising crossing with a differential input d, the clock fires, the inputs move to the falling crossing's level and the clock fires again. Six bisection steps on d from ±0.25 V, for all arbiters at once, give each arbiter's offset at both crossings within 4 mV.
3. An arbiter output turns on where its input difference rises through the rising-crossing offset and off where it falls through the falling-crossing offset, each taken as the crossing nearest the zero crossing, so that one just past the end of the period is still found. Every stretch between those 64 instants is decoded with the same bubble filter and run search as the logic (`clamon.monitor.decode`), which gives each code's width in the period.

DNL is each width in LSB minus one. INL is each code's lower edge against its place, about the mean, because the 32 codes span exactly one period. The bench prints each seed's worst DNL and INL as progress lines, with the DNL of the input crossings alone (zero offsets, which is the figure of review case L5), the rms of the arbiter offsets and the code widths.

| Figure | Meaning |
|---|---|
| `interp_mismatch.dnl_lsb` | largest DNL magnitude over every seed and code (rows dnl and dnl_stretch) |
| `interp_mismatch.inl_lsb` | largest INL magnitude over every seed and code |
| `interp_mismatch.dnl_inputs_lsb` | largest DNL magnitude from the input crossings alone, every arbiter offset zero |
| `interp_mismatch.missing_codes` | codes of zero width, summed over the seeds |
| `interp_mismatch.slew_ps` | mean 10-90% time of a straight edge with the slope that each arbiter input has where it is decided, over the seeds |

The slew is read from the slope and not from the 10% and 90% levels because some summing nodes stop short of them at 5 GHz. The static offset of an arbiter stands for its decision on a moving input, and the clock edge comes from a driver of refpath's sizes. The kickback of the arbiters into the summing nodes is that of a 1 kΩ source and not of the real node.

Run it with `signoff sim signoff/clamon.toml interp_mismatch`. The measurement code has its tests in tests/test_monitor_dnl.py.

## Attempts

Every figure below is from bench interp_mismatch at ss on the schematic netlists, 20 seeds at each frequency, unless a line says otherwise. Attempts 0 to 2 ran with seven bisection steps (within 2 mV), an eighth of an LSB as the largest step of the edge deck and a longer offset deck. The bench now takes six steps and a quarter LSB, which reads the first cut at 2.213 LSB at 2.5 GHz and 1.917 LSB at 5.0 GHz, with an INL of 1.741 and 1.872 LSB, in 9.0 and 8.8 CPU-minutes of simulation. That is 17.9 CPU-minutes at ss for both frequencies, within the 20 that one bench may take at one corner. Fine steps without mismatch come from the same edge deck without offsets at each corner (written 2.5 / 5.0 GHz).

| Attempt | Circuit | DNL 2.5 / 5.0 GHz | INL | Inputs alone | Arbiter offsets (rms a seed) | Slew | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| 0 | First cut | 2.209 / 1.907 | 1.763 / 1.893 | 1.116 / 1.243 | 29.8 to 76.9 mV | 85.7 / 49.0 ps | 14.3 / 14.5 |
| 1 | Capacitive interpolator, one arbiter for each phase pair | 0.735 / 0.707 | 0.640 / 0.542 | 0.487 / 0.489 | 14.2 to 27.9 mV | 99.6 / 44.1 ps | 7.1 / 7.2 |
| 2 | First-cut interpolator with the arbiters of attempt 1 | 1.09 to 1.83 / 0.98 to 2.09 a seed, seeds 1 to 10 | | 0.52 to 1.12 / 0.65 to 1.24 a seed | 40.0 to 99.3 mV | | stopped after 10 seeds |

Attempt 0 has four missing codes at 2.5 GHz and five at 5 GHz. The DNL of each seed lies between 0.85 and 2.21 LSB at 2.5 GHz and between 0.85 and 1.91 LSB at 5 GHz, and every seed misses 0.75 LSB at both frequencies.

Attempt 1 replaces the weighted inverter pairs by ideal capacitors of 4, 3, 2 and 1 units (1 fF × cap_scale) from one bus and 0, 1, 2 and 3 units from the next, each with a resistor of 100 kΩ / weight × res_scale across it, so every summing node is a compensated divider whose only active device is the phase buffer in front of it. The fixed bus capacitor goes, because the coupling capacitors load the bus, and the switched ones become 2.2 fF (ld0) and 4.5 fF (ld1). Arbiter k now compares phase k with phase k + 16 and drives m(k) from one side of its latch and m(k + 16) from the other, so 16 arbiters serve 32 codes, both latch sides carry the same load, and the input pair has 4 lvt fins against 1 fin in the latch. refpath's replica feeds its sensing inverter through the same 25 kΩ and 4 fF as a weight-4 node. The circuit is the commit "Monitor attempt 1" in the history of this branch. Its worst seed reads 0.735 LSB at 2.5 GHz and 0.707 LSB at 5 GHz, and every seed lies between 0.45 and 0.74 LSB.

Attempt 1 misses the fine step rows outside ss with the load chosen from N.

| Corner | Load setting | Steps 2.5 GHz | Steps 5.0 GHz | Edge in phase spacings |
|---|---|---|---|---|
| ss | from N (3, 0) | 0.88 to 1.18 | 0.88 to 1.12 | 1.99 / 1.77 |
| tt | from N (3, 0) | 0.74 to 1.31 | 0.72 to 1.59 | 1.58 / 1.46 |
| ff | from N (3, 0) | 0.52 to 2.12 | 0.54 to 2.09 | 1.07 / 1.17 |
| tt | 2 at 2.5 GHz, 1 at 5.0 GHz | 0.63 to 1.74 | 0.85 to 1.19 | 1.33 / 1.71 |
| ff | 3 at 5.0 GHz | | 0.78 to 1.28 | 1.73 |

A passive interpolator sums the two bus edges, so a node only has a clean crossing while both buses are in transition together. Below about 1.7 phase spacings the step between the 3:1 and 2:2 nodes grows to 1.5 to 2.1 LSB, which fits a node whose two buses are no longer in transition together. The bus edge follows the transistors and the capacitor spread, 1.5 : 1 between ss and ff at one load, and the four load settings span 2.3 : 1 between ld 0 and ld 3, which does not reach ff at 2.5 GHz.

Attempt 3 keeps attempt 1's circuit and adds a fixed capacitor on every phase bus (ideal, times cap_scale), chosen by hand for each corner and frequency as a load from the band would be. Edge decks without mismatch then give these fine steps.

| Corner | 2.5 GHz load | Steps 2.5 GHz | 5.0 GHz load | Steps 5.0 GHz |
|---|---|---|---|---|
| ss | ld 3 (6.7 fF) | 0.88 to 1.18 (1.99 spacings) | ld 0 | 0.88 to 1.12 (1.77) |
| tt | 12 fF | 0.88 to 1.09 (1.85) | ld 1 (2.2 fF) | 0.85 to 1.19 (1.71) |
| ff | 26 fF | 0.86 to 1.09 (1.93) | 9 fF | 0.87 to 1.12 (1.83) |

Every point meets ±20%, and the ss loads are those of attempt 1, so its DNL figures stand for attempt 3. At ff the steps need about 1.8 spacings (6 fF gave 0.80 to 1.16 at 1.66), a little more than at tt. The ff run at 2.5 GHz stopped on a time step at 1.56 ps and ran at 1.33 ps. The loads span 0 to 26 fF, against 0 to 6.7 fF in the two load bits.

Attempt 2 keeps the first-cut interpolators and takes the arbiters of attempt 1. The first-cut summing nodes cross at 0.50 to 0.56 V at ss (attempt 1's at about 0.32 V), the arbiter offsets grow to 40 to 99 mV rms a seed, and the DNL is no better than the first cut's over the same seeds. The high crossing level points to the latch and not the input pair deciding there. The run was stopped after ten seeds at each frequency to free the machine.

## Whether 0.75 LSB is in reach

Attempt 1 meets 0.75 LSB at ss by 0.015 LSB at 2.5 GHz and 0.043 LSB at 5 GHz, so the row can be met with a passive interpolator and one arbiter for each phase pair. Its figure is 0.45 to 0.74 LSB a seed, and 0.18 to 0.49 LSB of it comes from the fine-step pattern and the phase buffers, which the input crossings alone show. The rest is the 21 mV of the arbiter's input pair over an edge of 1.8 to 2 phase spacings. Neither term can shrink much, because the edge can't be shorter than about 1.7 spacings without breaking the steps, and no device size lowers the input pair's offset. The stretch figure of 0.5 LSB is therefore out of reach in this architecture.

Attempt 1 can't be the product while the load follows N alone, because it breaks the fine steps at tt and ff. Attempt 3 shows that a load chosen for the corner mends them. To first order the ring's band fixes the ratio of the bus edge to the phase spacing. At the band that the search finds, the ring runs at N × 250 MHz, so the phase spacing and the bus edge both scale with the transistors' speed, and the ratio depends on the band alone. With the bands that bench drift records for N = 20 (15 at ss, 13 or 14 at tt, 10 at ff, doc/crossings.md) and N = 10 (7, 2 or 3, 0), the runs above put the fall at about 8% a band. Holding 1.7 to 2.5 spacings over 16 bands takes a load range of about 3.5 : 1 in steps of at most 1.47 : 1, which two binary-weighted load bits can't give. A third load bit (a new IP port, ld2, switched capacitors up to about 26 fF, and a table in rtl/mon_load.sv chosen from the band), a band search in bench interp so that it loads the monitor as the logic would, and a run of bench interp at every N and corner would be needed before attempt 1 can land. The specification's row is therefore in reach, at a margin of 0.015 LSB over these 20 seeds. Until then the product keeps the first cut and the row stays in signoff/pending with attempt 1's figure.

## Load setting over N

The logic sets ld1:ld0 from N alone (rtl/mon_load.sv): 3 for N = 10 and 11, 2 for 12 to 14, 1 for 15 to 17 and 0 for 18 to 20. `make -j3 interp-sweep` runs bench interp at every N and at tt, ss and ff, and keeps each printout in build/interp-sweep. The table gives the smallest and largest fine step over 1/(32 f_out) of the first cut (bench interp, schematic, no mismatch).

| N | f_out (GHz) | ld1:ld0 | tt | ss | ff |
|---|---|---|---|---|---|
| 10 | 2.50 | 3 | 0.930 to 1.075 | 0.909 to 1.138 | 0.900 to 1.142 |
| 11 | 2.75 | 3 | 0.925 to 1.081 | 0.885 to 1.158 | 0.926 to 1.064 |
| 12 | 3.00 | 2 | 0.940 to 1.054 | 0.907 to 1.150 | 0.921 to 1.139 |
| 13 | 3.25 | 2 | 0.935 to 1.059 | 0.886 to 1.165 | 0.939 to 1.080 |
| 14 | 3.50 | 2 | 0.932 to 1.062 | 0.852 to 1.181 | 0.943 to 1.045 |
| 15 | 3.75 | 1 | 0.930 to 1.087 | 0.895 to 1.105 | 0.858 to 1.097 |
| 16 | 4.00 | 1 | 0.925 to 1.092 | 0.887 to 1.118 | 0.866 to 1.098 |
| 17 | 4.25 | 1 | 0.922 to 1.095 | 0.880 to 1.131 | 0.871 to 1.101 |
| 18 | 4.50 | 0 | 0.916 to 1.080 | 0.895 to 1.087 | 0.829 to 1.127 |
| 19 | 4.75 | 0 | 0.923 to 1.085 | 0.887 to 1.097 | 0.838 to 1.128 |
| 20 | 5.00 | 0 | 0.928 to 1.089 | 0.880 to 1.107 | 0.843 to 1.127 |

Every run meets ±20%. The 33 runs took 81.7 CPU-minutes of simulation.

The tightest cases sit where the setting changes: N = 14 at ss, the last N of setting 2, 0.019 under the upper limit, and N = 18 at ff, the first N of setting 0, 0.029 over the lower one. The project rows fine_step_load_low and fine_step_load_high hold the fine steps at N = 14 (3.5 GHz) at every corner. The band is not used yet, so the setting can't follow the corner. The monitor that missed the fine steps at ss and −40 °C (doc/crossings.md) is unchanged and that crossing was not rerun, so signoff/pending lists both.

## Monitor accuracy in the loop

The transistor loop reads the monitor within 1.84 LSB of the ngspice delay at ss (bench loop, README), against at most 2 LSB. Bench interp at ss gives the terms that make it up.

| Term | Size at ss, 5 GHz | Source |
|---|---|---|
| Quantisation | up to ±1 LSB | The reading and the stored zero are each the floor of a sampling instant, so their difference can be off by nearly one code either way. |
| Nonlinearity | 0.23 LSB peak to peak (0.20 at 2.5 GHz) | INL of the decision instants of bench interp, no mismatch |
| Zero residue | 0.22 to 0.30 LSB | the 1.4 to 1.9 ps between the ph0 and reference legs of refpath at ss (doc/failures/monitor-zero-leg.md) |
| Sampling of the running ring | about 0.3 LSB | what remains of the loop's 1.84 LSB, not separated further |

The four known delays of bench interp at ss read −0.29 to +0.41 LSB off at 5 GHz and −0.09 to +0.41 LSB off at 2.5 GHz, inside that budget. Under mismatch the first cut's INL alone reaches 1.74 and 1.87 LSB (bench interp_mismatch), so the row holds only because bench loop runs without mismatch. No margin was won back in this work. The largest terms that a circuit change can reach are the zero residue and the nonlinearity, and attempt 1 lowers the INL under mismatch to 0.64 LSB.

## Fault

tests/faults/interp_weights.patch gives every interpolator's 3:1 pair the weights of its 1:3 pair (1 fin from the leading bus, 3 from the next). Phase 4i + 1 then rises with phase 4i + 3, after 4i + 2, and bench interp reads steps of 3.0 and 30.9 LSB (a step of −1.1 LSB taken around the period), so it fails fine_step_high at tt (2.5 and 5.0 GHz), ss and ff (5.0 GHz), each run on a patched copy of the project. fine_step_low still passes (1.03), because the backward step wraps. The fault entry in signoff/clamon.toml names fine_step_high.
