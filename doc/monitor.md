# Phase monitor

The monitor reads the ring phase at each reference edge with 16 arbiters that give 32 codes. Each of the eight ring phases passes a phase buffer (phbuf, two inverters) onto a phase bus. Between each pair of adjacent buses a capacitive interpolator (interp) makes four summing nodes with weights 4:0, 3:1, 2:2 and 1:3. Each weight unit is a capacitor of 1 fF × cap_scale from the bus to the node, with a resistor of 100 kΩ / weight × res_scale across it to hold the node's mean level at the same time constant. Every summing node is therefore a compensated divider whose only active device is the phase buffer in front of it. Arbiter k compares node k with node k + 16, its complement, and drives m(k) from one side of its latch and m(k + 16) from the other, so both latch sides carry the same load. Its input pair has 4 lvt fins against 1 fin in the latch. The decoder in rtl/mon_decode.sv takes the end of the circular run of ones as the code. One code is 1/(32 f_out) wide, 6.25 ps at 5 GHz.

refpath delays the reference like a phase reaching an arbiter. Its replica bus carries the same switched loads as a phase bus and feeds its sensing inverter through 25 kΩ and 4 fF, as a weight-4 node would.

## Bus load

A passive node is the weighted sum of two bus edges, so it only splits the phase spacing evenly while both buses are in transition together. The fine steps stay within ±20% while the bus edge lasts about 1.7 to 2.4 phase spacings (a phase spacing is 1/(8 f_out)), and the first step of each group of four grows when the edge is shorter. A longer edge costs DNL under mismatch, because the arbiter offset turns into time over the edge, and at ss the DNL passes 0.75 LSB above about 2.1 spacings. The bus load is therefore switched, and the logic sets it from the band and N.

| Pin | Capacitor on every phase bus | Switch |
|---|---|---|
| `ld0` | 1.85 fF × cap_scale | 3 fins |
| `ld1` | 3.7 fF × cap_scale | 6 fins |
| `ld2` | 7.4 fF × cap_scale | 12 fins |
| `ld3` | 14.8 fF × cap_scale | 24 fins |

Each capacitor has its top plate on the bus and its bottom plate grounded by an n-channel switch, so the switch sees the full supply on both edges (doc/failures/monitor-load-switch.md). The switches are wide enough that their resistance does not bend the bus edge (doc/failures/monitor-load-switch-size.md), and each is sized in proportion to its capacitor. The setting `ld3:ld0` counts steps of 1.85 fF, so setting s puts 1.85 s fF on every bus, from none to 27.75 fF.

To first order the band fixes the ratio of bus edge to phase spacing, because the phase buffers and the ring both follow the transistors' speed. A band that is low for its N marks a fast corner, which needs more load. Temperature breaks that rule. At V_mid the ring is slower at −40 °C than at 125 °C, so a cold die lands one or two bands above a hot die of the same corner, while its phase buffers are faster and need more load, not less. A table on the index 2 × band + 10 − N alone therefore can't serve both ends (failure note "Fine steps over the limit at −40 °C between 3.5 and 4.5 GHz"). rtl/mon_load.sv looks the setting up in a table with one entry for each band and N, and every entry that `make interp-sweep` reaches at tt, ss and ff at −40 and 125 °C, or bench interp at tt and 25 °C, was set for the dies that land there and meets the fine steps with them on the ring as it is now.

| N | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 14 | 12 | 8 | 8 | 6 | 8 | 2 | 3 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| 11 | 13 | 14 | 8 | 6 | 6 | 5 | 4 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| 12 | 11 | 14 | 12 | 8 | 5 | 6 | 5 | 5 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| 13 | 10 | 11 | 12 | 8 | 8 | 5 | 4 | 5 | 5 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| 14 | 14 | 9 | 10 | 11 | 8 | 8 | 4 | 4 | 4 | 4 | 1 | 1 | 2 | 2 | 2 | 2 |
| 15 | 14 | 14 | 8 | 8 | 8 | 8 | 6 | 4 | 4 | 3 | 2 | 1 | 2 | 2 | 2 | 2 |
| 16 | 14 | 14 | 14 | 7 | 8 | 8 | 8 | 6 | 4 | 3 | 3 | 2 | 1 | 2 | 2 | 2 |
| 17 | 14 | 14 | 14 | 14 | 7 | 8 | 8 | 6 | 4 | 3 | 3 | 2 | 3 | 1 | 2 | 2 |
| 18 | 14 | 14 | 14 | 14 | 14 | 6 | 7 | 8 | 6 | 4 | 2 | 3 | 2 | 0 | 2 | 2 |
| 19 | 14 | 14 | 14 | 14 | 14 | 14 | 6 | 6 | 6 | 4 | 4 | 2 | 2 | 2 | 0 | 2 |
| 20 | 14 | 14 | 14 | 14 | 14 | 14 | 12 | 5 | 6 | 6 | 4 | 2 | 2 | 2 | 2 | 0 |

The columns are the band. Entries that no run reaches keep twice the setting of the three-bit table of attempt 4 (the "Load table" section), except that ff at 25 °C lands between ff at −40 and 125 °C, two bands apart, so the entries between them take a setting between theirs.

Setting 0 is kept for ss at 125 °C from N = 18 up (bands 13, 14 and 15), where the DNL is met with the bare bus and a load would stretch the bus edge toward the point where the zero-mode pulse is lost in refpath's replica bus (doc/failures/monitor-zero-runt.md). ss at −40 °C lands in band 15 at N = 20 as well, where setting 0 gives 0.898 to 1.109 (bench interp, ss, −40 °C, 5.0 GHz, schematic).

The V-to-I's floor resistor R0 was raised from 3 to 3.45 kΩ after the table was first set (doc/failures/ring-floor-fast-hot-supply.md). The ring then runs 5.5 to 8.7% slower at V_mid (7.4% at tt, bench vco), so most dies land one band higher, and tt at −40 °C lands two bands higher at N = 10 and 17. With the earlier table, `make interp-sweep` on the new ring missed the fine steps at tt and −40 °C at N = 10, 12, 13, 14, 17, 19 and 20, and read 2.46 LSB off at ss, 125 °C and N = 19, where setting 2 stretched the bus edge to 2.64 spacings. `make dnl-sweep` missed 0.75 LSB at N = 14 and 17 (0.759 and 0.890 LSB) and reached 0.749 LSB at N = 11. Eleven entries were reset, each for the one die of the sweeps that lands on it. Every tt die at −40 °C that missed and every ss die at 125 °C whose DNL missed or came within 0.01 LSB takes the setting it had with the earlier ring, and ss at 125 °C and N = 19 takes setting 0 in band 14. Every other entry was kept, because the sweeps met their rows with it.

`clamon.monitor.load_setting` holds the same table for the benches, and tests/test_monitor.py runs rtl/mon_load.sv in Icarus at every band and N against it. Bench interp and bench interp_mismatch run the band search first, as bench jitter does (the ring in every band at V_mid from one `clamon.tuning.sweep` run, then the search of rtl/band_search.sv on the counts, in `clamon.calibration.searched_band`), and load the monitor with the table's setting for that band and N. Bench loop takes the setting from the band it runs in.

The bands that the search reaches with the ring as it is now (stage and band elements scaled by 1.75, R0 of 3.45 kΩ), and the settings that the table gives them, are these (band / setting).

| N | tt, −40 °C | tt, 25 °C | tt, 125 °C | ss, −40 °C | ss, 125 °C | ff, −40 °C | ff, 125 °C |
|---|---|---|---|---|---|---|---|
| 10 | 5 / 8 | 4 / 6 | 3 / 8 | 8 / 2 | 7 / 3 | 0 / 14 | 0 / 14 |
| 11 | 6 / 4 | 5 / 5 | 4 / 6 | 9 / 2 | 8 / 2 | 1 / 14 | 0 / 13 |
| 12 | 7 / 5 | 6 / 5 | 5 / 6 | 10 / 2 | 9 / 2 | 2 / 12 | 0 / 11 |
| 13 | 8 / 5 | 7 / 5 | 6 / 4 | 11 / 2 | 10 / 2 | 3 / 8 | 1 / 11 |
| 14 | 9 / 4 | 8 / 4 | 7 / 4 | 12 / 2 | 11 / 1 | 4 / 8 | 2 / 10 |
| 15 | 10 / 2 | 9 / 3 | 8 / 4 | 13 / 2 | 11 / 1 | 5 / 8 | 3 / 8 |
| 16 | 11 / 2 | 10 / 3 | 9 / 3 | 13 / 2 | 12 / 1 | 6 / 8 | 4 / 8 |
| 17 | 12 / 3 | 11 / 2 | 10 / 3 | 14 / 2 | 13 / 1 | 7 / 6 | 5 / 8 |
| 18 | 12 / 2 | 12 / 2 | 11 / 3 | 15 / 2 | 13 / 0 | 8 / 6 | 6 / 7 |
| 19 | 13 / 2 | 12 / 2 | 11 / 2 | 15 / 2 | 14 / 0 | 9 / 4 | 7 / 6 |
| 20 | 14 / 2 | 13 / 2 | 12 / 2 | 15 / 0 | 15 / 0 | 10 / 4 | 8 / 6 |

The bands come from the search on the ring frequencies at V_mid that bench interp printed in `make interp-sweep`, at each corner's own temperature and again with `--at temp=-40` and `--at temp=125`. The band search loads every band with setting 14 whatever the table gives, so these bands hold for every table.

## Fine steps

Bench interp (schematic, no mismatch, signoff sim on 27f4add) gives these fine steps over 1/(32 f_out) and bus edges with the ring stage and band elements scaled by 1.75, R0 at 3.45 kΩ and the four-bit table of "Bus load". The row at tt and −40 °C is fine_step_cold_typical. The rows fine_step_low and fine_step_high hold 2.5 and 5.0 GHz, and fine_step_load_low and fine_step_load_high hold 4.0 GHz.

| Corner | f_out | Band | Setting | Steps | Edge (phase spacings) | Reading errors | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| tt | 2.5 GHz | 4 | 6 | 0.875 to 1.099 | 1.82 | −0.72 to −0.02 LSB | 0.88 |
| tt | 4.0 GHz | 10 | 3 | 0.922 to 1.078 | 1.89 | −0.29 to +0.21 LSB | 0.70 |
| tt | 5.0 GHz | 13 | 2 | 0.947 to 1.060 | 1.94 | −0.97 to −0.07 LSB | 0.70 |
| ss | 2.5 GHz | 7 | 3 | 0.934 to 1.054 | 1.95 | −0.69 to +0.21 LSB | 0.73 |
| ss | 4.0 GHz | 12 | 1 | 0.949 to 1.075 | 1.95 | −1.09 to −0.39 LSB | 0.70 |
| ss | 5.0 GHz | 15 | 0 | 0.938 to 1.117 | 1.83 | −0.09 to +0.81 LSB | 0.65 |
| ff | 2.5 GHz | 0 | 14 | 0.860 to 1.090 | 1.94 | −0.45 to +0.45 LSB | 1.57 |
| ff | 4.0 GHz | 6 | 8 | 0.883 to 1.062 | 2.05 | +0.12 to +0.82 LSB | 1.43 |
| ff | 5.0 GHz | 10 | 4 | 0.853 to 1.151 | 1.77 | −0.34 to +0.16 LSB | 1.01 |
| ss, −40 °C | 2.5 GHz | 8 | 2 | 0.848 to 1.124 | 1.63 | −0.14 to +0.36 LSB | 0.78 |
| ss, −40 °C | 5.0 GHz | 15 | 0 | 0.898 to 1.109 | 1.72 | −1.30 to −0.40 LSB | 0.70 |
| tt, −40 °C | 3.5 GHz | 9 | 4 | 0.902 to 1.089 | 1.82 | −0.23 to +0.27 LSB | 0.80 |

These runs shared the machine with other simulations, so their CPU times are higher than those of a run alone.

The reading errors are those of the four known delays of the bench, each a reading less the zero reading against the delay from ph0 to the reference edge. Each reading and the zero are the floor of a sampling instant, so a difference within ±1 LSB is quantisation. The rows at ss and −40 °C (0.665 V, passives +20%, the ss_cold crossing of `make crossings`) are fine_step_cold_low and fine_step_cold_high. The first cut had steps up to 1.325 and 1.250 there.

The tightest points are ss at −40 °C and 2.5 GHz, 0.048 over the lower limit, and ff at 5.0 GHz, 0.049 under the upper one. With R0 at 3 kΩ ss at 2.5 GHz landed in band 6 with setting 2 and was the tightest, 0.019 under the upper limit. A load of 7.4 fF there gave 0.921 to 1.052 at 2.2 spacings with the first-cut ring, but a DNL of 0.794 LSB on seed 1 of bench interp_mismatch, against 0.670 with 3.7 fF, so the table keeps the shorter edge. The project rows fine_step_load_low and fine_step_load_high hold N = 16 (4.0 GHz), where tt at 25 °C took the shortest edge of the three-bit table and ss the longest. With attempt 5, ss there takes the 1.85 fF step and tt 5.55 fF.

Bench interp drives the monitor from ideal trapezoidal sources and not from the ring, so its figures depend on the corner, temperature, f_out and setting alone. The runs with the first-cut ring gave the same steps wherever a corner and frequency kept their setting.

The plot below shows the step of every code at tt at 2.5 and 5.0 GHz, from bench interp in the CI run of d19d110 (four-bit table). Draw it with `make fine-steps-plot` after `make bench BENCH=interp CORNER=tt`, which writes each run's steps to steps.csv in its run folder.

![Fine steps at tt](plots/fine_steps_tt.png)

## Fine steps over N

`make -j3 interp-sweep` runs bench interp at every N from 10 to 20 (f_out = N × 250 MHz) at tt, ss and ff, each at −40 °C and at 125 °C with the corner's own supply and passives, and keeps each printout in build/interp-sweep. Each run pins its temperature with `--at temp=`, because the target's command would otherwise add a −40 °C run for the cold rows to every one. `make sweep-tables` reads the printouts of this sweep and of the DNL sweep and writes them to doc/monitor_sweep.csv and doc/monitor_dnl_sweep.csv. The first sweep ran with the three-bit table of attempt 4 (3.7 fF a step). The points that attempt 5 moved were rerun, and the section "Finer load step" gives them.

### With the ring as it is now

`make -j8 interp-sweep` was run again after R0 was raised to 3.45 kΩ, with the table of "Bus load", and bench interp ran at tt and 25 °C at every N too (`signoff sim signoff/clamon.toml interp --corner tt --at fout_ghz=F --at temp=25`). All 77 points meet ±20% (bench interp, schematic, no mismatch, beside other simulations). Each line gives the range over N = 10 to 20.

| Corner, temperature | Steps | Edge (spacings) | Largest reading error | sim_cpu_min, 11 runs |
|---|---|---|---|---|
| tt, −40 °C | 0.816 to 1.159 | 1.64 to 2.01 | 0.97 LSB | 11.0 |
| tt, 25 °C | 0.875 to 1.152 | 1.76 to 2.03 | 1.13 LSB | 10.1 |
| tt, 125 °C | 0.867 to 1.065 | 1.99 to 2.32 | 0.80 LSB | 9.9 |
| ss, −40 °C | 0.848 to 1.160 | 1.63 to 2.28 | 1.59 LSB | 10.3 |
| ss, 125 °C | 0.898 to 1.151 | 1.77 to 2.03 | 1.09 LSB | 9.0 |
| ff, −40 °C | 0.831 to 1.168 | 1.72 to 2.09 | 0.97 LSB | 14.9 |
| ff, 125 °C | 0.849 to 1.081 | 2.23 to 2.49 | 0.91 LSB | 8.6 |

The longest edge, 2.49 spacings, is at ff, 125 °C and N = 17 (setting 8), and the largest reading error, 1.59 LSB, at ss, −40 °C and N = 18. The figures of each run are in its printout under build/interp-sweep and build/interp-25.

### Earlier sweep

The tables below come from the sweep on the ring with R0 at 3 kΩ (bench interp, schematic, no mismatch, scaled ring, the three-bit table of attempt 4). Each gives the band that the search found, the load setting, the smallest and largest fine step over 1/(32 f_out), the bus edge in phase spacings (the printed slew over 1/(8 f_out)) and the errors of the four known delays. A step below 0.8 or above 1.2 misses ±20% and is marked. The 66 runs took 217.2 CPU-minutes of simulation. They shared the machine with other simulations, so a run took 1.9 to 4.6 CPU-minutes, more than the figures under "CPU time".

### tt, −40 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 3 | 4 | 0.900 to 1.054 | 1.99 | −0.04 to +0.46 |
| 11 | 2.75 | 5 | 2 | 0.812 to 1.153 | 1.64 | −0.79 to −0.09 |
| 12 | 3.00 | 6 | 2 | 0.845 to 1.167 | 1.66 | −0.83 to −0.14 |
| 13 | 3.25 | 7 | 2 | 0.874 to 1.140 | 1.71 | −0.78 to +0.12 |
| 14 | 3.50 | 8 | 1 | **0.793 to 1.247, misses ±20%** | 1.58 | −0.23 to +0.27 |
| 15 | 3.75 | 9 | 1 | 0.820 to 1.155 | 1.63 | −0.97 to −0.27 |
| 16 | 4.00 | 10 | 1 | 0.845 to 1.147 | 1.67 | −1.02 to −0.32 |
| 17 | 4.25 | 10 | 1 | 0.868 to 1.164 | 1.69 | −0.97 to −0.07 |
| 18 | 4.50 | 11 | 1 | 0.890 to 1.162 | 1.71 | −0.91 to −0.01 |
| 19 | 4.75 | 12 | 1 | 0.910 to 1.144 | 1.75 | −0.96 to −0.06 |
| 20 | 5.00 | 13 | 1 | 0.927 to 1.118 | 1.80 | −0.50 to −0.00 |

### tt, 125 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 2 | 4 | 0.869 to 1.065 | 2.30 | +0.01 to +0.51 |
| 11 | 2.75 | 3 | 4 | 0.849 to 1.069 | 2.50 | −0.73 to −0.03 |
| 12 | 3.00 | 4 | 4 | 0.847 to 1.074 | 2.68 | −0.07 to +0.42 |
| 13 | 3.25 | 5 | 3 | 0.866 to 1.068 | 2.38 | −0.72 to +0.18 |
| 14 | 3.50 | 6 | 3 | 0.846 to 1.073 | 2.53 | −0.16 to +0.34 |
| 15 | 3.75 | 7 | 2 | 0.918 to 1.049 | 2.18 | −0.90 to −0.20 |
| 16 | 4.00 | 8 | 2 | 0.902 to 1.058 | 2.28 | −0.24 to +0.26 |
| 17 | 4.25 | 9 | 2 | 0.880 to 1.066 | 2.38 | −0.28 to +0.22 |
| 18 | 4.50 | 10 | 1 | 0.930 to 1.100 | 1.91 | −0.93 to −0.02 |
| 19 | 4.75 | 11 | 1 | 0.945 to 1.064 | 1.98 | −0.37 to +0.13 |
| 20 | 5.00 | 11 | 1 | 0.954 to 1.034 | 2.04 | −0.41 to +0.09 |

### ss, −40 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 7 | 1 | 0.843 to 1.116 | 1.63 | −0.14 to +0.36 |
| 11 | 2.75 | 8 | 1 | 0.880 to 1.159 | 1.68 | −0.90 to −0.20 |
| 12 | 3.00 | 9 | 1 | 0.913 to 1.157 | 1.70 | −1.26 to −0.76 |
| 13 | 3.25 | 10 | 1 | 0.939 to 1.118 | 1.76 | −0.81 to +0.09 |
| 14 | 3.50 | 11 | 1 | 0.955 to 1.067 | 1.85 | −1.07 to −0.37 |
| 15 | 3.75 | 12 | 1 | 0.972 to 1.043 | 1.94 | −1.42 to −0.92 |
| 16 | 4.00 | 12 | 1 | 0.959 to 1.059 | 2.03 | −0.98 to −0.08 |
| 17 | 4.25 | 13 | 1 | 0.934 to 1.073 | 2.10 | −1.23 to −0.53 |
| 18 | 4.50 | 14 | 1 | 0.927 to 1.085 | 2.17 | −1.59 to −1.09 |
| 19 | 4.75 | 14 | 1 | 0.929 to 1.095 | 2.25 | −0.64 to −0.14 |
| 20 | 5.00 | 15 | 0 | 0.888 to 1.127 | 1.70 | −1.30 to −0.40 |

### ss, 125 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 6 | 1 | 0.879 to 1.186 | 1.73 | −0.09 to +0.41 |
| 11 | 2.75 | 7 | 1 | 0.915 to 1.146 | 1.80 | −0.14 to +0.36 |
| 12 | 3.00 | 8 | 1 | 0.946 to 1.087 | 1.91 | −0.69 to +0.21 |
| 13 | 3.25 | 9 | 1 | 0.966 to 1.034 | 2.01 | −0.74 to +0.16 |
| 14 | 3.50 | 10 | 1 | 0.971 to 1.055 | 2.11 | −0.89 to +0.01 |
| 15 | 3.75 | 11 | 1 | 0.949 to 1.073 | 2.21 | −1.04 to −0.34 |
| 16 | 4.00 | 12 | 1 | 0.940 to 1.088 | 2.30 | −0.09 to +0.61 |
| 17 | 4.25 | 12 | 0 | 0.863 to 1.138 | 1.73 | −1.14 to −0.44 |
| 18 | 4.50 | 13 | 0 | 0.885 to 1.125 | 1.76 | −0.49 to +0.01 |
| 19 | 4.75 | 13 | 0 | 0.907 to 1.131 | 1.79 | −0.54 to −0.04 |
| 20 | 5.00 | 14 | 0 | 0.928 to 1.125 | 1.81 | −0.19 to +0.71 |

### ff, −40 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 0 | 7 | 0.858 to 1.092 | 1.93 | −0.45 to +0.45 |
| 11 | 2.75 | 0 | 7 | 0.868 to 1.072 | 2.08 | −0.59 to +0.31 |
| 12 | 3.00 | 1 | 7 | 0.864 to 1.067 | 2.24 | −0.63 to +0.27 |
| 13 | 3.25 | 2 | 7 | 0.861 to 1.066 | 2.40 | −0.77 to −0.07 |
| 14 | 3.50 | 3 | 6 | 0.862 to 1.066 | 2.32 | −0.11 to +0.39 |
| 15 | 3.75 | 4 | 4 | 0.873 to 1.084 | 1.94 | +0.16 to +0.85 |
| 16 | 4.00 | 5 | 4 | 0.883 to 1.061 | 2.04 | +0.12 to +0.82 |
| 17 | 4.25 | 6 | 4 | 0.882 to 1.063 | 2.13 | −0.22 to +0.28 |
| 18 | 4.50 | 7 | 4 | 0.874 to 1.065 | 2.23 | −0.26 to +0.24 |
| 19 | 4.75 | 8 | 3 | 0.890 to 1.066 | 1.99 | +0.00 to +0.70 |
| 20 | 5.00 | 9 | 3 | 0.895 to 1.056 | 2.06 | −0.04 to +0.66 |

### ff, 125 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 0 | 7 | 0.858 to 1.081 | 2.22 | +0.09 to +0.59 |
| 11 | 2.75 | 0 | 7 | 0.853 to 1.077 | 2.43 | +0.35 to +1.05 |
| 12 | 3.00 | 0 | 7 | 0.855 to 1.073 | 2.61 | +0.32 to +1.02 |
| 13 | 3.25 | 0 | 7 | 0.866 to 1.071 | 2.80 | +0.38 to +1.28 |
| 14 | 3.50 | 1 | 7 | 0.877 to 1.072 | 3.00 | −0.05 to +0.45 |
| 15 | 3.75 | 2 | 7 | 0.887 to 1.073 | 3.20 | −0.09 to +0.41 |
| 16 | 4.00 | 3 | 7 | 0.894 to 1.072 | 3.40 | +0.18 to +0.88 |
| 17 | 4.25 | 4 | 7 | 0.901 to 1.069 | 3.59 | −0.16 to +0.34 |
| 18 | 4.50 | 5 | 6 | 0.891 to 1.076 | 3.39 | −0.19 to +0.31 |
| 19 | 4.75 | 6 | 4 | 0.845 to 1.078 | 2.70 | −0.83 to +0.07 |
| 20 | 5.00 | 7 | 4 | 0.849 to 1.081 | 2.82 | −0.26 to +0.24 |

One point misses ±20%, tt at −40 °C and 3.5 GHz (N = 14, band 8, setting 1), with 0.793 to 1.247 at 1.58 spacings. It is the tightest point of the sweep, 0.047 over the upper limit, and signoff/pending lists it. The tightest point that meets the limit is tt at −40 °C and 2.75 GHz (band 5, setting 2), whose smallest step of 0.812 is 0.012 above the lower limit. ss at 125 °C and 2.5 GHz follows with 1.186, 0.014 under the upper limit, and every other point has at least 0.019 of margin. The cold tt points from N = 11 up run edges of 1.58 to 1.80 spacings, among the shortest of the sweep, for the reason given under "At −40 °C" below.

At ss at both ends and at ff at −40 °C every run found the band that the table under "Bus load" gives. The edges run from 1.58 spacings (tt, −40 °C, 3.5 GHz) to 3.59 (ff, 125 °C, 4.25 GHz, setting 7). At ff and 125 °C the ring at V_mid is fast enough for the search to pick bands 0 to 4 up to N = 17, while the phase buffers are slower than at −40 °C, so the table gives setting 7 there and the edge grows to 2.22 to 3.59 spacings. The steps of those points stay within 0.853 to 1.081, and bench interp found one arbiter clock in every slot, so the zero pulse is kept there.

Every reading is within 1.35 LSB (the ±1 LSB of quantisation and the zero residue of up to 0.35 LSB in "Monitor accuracy in the loop") except at ss and −40 °C at 3.75 GHz (−1.42 LSB) and 4.5 GHz (−1.59 LSB). No row holds the readings of bench interp, and row monitor_accuracy judges those of bench loop.

The first run at ff, 125 °C and N = 16 stopped without figures, because the rising crossing of phase 9 fell 0.04 ps before the start of the period that bench interp reads, and the next one 0.01 ps past its end. Bench interp now takes each crossing as the first one at or after the start, searching an eighth of a period past the end, as bench interp_mismatch does. The stored waveforms of the other 65 runs give the same steps with either search, and the table shows the rerun.

With the first-cut ring a first sweep with setting 0 at ss and 4.0 GHz gave 1.202 there, 0.002 over the limit, at an edge of 1.70 spacings (doc/failures/monitor-load-index-4ghz.md).

## Refit to the scaled ring

This section and the next one give settings of the three-bit table of attempts 0 to 4, in steps of 3.7 fF.

Scaling the ring stage and band elements by 1.75 moved the top bands up more than the bottom ones, so the search now reaches many N up to two bands lower than with the first-cut ring (5.0 GHz in band 12 in place of 14 at tt, and in 14 in place of 15 at ss). With the table of attempt 2 below, ss then took setting 1 from N = 17 to 20 in place of 0. At 5.0 GHz that gave a bus edge of 2.70 spacings, and the zero-mode pulse was lost in the replica bus. Bench interp at ss and 5.0 GHz read every known delay 10.09 to 10.59 LSB low with steps of 0.861 to 1.100 (sim_cpu_min 1.45), and bench loop at ss read monitor_accuracy 12.81 LSB (doc/failures/monitor-zero-runt.md).

Because bench interp drives the monitor from pulse sources, a setting that gave good steps at one corner and frequency with the first-cut ring gives them again with the scaled ring. The refit therefore keeps each corner's setting at each N where one table on the index can hold them all, and it changes three things.

- Setting 0 is keyed to N = 17 or more and an index of 17 or 18, where ss at 125 °C now runs, in place of band 14 or more and an index of 20 or 21. ss at −40 °C reaches index 18 to 20 from N = 16 to 20 and keeps setting 1.
- The thresholds of settings 1 to 4 move down by one or two, because ss at every N, and tt from 3.0 GHz up, are now reached at a lower index. ss at 2.5 GHz (band 6, index 12) keeps setting 1, and tt at 4.0 GHz (band 9, index 12) still moves to setting 1 there.
- Index 6 and 7 are now shared by tt at 2.5 and 2.75 GHz (bands 3 and 4) and ff at 4.5 and 4.75 GHz (bands 7 and 8). Index 6 keeps setting 4 for tt and gives it to ff at 4.5 GHz (in place of 3), and index 7 gives setting 3 to both (tt at 2.75 GHz had 4). Setting 5 falls out.

The sweep above and the fine-step table give the figures of the refit at every N. To see how close the table comes to a lost zero pulse, bench interp ran at ss with setting 1 forced where the table gives 0.

| Run (bench interp, ss, setting 1 forced) | Band | Steps | Edge (spacings) | Reading errors | sim_cpu_min |
|---|---|---|---|---|---|
| 4.5 GHz | 13 | 0.893 to 1.103 | 2.50 | −0.49 to +0.01 LSB | 1.82 |
| 4.75 GHz | 13 | 0.875 to 1.104 | 2.60 | +0.46 to +0.96 LSB | 1.83 |
| 5.0 GHz (the table of attempt 2) | 14 | 0.861 to 1.100 | 2.70 | −10.59 to −10.09 LSB | 1.45 |

The steps stay within ±20% at every one of these edges, so only the zero-mode pulse limits the edge. At 4.75 GHz the readings already sit about 0.7 LSB high, a zero pulse that is shortened but still clocks the arbiters. The longest edge that the refit table gives in the sweep is 3.59 spacings (ff, 125 °C, 4.25 GHz, setting 7), with readings within 0.34 LSB, and at ss 2.30 spacings (125 °C, 4.0 GHz, setting 1), with readings within 0.61 LSB.

At ss and −40 °C attempt 3 gave setting 1 at 4.75 and 5.0 GHz, where attempt 2 gave 0. Row fine_step_cold holds 5.0 GHz, where setting 1 gives 0.907 to 1.102 at 2.34 spacings and setting 0 gives 0.888 to 1.127 at 1.70, and the readings are within 1.30 LSB with either setting. The product (attempt 4) gives setting 0 there again, because band 15 at N = 20 is also where a hot die lands with the wire load doubled. At 4.75 GHz the refit table gives 0.929 to 1.095 there (band 14, 2.25 spacings, readings −0.64 to −0.14 LSB, sim_cpu_min 1.89), and at 4.5 GHz setting 1, forced before the table was refit and the same as the table's, gave 0.927 to 1.085 (band 14, 2.17 spacings, readings −1.59 to −1.09 LSB, sim_cpu_min 2.01). At 4.0 and 4.25 GHz the setting did not change, and those points were not rerun.

tt at −40 °C and 3.5 GHz now reaches band 8 (index 12) and keeps setting 1, with the same steps as before, 0.793 to 1.247 (1.58 spacings, readings −0.23 to +0.27 LSB, sim_cpu_min 2.18). ss at 2.5 GHz (band 6) and tt at 4.0 GHz (band 9) share index 12. More load there from N = 14 up would mend the cold point but also move tt at 4.0 GHz, which rows fine_step_load_low and fine_step_load_high hold, to setting 2, and that was not tried. Attempt 5 gives that band and N an entry of its own (section "Finer load step").

## Load table at 4.0 GHz and at −40 °C

The attempts of this section ran with the first-cut ring, whose bands lay one or two higher near the top of the range. They set the settings that the refit keeps.

The first table gave setting 0 to every ss point from N = 16 to 20, because above 4.0 GHz the search at ss moves up one band for every two steps of N (bands 13, 14, 14, 15 and 15), so the index stays at 20 or 21. Without load the bus edge grows with f_out, so N = 16 had the shortest edge, 1.70 spacings, and a step of 1.202 (doc/failures/monitor-load-index-4ghz.md). Setting 1 at the same index would have lengthened the edge at N = 20 as well, where row dnl is held.

The first change, attempt 1 below, gives setting 0 only from band 14. Of the points that the search reaches at tt, ss and ff, only ss at N = 16 changes, from setting 0 to 1. A linear index with other weights was considered and not run. An index a × band − c × N keeps every reached point's setting and separates ss at N = 16 from N = 18 and 20 only for 2 < a/c < 7/3 (for example 9 × band − 4 × N), with one step of margin, and it moves 25 of the 176 band and N pairs against 16 for the band limit.

| Run (bench interp, schematic) | Band | Setting | Steps | Edge (spacings) | sim_cpu_min |
|---|---|---|---|---|---|
| ss, 4.0 GHz | 13 | 1 | 0.940 to 1.088 | 2.30 | 1.67 |
| tt, 4.0 GHz | 10 | 1 | 0.868 to 1.175 | 1.70 | 1.48 |
| ff, 4.0 GHz | 6 | 4 | 0.883 to 1.061 | 2.04 | 1.99 |
| ss, −40 °C, 2.5 GHz (row fine_step_cold) | 8 | 1 | 0.843 to 1.116 | 1.63 | 3.07 |
| ss, −40 °C, 5.0 GHz (row fine_step_cold) | 15 | 0 | 0.888 to 1.127 | 1.70 | 2.10 |

Rows fine_step_load_low and fine_step_load_high are met at the three corners, the largest step at ss by 0.112. The settings at 2.5 and 5.0 GHz did not change at any corner or at −40 °C, so the DNL results below stand and bench interp_mismatch was not rerun there. The logic bench passes with the table (`signoff sim signoff/clamon.toml logic`, 0 failures, 0.25 CPU-minutes), and its load-table case now also reads N = 16.

The DNL at 4.0 GHz was run to see what the longer edge costs, although row dnl holds only 2.5 and 5.0 GHz. Setting 0 was forced with `--at load_setting=0`, which benches interp and interp_mismatch take in place of the table's setting.

| Bench interp_mismatch, ss, 4.0 GHz, 20 seeds | Setting 1 (the table) | Setting 0 (forced) |
|---|---|---|
| DNL | 0.846 LSB | 0.828 LSB |
| INL | 0.735 LSB | 0.542 LSB |
| DNL of the input crossings alone | 0.247 LSB | 0.617 LSB |
| Slew at the arbiter inputs | 72.1 ps (2.31 spacings) | 53.0 ps (1.70 spacings) |
| Missing codes | 0 | 0 |
| sim_cpu_min | 6.02 | 5.26 |

With the scaled ring and the refit table bench interp_mismatch at ss and 4.0 GHz again gave a DNL of 0.846 LSB (band 12, setting 1, INL 0.735 LSB, slew 72.1 ps, sim_cpu_min 5.96). Both settings miss 0.75 LSB at 4.0 GHz, setting 0 through its uneven steps and setting 1 through its longer edge, so setting 1 costs 0.018 LSB there. A load between the two (about half of the 3.7 fF step) would put the edge near 2.0 spacings, between the two causes, but the three load bits had no such step. Attempt 5 adds it, and the DNL there falls to 0.683 LSB (section "Finer load step").

### At −40 °C

The band search reads the ring, which is slower at −40 °C than at the hot end of its corner (band 14 at 4.0 GHz at ss and −40 °C, against 13 at 125 °C), while the phase buffers are faster there. The index then marks a slower corner than the buffers are and gives too little load. With attempt 1, bench interp at −40 °C (schematic, no mismatch) gave these steps. The tt run at 3.75 GHz ran with attempt 2, which gives every tt point here the same setting.

| Corner | f_out | Band | Setting | Steps | Edge (spacings) | sim_cpu_min |
|---|---|---|---|---|---|---|
| ss | 3.5 GHz | 12 | 1 | 0.955 to 1.067 | 1.85 | 3.06 |
| ss | 3.75 GHz | 13 | 1 | 0.972 to 1.043 | 1.94 | 3.04 |
| ss | 4.0 GHz | 14 | 0 | 0.807 to 1.358 | 1.55 | 1.64 |
| ss | 4.25 GHz | 15 | 0 | 0.829 to 1.293 | 1.59 | 2.25 |
| ss | 4.5 GHz | 15 | 0 | 0.849 to 1.232 | 1.63 | 2.91 |
| ss | 4.75 GHz | 15 | 0 | 0.870 to 1.177 | 1.67 | 2.12 |
| tt | 2.5 GHz | 4 | 3 | 0.853 to 1.138 | 1.69 | 1.91 |
| tt | 3.0 GHz | 6 | 3 | 0.908 to 1.045 | 1.95 | 1.68 |
| tt | 3.5 GHz | 9 | 1 | 0.793 to 1.247 | 1.58 | 2.22 |
| tt | 3.75 GHz | 10 | 1 | 0.820 to 1.155 | 1.63 | 2.18 |
| tt | 4.0 GHz | 11 | 1 | 0.845 to 1.148 | 1.67 | 1.55 |
| tt | 5.0 GHz | 14 | 1 | 0.927 to 1.118 | 1.80 | 1.36 |

The first table had given these points the same settings, and also setting 0 at ss at 3.5 and 3.75 GHz, which attempt 1 mends. Rows fine_step_cold_low and fine_step_cold_high hold only 2.5 and 5.0 GHz at ss, where the steps pass (doc/failures/monitor-load-cold.md).

At ss and −40 °C the search reaches index 22 and 23 from 4.0 to 4.5 GHz (bands 14, 15 and 15 at N = 16, 17 and 18), which no corner at its own temperature reaches, since ss at 125 °C has the slowest ring and stops at 21. Attempt 2 therefore keeps setting 1 above index 21, and it changes no other point of tt, ss or ff. The runs below are bench interp at ss and −40 °C with setting 1, forced with `--at load_setting=1` before the table took it, and at 4.0 GHz again through the table.

| f_out | Band | Setting | Steps | Edge (spacings) | sim_cpu_min |
|---|---|---|---|---|---|
| 4.0 GHz | 14 | 1 (forced) | 0.959 to 1.059 | 2.03 | 1.46 |
| 4.25 GHz | 15 | 1 (forced) | 0.934 to 1.073 | 2.10 | 1.24 |
| 4.5 GHz | 15 | 1 (forced) | 0.927 to 1.085 | 2.17 | 1.75 |
| 4.0 GHz | 14 | 1 (table) | 0.959 to 1.059 | 2.03 | 1.63 |

At 4.75 and 5.0 GHz (index 21 and 20) setting 0 stays, with 1.177 and 1.127. tt at −40 °C and 3.5 GHz is still out, 0.793 to 1.247. Its band 9 at N = 14 lies between the bands of tt (8) and ss (11) at their own temperatures, so the table can't tell a cold tt die there from a slower corner at the hot end, which needs less load.

| Attempt | Table | Figures | Outcome |
|---|---|---|---|
| 0 | Setting from the index alone | ss, 4.0 GHz: 0.839 to 1.202 (make interp-sweep) | fine_step_load_high missed by 0.002 |
| 1 | Setting 0 needs band 14 or above | ss, 4.0 GHz: 0.940 to 1.088, DNL 0.846 LSB (0.828 with setting 0) | fine_step_load_high met; ss at −40 °C, 4.0 to 4.5 GHz, 1.232 to 1.358 |
| 2 | Attempt 1, and setting 1 above index 21 | ss at −40 °C, 4.0 to 4.5 GHz: 0.927 to 1.085 | ss at −40 °C mended; tt at −40 °C, 3.5 GHz, 1.247 |
| 3 | Refit to the scaled ring: setting 0 from N = 17 at index 17 or 18, settings 1 to 4 from indices 12, 9, 7 and 3 | sweep at tt, ss and ff: 0.858 to 1.186, readings within 1.14 LSB; ss at −40 °C: 0.843 to 1.116 | every row met; monitor_accuracy 0.47 LSB at ss; with the wire load doubled, ss at 5.0 GHz lands in band 15, setting 1, and loses its zero (monitor 12.0 LSB, DNL 1.087 LSB) |
| 4 | Attempt 3, and setting 0 for band 15 at N = 20 | ss at 5.0 GHz, 0.30 fF: 0.970 to 1.056, readings within 0.59 LSB; ss at −40 °C, 5.0 GHz, 0.15 fF: 0.888 to 1.127 | the doubled-load points of attempt 3 mended (doc/wire_load_study.md) |
| 5 | A fourth load bit of 1.85 fF and an entry for each band and N, set from the sweeps at −40 and 125 °C (the product) | ss, 4.0 GHz: DNL 0.683 LSB, 0.948 to 1.075; tt at −40 °C, 3.5 GHz: 0.902 to 1.089; DNL at ss 0.671 to 0.716 LSB over N = 10 to 20; steps 0.855 to 1.181 at 1.68 to 2.31 spacings where the table moved | both points mended, with the DNL misses at ss from 3.5 to 4.25 GHz and the long edges at 125 °C that the sweeps found (section "Finer load step") |

## Finer load step

Attempt 5 adds a fourth load bit of 1.85 fF below the other three and sets the table one band and N at a time. With attempt 4 two points missed the specification between the rows. At ss and 4.0 GHz the DNL was 0.846 LSB with setting 1 of the three-bit table (3.7 fF, 2.31 spacings) and 0.828 with setting 0 (1.70 spacings), with no load between. At tt, −40 °C and 3.5 GHz the steps reached 1.247 (band 8, 3.7 fF, 1.58 spacings).

### Evaluation

Before the bit was built, the capacitor on `ld0` in interp and refpath was changed in the working copy to the load under test, with its 6-fin switch, and the setting was forced with `--at load_setting=1`, so that this capacitor alone loaded every bus. The 7.4 fF run used the schematic of attempt 4 with setting 2 forced. Every run is on the schematic, and its band is the one that the search found.

| Run | Band | Load | Steps | Edge (spacings) | Reading errors | DNL / INL (20 seeds) | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| interp_mismatch, ss, 125 °C, 4.0 GHz | 12 | 1.85 fF | | 1.92 | | 0.674 / 0.572 LSB | 9.41 |
| interp, ss, 125 °C, 4.0 GHz | 12 | 1.85 fF | 0.961 to 1.071 | 1.91 | −0.09 to +0.61 LSB | | 2.90 |
| interp, ss, −40 °C, 4.0 GHz | 12 | 1.85 fF | 0.927 to 1.138 | 1.73 | −0.48 to +0.02 LSB | | 2.99 |
| interp, tt, −40 °C, 3.5 GHz | 8 | 5.55 fF | 0.859 to 1.194 | 1.68 | −0.93 to −0.23 LSB | | 3.71 |
| interp, tt, −40 °C, 3.5 GHz | 8 | 7.4 fF | 0.899 to 1.097 | 1.80 | −0.23 to +0.27 LSB | | 3.54 |
| interp, ss, 125 °C, 3.0 GHz | 8 | 5.55 fF | 0.951 to 1.068 | 2.22 | −0.79 to +0.11 LSB | | 3.18 |

At ss and 4.0 GHz the 1.85 fF step puts the edge between the two causes of DNL and meets 0.75 LSB by 0.076, with each seed at 0.42 to 0.67 LSB and the input crossings alone at 0.284 LSB. The cold ss die lands in the same band and N and keeps its steps. At tt, −40 °C and 3.5 GHz, 5.55 fF meets the steps by only 0.006, and 7.4 fF by 0.103. ss at 3.0 GHz was meant as a hot point of the same index as the cold tt point, but it lands in band 8 at N = 12 (index 14), not index 12. The points that share index 12 with the cold tt point are ss at 2.5 GHz (band 6, N = 10), tt at 4.0 GHz (band 9, N = 16) and tt at 125 °C at 4.5 and 5.0 GHz (bands 10 and 11), and none of them shares its band and N. A table with one entry for each band and N can therefore give the cold point 7.4 fF without moving any other, and the finer step is needed for ss at 4.0 GHz.

### Sweep at −40 and 125 °C

`make interp-sweep` at tt, ss and ff with `--at temp=-40` and `--at temp=125`, and bench interp_mismatch at ss at every N, were run on attempt 4. Beside the cold tt point they found these misses.

- ff at 125 °C and 4.0 GHz (band 3, 25.9 fF): bench interp first stopped because summing node 9 did not cross its complement in the period that it reads. Its rising crossing fell 0.04 ps before that period and the next one 0.01 ps past its end, so the bench, and not the circuit, failed. `clamon.monitor.decision_instants` now looks an eighth of a period past the end for a crossing, as bench interp_mismatch already did, and the rerun gave 0.894 to 1.072. The steps of the other 65 runs, recomputed from their waveforms, did not change. The same load forced on the schematic of attempt 5 gave 0.895 to 1.071 at 3.42 spacings (sim_cpu_min 2.66).
- DNL at ss from N = 14 to 17 (table below).

Every other run met ±20%, but the edges spread from 1.58 to 3.59 spacings: 1.58 to 1.71 for tt at −40 °C from 2.75 to 4.5 GHz, 1.63 and 1.68 for ss at −40 °C at 2.5 and 2.75 GHz, 2.38 to 2.68 for tt at 125 °C from 2.75 to 3.5 GHz, and 2.43 to 3.59 for ff at 125 °C from 2.75 GHz up.

| N | f_out (GHz) | Band | Load | DNL | INL | Inputs alone | Slew | sim_cpu_min |
|---|---|---|---|---|---|---|---|---|
| 10 | 2.50 | 6 | 3.7 fF | 0.677 | 0.559 | 0.297 | 86.9 ps | 8.30 |
| 11 | 2.75 | 7 | 3.7 fF | 0.680 | 0.557 | 0.328 | 82.8 ps | 8.15 |
| 12 | 3.00 | 8 | 3.7 fF | 0.696 | 0.592 | 0.321 | 80.0 ps | 8.04 |
| 13 | 3.25 | 9 | 3.7 fF | 0.715 | 0.632 | 0.283 | 77.5 ps | 7.90 |
| 14 | 3.50 | 10 | 3.7 fF | 0.752 | 0.677 | 0.235 | 75.4 ps | 7.75 |
| 15 | 3.75 | 11 | 3.7 fF | 0.803 | 0.712 | 0.228 | 73.6 ps | 7.94 |
| 16 | 4.00 | 12 | 3.7 fF | 0.846 | 0.735 | 0.247 | 72.1 ps | 6.23 |
| 17 | 4.25 | 12 | none | 0.766 | 0.539 | 0.534 | 50.8 ps | 6.22 |
| 18 | 4.50 | 13 | none | 0.716 | 0.544 | 0.457 | 48.8 ps | 6.13 |
| 19 | 4.75 | 13 | none | 0.692 | 0.545 | 0.387 | 47.0 ps | 6.81 |
| 20 | 5.00 | 14 | none | 0.682 | 0.549 | 0.327 | 45.4 ps | 6.64 |

All figures are in LSB except the slew, and every run had zero missing codes. With 3.7 fF the DNL grows with the edge and passes 0.75 LSB at 2.11 spacings (N = 14). Without load at N = 17 the edge is 1.73 spacings and the uneven steps of the input crossings take the DNL over.

### Table

The four-bit table starts as twice the three-bit one and changes these entries.

- ss at 125 °C from N = 14 to 17 (bands 10, 11, 12 and 12) takes 1.85 fF, where 3.7 fF or none missed the DNL.
- Cold dies with short edges take more load: tt at −40 °C from N = 11 to 18 (bands 5 to 11), tt at 25 °C from N = 16 to 18 (bands 9 to 11, two of them shared with the cold die), and ss at −40 °C at N = 10 and 11 (bands 7 and 8).
- Hot dies with long edges take less: tt at 125 °C at N = 11 to 14 and 17, ff at 125 °C at every N from 11, and ff at −40 °C at N = 13 and 14.
- The entries between ff at −40 and 125 °C take a setting between theirs.

For ff and tt at 125 °C the edges of the sweep fit a time proportional to the load plus about 6 fF, which set those entries in one pass. Bench interp with the table (schematic) gave the following at every changed point of the sweep and at the rows' frequencies.

| Corner | f_out | Band | Setting | Steps | Edge (spacings) | Reading errors | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| ff, −40 °C | 2.5 GHz | 0 | 14 | 0.860 to 1.090 | 1.94 | −0.45 to +0.45 LSB | 3.59 |
| ff, −40 °C | 2.75 GHz | 0 | 13 | 0.868 to 1.079 | 2.00 | −0.59 to +0.31 LSB | 4.70 |
| ff, −40 °C | 3.25 GHz | 2 | 12 | 0.868 to 1.065 | 2.19 | +0.23 to +0.93 LSB | 4.27 |
| ff, −40 °C | 3.5 GHz | 3 | 11 | 0.869 to 1.065 | 2.19 | −0.11 to +0.39 LSB | 4.40 |
| ff, −40 °C | 4.0 GHz | 5 | 8 | 0.883 to 1.061 | 2.05 | +0.12 to +0.82 LSB | 3.38 |
| ff, −40 °C | 5.0 GHz | 9 | 6 | 0.895 to 1.056 | 2.08 | −0.04 to +0.66 LSB | 2.54 |
| ff, 125 °C | 2.75 GHz | 0 | 13 | 0.856 to 1.077 | 2.31 | +0.05 to +0.55 LSB | 3.37 |
| ff, 125 °C | 3.0 GHz | 0 | 11 | 0.862 to 1.072 | 2.23 | +0.02 to +0.52 LSB | 2.56 |
| ff, 125 °C | 3.25 GHz | 0 | 10 | 0.863 to 1.069 | 2.26 | −0.52 to +0.38 LSB | 2.57 |
| ff, 125 °C | 3.5 GHz | 1 | 9 | 0.866 to 1.069 | 2.25 | +0.35 to +1.25 LSB | 2.60 |
| ff, 125 °C | 3.75 GHz | 2 | 8 | 0.870 to 1.068 | 2.24 | +0.21 to +0.91 LSB | 2.73 |
| ff, 125 °C | 4.0 GHz | 3 | 7 | 0.881 to 1.065 | 2.16 | −0.12 to +0.38 LSB | 2.34 |
| ff, 125 °C | 4.25 GHz | 4 | 7 | 0.873 to 1.067 | 2.27 | −0.16 to +0.34 LSB | 1.93 |
| ff, 125 °C | 4.5 GHz | 5 | 6 | 0.884 to 1.064 | 2.20 | −0.19 to +0.31 LSB | 2.41 |
| ff, 125 °C | 4.75 GHz | 6 | 6 | 0.875 to 1.067 | 2.30 | −0.23 to +0.27 LSB | 2.34 |
| ff, 125 °C | 5.0 GHz | 7 | 5 | 0.893 to 1.058 | 2.18 | +0.14 to +1.04 LSB | 1.53 |
| ss, −40 °C | 2.5 GHz | 7 | 3 | 0.905 to 1.135 | 1.70 | −1.14 to −0.64 LSB | 2.97 |
| ss, −40 °C | 2.75 GHz | 8 | 3 | 0.934 to 1.072 | 1.81 | −1.20 to −0.70 LSB | 3.75 |
| ss, −40 °C | 4.0 GHz | 12 | 1 | 0.940 to 1.150 | 1.75 | −1.48 to −0.98 LSB | 2.94 |
| ss, −40 °C | 5.0 GHz | 15 | 0 | 0.899 to 1.110 | 1.72 | −1.30 to −0.40 LSB | 1.58 |
| ss, 125 °C | 2.5 GHz | 6 | 2 | 0.884 to 1.181 | 1.74 | −0.09 to +0.41 LSB | 3.14 |
| ss, 125 °C | 3.5 GHz | 10 | 1 | 0.930 to 1.154 | 1.81 | −0.29 to +0.21 LSB | 2.74 |
| ss, 125 °C | 3.75 GHz | 11 | 1 | 0.945 to 1.117 | 1.87 | −0.94 to −0.04 LSB | 2.37 |
| ss, 125 °C | 4.0 GHz | 12 | 1 | 0.948 to 1.075 | 1.94 | −1.09 to −0.39 LSB | 2.97 |
| ss, 125 °C | 4.25 GHz | 12 | 1 | 0.956 to 1.036 | 2.02 | −0.44 to +0.06 LSB | 2.02 |
| ss, 125 °C | 5.0 GHz | 14 | 0 | 0.938 to 1.119 | 1.83 | −0.19 to +0.71 LSB | 1.49 |
| tt, −40 °C | 2.5 GHz | 3 | 8 | 0.900 to 1.054 | 2.01 | −0.04 to +0.46 LSB | 2.63 |
| tt, −40 °C | 2.75 GHz | 5 | 5 | 0.855 to 1.148 | 1.68 | −0.79 to −0.09 LSB | 4.11 |
| tt, −40 °C | 3.0 GHz | 6 | 5 | 0.885 to 1.102 | 1.79 | −0.74 to +0.17 LSB | 3.33 |
| tt, −40 °C | 3.25 GHz | 7 | 5 | 0.908 to 1.056 | 1.90 | −0.18 to +0.32 LSB | 3.59 |
| tt, −40 °C | 3.5 GHz | 8 | 4 | 0.902 to 1.089 | 1.82 | −0.23 to +0.27 LSB | 3.72 |
| tt, −40 °C | 3.75 GHz | 9 | 3 | 0.881 to 1.153 | 1.71 | −0.87 to +0.03 LSB | 3.29 |
| tt, −40 °C | 4.0 GHz | 10 | 3 | 0.903 to 1.121 | 1.77 | −0.82 to +0.08 LSB | 3.08 |
| tt, −40 °C | 4.25 GHz | 10 | 3 | 0.922 to 1.084 | 1.85 | −0.37 to +0.13 LSB | 2.36 |
| tt, −40 °C | 4.5 GHz | 11 | 3 | 0.936 to 1.048 | 1.93 | −0.41 to +0.09 LSB | 3.13 |
| tt, −40 °C | 5.0 GHz | 13 | 2 | 0.931 to 1.105 | 1.82 | −0.50 to 0.00 LSB | 1.75 |
| tt, 25 °C | 2.5 GHz | 3 | 8 | 0.890 to 1.059 | 2.13 | −0.02 to +0.48 LSB | 2.82 |
| tt, 25 °C | 4.0 GHz | 9 | 3 | 0.922 to 1.078 | 1.88 | −0.29 to +0.21 LSB | 3.01 |
| tt, 25 °C | 4.25 GHz | 10 | 3 | 0.937 to 1.039 | 1.97 | −1.04 to −0.34 LSB | 2.39 |
| tt, 25 °C | 4.5 GHz | 11 | 3 | 0.943 to 1.043 | 2.05 | −0.88 to +0.02 LSB | 3.04 |
| tt, 25 °C | 5.0 GHz | 12 | 2 | 0.948 to 1.060 | 1.94 | −0.97 to −0.07 LSB | 1.93 |
| tt, 125 °C | 2.75 GHz | 3 | 6 | 0.901 to 1.057 | 2.12 | −0.03 to +0.47 LSB | 3.65 |
| tt, 125 °C | 3.0 GHz | 4 | 5 | 0.909 to 1.048 | 2.06 | −0.07 to +0.42 LSB | 2.91 |
| tt, 125 °C | 3.25 GHz | 5 | 5 | 0.906 to 1.056 | 2.18 | −0.12 to +0.38 LSB | 3.32 |
| tt, 125 °C | 3.5 GHz | 6 | 4 | 0.921 to 1.042 | 2.09 | −0.16 to +0.34 LSB | 2.96 |
| tt, 125 °C | 4.25 GHz | 9 | 3 | 0.937 to 1.041 | 2.11 | −0.78 to +0.12 LSB | 1.90 |

Every run meets ±20%, and every edge lies between 1.68 and 2.31 spacings. The readings are within 1.48 LSB (ss at −40 °C and 4.0 GHz), as with attempt 4, where ss at −40 °C read up to 1.59 LSB off. Bench interp_mismatch at ss with the table (schematic, 20 seeds) gave these.

| N | f_out (GHz) | Band | Setting | DNL | INL | Inputs alone | Slew | sim_cpu_min |
|---|---|---|---|---|---|---|---|---|
| 10 | 2.50 | 6 | 2 | 0.672 | 0.558 | 0.301 | 87.5 ps | 8.74 |
| 14 | 3.50 | 10 | 1 | 0.675 | 0.555 | 0.316 | 65.0 ps | 7.46 |
| 15 | 3.75 | 11 | 1 | 0.673 | 0.558 | 0.323 | 62.8 ps | 7.11 |
| 16 | 4.00 | 12 | 1 | 0.683 | 0.582 | 0.309 | 61.0 ps | 9.11 |
| 17 | 4.25 | 12 | 1 | 0.698 | 0.613 | 0.283 | 59.4 ps | 7.97 |
| 20 | 5.00 | 14 | 0 | 0.671 | 0.560 | 0.286 | 45.9 ps | 8.75 |

The points of the sweep that the table did not move keep their load and were not rerun, apart from the rows' frequencies above. Their steps with attempt 4 lie within ±20% and their edges between 1.70 and 2.30 spacings. The DNL at N = 11 to 13, 18 and 19 keeps its load as well (0.680 to 0.716 LSB with attempt 4, table above). N = 11, 12, 18 and 19 were rerun with the four-bit table and the faster mismatch bench of commit d19d110 (`make dnl-sweep` with the old printouts of those points moved aside, schematic, ss, 125 °C, seeds 1 to 20, four runs side by side):

| N | f_out (GHz) | Setting | DNL | INL | Inputs alone | Slew | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| 11 | 2.75 | 2 | 0.686 | 0.560 | 0.329 | 83.5 ps | 6.99 |
| 12 | 3.00 | 2 | 0.702 | 0.597 | 0.312 | 80.7 ps | 7.09 |
| 18 | 4.50 | 0 | 0.692 | 0.544 | 0.410 | 49.2 ps | 6.99 |
| 19 | 4.75 | 0 | 0.684 | 0.545 | 0.344 | 47.5 ps | 6.73 |

Every one meets 0.75 LSB with no missing code. N = 13 was not rerun, and its row dnl_between holds 0.722 LSB in the CI run of d19d110. Dies at temperatures between −40 and 125 °C land between the entries set here and were not run.

## Measuring the DNL

The specification holds the largest DNL over fixed mismatch seeds at ss to 0.75 LSB, before any correction, at 2.5 and 5.0 GHz (row dnl; row dnl_stretch asks for 0.5 LSB and gates nothing). Mismatch is 15 mV sigma on delvtrand of every device, whatever its size, so a larger device has the same threshold spread as a small one.

Bench interp_mismatch (`python -m clamon interp_mismatch`, clamon/bench_interp_mismatch.py) runs seeds 1 to 20 at the output frequency in SIGNOFF_FOUT_GHZ. The dnl rows name ss alone, and signoff runs the bench only there, so the bench exits with an error at any other corner instead of simulating. clamon/mismatch.py puts delvtrand = agauss(0, 15 mV, 1) on every device of phbuf, interp, refpath and arbiter, and each seed is written ahead of the corner's header.

The decision instant of each code is found in two decks per seed.

1. benches/interp_edges.spice runs the monitor with offsets on phbuf, interp and refpath. The ring phases come from trapezoidal sources through 1 kΩ with 10-90% edges of a quarter period, every output carries a logic input, and the reference stays low so the arbiters only load the summing nodes. The monitor needs about three periods from a zero start to reach its running state, because a bus capacitor whose switch is off floats, so the fourth period is read. For each arbiter the bench finds where its input difference crosses zero on the rising and on the falling side, and the common level of the two inputs there.
2. benches/interp_offsets.spice holds the 16 arbiters with their own offsets. Each arbiter's inputs are held at the common level of its rising crossing with a differential input d, the clock fires, the inputs move to the falling crossing's level and the clock fires again. Five bisection steps on d from ±125 mV, for all arbiters at once, give each arbiter's offset at both crossings within 4 mV. An offset that reads on the same side at every step may lie outside the bracket, so it stops the bench with an error.
3. Arbiter j turns m(j) on, and m(j + 16) off, where its input difference rises through the rising-crossing offset, and turns them back where it falls through the falling-crossing offset. Each instant is the crossing nearest the zero crossing, so that one just past the end of the period is still found. Every stretch between those 64 instants is decoded with the same bubble filter and run search as the logic (`clamon.monitor.decode`), which gives each code's width in the period.

DNL is each width in LSB minus one. INL is each code's lower edge against its place, about the mean, because the 32 codes span exactly one period. The bench prints each seed's worst DNL and INL as progress lines, with the DNL of the input crossings alone (zero offsets), the rms of the arbiter offsets and the code widths.

| Figure | Meaning |
|---|---|
| `interp_mismatch.dnl_lsb` | largest DNL magnitude over every seed and code (rows dnl and dnl_stretch) |
| `interp_mismatch.inl_lsb` | largest INL magnitude over every seed and code |
| `interp_mismatch.dnl_inputs_lsb` | largest DNL magnitude from the input crossings alone, every arbiter offset zero |
| `interp_mismatch.missing_codes` | codes of zero width, summed over the seeds |
| `interp_mismatch.slew_ps` | mean 10-90% time of a straight edge with the slope that each arbiter input has where it is decided, over the seeds |

The slew is read from the slope and not from the 10% and 90% levels, because the summing nodes stop short of them. The static offset of an arbiter stands for its decision on a moving input, and the clock edge comes from a driver of refpath's sizes. The kickback of the arbiters into the summing nodes is that of a 1 kΩ source and not of the real node.

Run it with `signoff sim signoff/clamon.toml interp_mismatch`. The measurement code has its tests in tests/test_monitor_dnl.py.

## DNL results

Bench interp_mismatch at ss on the schematic netlists, 20 seeds at each frequency, with the scaled ring and the four-bit table of attempt 5 (`signoff sim signoff/clamon.toml interp_mismatch --corner ss`):

| Figure | 2.5 GHz (band 6, setting 2) | 5.0 GHz (band 14, setting 0) |
|---|---|---|
| DNL | 0.672 LSB | 0.671 LSB |
| DNL a seed | 0.46 to 0.67 | 0.42 to 0.67 |
| INL | 0.558 LSB | 0.560 LSB |
| DNL of the input crossings alone | 0.301 LSB | 0.286 LSB |
| Arbiter offsets (rms a seed) | 16.1 to 28.3 mV | 15.1 to 28.2 mV |
| Slew at the arbiter inputs | 87.5 ps (1.75 spacings) | 45.9 ps (1.84 spacings) |
| Missing codes | 0 | 0 |
| sim_cpu_min | 8.74 | 8.75 |

Row dnl is met at both frequencies, by 0.078 and 0.079 LSB. Both frequencies keep the load of the three-bit table (3.7 fF and none), and the 1.85 fF branch that is now off on every bus moved the DNL by 0.005 and 0.011 LSB against the runs of attempt 4 (0.677 and 0.682 LSB, sim_cpu_min 5.76 and 5.57). The CPU times of these runs are higher because they shared the machine with other simulations. The stretch figure of 0.5 LSB is out of reach in this architecture. About 0.2 to 0.3 LSB of each seed comes from the fine-step pattern and the phase buffers, which the input crossings alone show, and the rest is the 21 mV of the arbiter's input pair over an edge of 1.7 to 1.8 spacings. Neither term can shrink much, because the edge can't be shorter than about 1.7 spacings without breaking the steps, and no device size lowers the input pair's offset.

## DNL over N

`make -j3 dnl-sweep` runs bench interp_mismatch at ss and 125 °C at every N from 10 to 20 and keeps each printout in build/dnl-sweep. With the ring as it is now (R0 at 3.45 kΩ) and the table of "Bus load", every N meets 0.75 LSB (bench interp_mismatch, schematic, ss, 125 °C, seeds 1 to 20, beside other simulations). The slew is that at the arbiter inputs, and the edge is the slew over 1/(8 f_out).

| N | f_out (GHz) | Band | Setting | DNL (LSB) | INL (LSB) | Inputs alone (LSB) | Slew (ps) | Edge (spacings) | Missing codes | sim_cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 2.50 | 7 | 3 | 0.720 | 0.624 | 0.300 | 97.9 | 1.96 | 0 | 4.17 |
| 11 | 2.75 | 8 | 2 | 0.686 | 0.560 | 0.329 | 83.5 | 1.84 | 0 | 3.02 |
| 12 | 3.00 | 9 | 2 | 0.702 | 0.597 | 0.312 | 80.7 | 1.94 | 0 | 4.35 |
| 13 | 3.25 | 10 | 2 | 0.722 | 0.643 | 0.272 | 78.3 | 2.04 | 0 | 4.21 |
| 14 | 3.50 | 11 | 1 | 0.674 | 0.556 | 0.316 | 65.0 | 1.82 | 0 | 3.04 |
| 15 | 3.75 | 11 | 1 | 0.672 | 0.559 | 0.322 | 62.8 | 1.88 | 0 | 3.53 |
| 16 | 4.00 | 12 | 1 | 0.684 | 0.583 | 0.310 | 61.0 | 1.95 | 0 | 3.42 |
| 17 | 4.25 | 13 | 1 | 0.698 | 0.613 | 0.284 | 59.4 | 2.02 | 0 | 2.99 |
| 18 | 4.50 | 13 | 0 | 0.692 | 0.544 | 0.410 | 49.2 | 1.77 | 0 | 3.39 |
| 19 | 4.75 | 14 | 0 | 0.684 | 0.545 | 0.344 | 47.5 | 1.80 | 0 | 3.24 |
| 20 | 5.00 | 15 | 0 | 0.671 | 0.561 | 0.288 | 45.9 | 1.84 | 0 | 3.17 |

The tightest point is N = 13 (3.25 GHz, band 10, setting 2) with 0.722 LSB, 0.028 under the limit, which row dnl_between holds.

### Earlier sweep

On the ring with R0 at 3 kΩ the sweep gave the table below (bench interp_mismatch, schematic, ss, 125 °C, seeds 1 to 20, the three-bit load table of that time). The slew is that at the arbiter inputs, and the edge is the slew over 1/(8 f_out). A DNL above 0.75 LSB misses the specification and is marked. The 11 runs took 80.1 CPU-minutes of simulation beside other simulations on the machine.

| N | f_out (GHz) | Band | Setting | DNL (LSB) | INL (LSB) | Inputs alone (LSB) | Slew (ps) | Edge (spacings) | Missing codes | sim_cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 2.50 | 6 | 1 | 0.677 | 0.559 | 0.297 | 86.9 | 1.74 | 0 | 8.30 |
| 11 | 2.75 | 7 | 1 | 0.680 | 0.557 | 0.328 | 82.8 | 1.82 | 0 | 8.15 |
| 12 | 3.00 | 8 | 1 | 0.696 | 0.592 | 0.321 | 80.0 | 1.92 | 0 | 8.04 |
| 13 | 3.25 | 9 | 1 | 0.715 | 0.632 | 0.283 | 77.5 | 2.01 | 0 | 7.90 |
| 14 | 3.50 | 10 | 1 | **0.752, misses 0.75** | 0.677 | 0.235 | 75.4 | 2.11 | 0 | 7.75 |
| 15 | 3.75 | 11 | 1 | **0.803, misses 0.75** | 0.712 | 0.228 | 73.6 | 2.21 | 0 | 7.94 |
| 16 | 4.00 | 12 | 1 | **0.846, misses 0.75** | 0.735 | 0.246 | 72.1 | 2.31 | 0 | 6.23 |
| 17 | 4.25 | 12 | 0 | **0.766, misses 0.75** | 0.539 | 0.534 | 50.8 | 1.73 | 0 | 6.22 |
| 18 | 4.50 | 13 | 0 | 0.716 | 0.544 | 0.457 | 48.8 | 1.76 | 0 | 6.13 |
| 19 | 4.75 | 13 | 0 | 0.692 | 0.545 | 0.387 | 47.0 | 1.79 | 0 | 6.81 |
| 20 | 5.00 | 14 | 0 | 0.682 | 0.549 | 0.327 | 45.4 | 1.82 | 0 | 6.64 |

Four points miss 0.75 LSB, N = 14 to 17 (3.5 to 4.25 GHz), by 0.002, 0.053, 0.096 and 0.016 LSB. The tightest point of the sweep is N = 16 (4.0 GHz, band 12, setting 1) with 0.846 LSB, as in "Load table at 4.0 GHz and at −40 °C". The tightest point that meets the limit is N = 13 (3.25 GHz, band 9, setting 1), 0.715 LSB, 0.035 under it. Row dnl holds N = 10 and 20, where the sweep gives the figures of "DNL results".

The misses follow the two causes found at 4.0 GHz. With setting 1 the edge grows from 1.74 spacings at N = 10 to 2.31 at N = 16 and the DNL with it, while the input crossings alone stay between 0.23 and 0.33 LSB, so the arbiter offsets over the longer edge make the difference. At N = 17 setting 0 gives an edge of 1.73 spacings, and the uneven steps alone reach 0.534 LSB. No seed at any N has a missing code.

## Attempts

Every figure below is from bench interp_mismatch at ss on the schematic netlists, 20 seeds at each frequency, unless a line says otherwise. Attempts 0 to 2 ran with seven bisection steps (within 2 mV), an eighth of an LSB as the largest step of the edge deck and a longer offset deck. Six steps from ±0.25 V and a quarter LSB read the first cut at 2.213 LSB at 2.5 GHz and 1.917 LSB at 5.0 GHz. The bench now starts its five steps from ±125 mV, which the first cut's offsets of up to 77 mV rms would have overrun.

| Attempt | Circuit | DNL 2.5 / 5.0 GHz | INL | Inputs alone | Arbiter offsets (rms a seed) | Slew | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| 0 | First cut | 2.209 / 1.907 | 1.763 / 1.893 | 1.116 / 1.243 | 29.8 to 76.9 mV | 85.7 / 49.0 ps | 14.3 / 14.5 |
| 1 | Capacitive interpolator, one arbiter for each phase pair, load from N | 0.735 / 0.707 | 0.640 / 0.542 | 0.487 / 0.489 | 14.2 to 27.9 mV | 99.6 / 44.1 ps | 7.1 / 7.2 |
| 2 | First-cut interpolator with the arbiters of attempt 1 | 1.09 to 1.83 / 0.98 to 2.09 a seed, seeds 1 to 10 | | 0.52 to 1.12 / 0.65 to 1.24 a seed | 40.0 to 99.3 mV | | stopped after 10 seeds |
| 3 | Attempt 1 with a fixed bus capacitor chosen by hand for each corner | as attempt 1 at ss | | | | | |
| 4 | Attempt 1 with three load bits from the band and N | 0.677 / 0.683 | 0.559 / 0.550 | 0.297 / 0.328 | 15.1 to 28.3 mV | 86.9 / 45.4 ps | 5.9 / 5.6 |
| 5 | Attempt 4 with a fourth load bit of 1.85 fF and an entry for each band and N (the product) | 0.672 / 0.671 | 0.558 / 0.560 | 0.301 / 0.286 | 15.1 to 28.3 mV | 87.5 / 45.9 ps | 8.7 / 8.7 |

The first cut drove each summing node from its own weighted inverter pair, with 32 arbiters each sensing one node against its complement. It had four missing codes at 2.5 GHz and five at 5 GHz, and every seed missed 0.75 LSB at both frequencies (doc/failures/monitor-dnl-mismatch.md).

Attempt 1 is the circuit of the product with switched bus loads of 2.2 fF (ld0) and 4.5 fF (ld1) behind 2-fin switches, set from N alone. It met the DNL row at ss but missed the fine steps at tt and ff.

| Corner | Load setting | Steps 2.5 GHz | Steps 5.0 GHz | Edge in phase spacings |
|---|---|---|---|---|
| ss | from N (3, 0) | 0.88 to 1.18 | 0.88 to 1.12 | 1.99 / 1.77 |
| tt | from N (3, 0) | 0.74 to 1.31 | 0.72 to 1.59 | 1.58 / 1.46 |
| ff | from N (3, 0) | 0.52 to 2.12 | 0.54 to 2.09 | 1.07 / 1.17 |

Attempt 2 kept the first-cut interpolators and took the arbiters of attempt 1. The first-cut summing nodes cross at 0.50 to 0.56 V at ss (attempt 1's at about 0.32 V), where the latch and not the input pair decides, and the DNL was no better than the first cut's over the same seeds (doc/failures/monitor-arbiter-crossing-level.md).

Attempt 3 added an ideal capacitor on every phase bus, chosen by hand for each corner and frequency, and met ±20% at every corner (0.85 to 1.19 LSB) with loads from 0 to 26 fF. It showed that a load chosen for the corner mends the steps.

Attempt 4 replaced the two load bits by three binary ones of 3.7, 7.4 and 14.8 fF and chose the setting from the band and N. The first build, with switches of 2, 4 and 8 fins, bent the bus edge and missed the steps at tt, 2.5 GHz and ff, 5.0 GHz (doc/failures/monitor-load-switch-size.md). A first table on the band alone gave ff at 3.75 GHz (band 5, setting 3) steps up to 1.174 at 1.68 spacings, while tt at 2.5 GHz (band 3, setting 3) had 1.81 spacings, which is why the table also takes N.

Attempt 5 is the product. It adds a fourth bit of 1.85 fF and sets the load for each band and N, because the index of attempt 4 can't see temperature and its 3.7 fF step was too coarse for the DNL at ss between 3.5 and 4.25 GHz (section "Finer load step"). Its CPU times are those of a shared machine.

## Monitor accuracy in the loop

Bench loop runs the whole IP on transistors at N = 20 and compares each monitor reading, less the zero reading, with the delay from ring phase 0 to the buffered reference edge (node `ref` after refbuf, the reference at the detector and monitor input) in the same run (row monitor_accuracy, at most 2 LSB). It loads the monitor with the setting of the band it runs in.

The zero is taken as the product takes it. The logic stores the zero after the acquisition, with the loop locked at N·f_ref and the detector on, and bench loop does the same: the whole IP starts in lock, the detector runs, the zero pin is high for two reference cycles and the second zero-mode word is stored. The zero-mode reading is refpath's delay to the arbiters' clock in codes of the ring's period, about 33 codes at ss and 5 GHz. Subtracting it refers PHASE to the reference edge at refpath's input, which is the buffered reference at the detector and monitor input (node `ref`), one reference-buffer delay after `ref_in`; the zero does not remove the reference buffer's own delay. A zero taken with the ring free at V_mid of the found band, up to 5% off N·f_ref as the logic took it before, would move every reading by up to 1.6 codes. The logic bench's case zero_at_lock runs the sequence around a plant with a 206 ps path offset and a band 5% slow at V_mid, and PHASE reads within one code of the ring phase.

| Corner | Band | Setting | monitor_error_lsb | Errors by cycle | sim_cpu_min |
|---|---|---|---|---|---|
| tt | 12 | 2 | 0.99 | −0.99 to −0.14 | 12.4 |
| ss | 14 | 0 | 0.48 | −0.31 to +0.48 | 11.7 |
| ff | 9 | 6 | 0.66 | −0.45 to +0.66 | 17.8 |

These figures come from the CI run of d19d110 (bench loop, transistor schematic, 50 steps a ring cycle at tt and ss and 66 at ff, zero taken in lock as above, the four-bit load table, whose settings at these bands put the same load on the buses as the three-bit table did). Row monitor_accuracy is met at every corner. At tt the zero sits on a code boundary: it reads 23 at 50 steps a cycle and 22 at 66 and 80, so the tt figure is about 0.25 LSB above that of the finer steps (failure note "Loop bench: monitor zero one code off at 40 steps a cycle"). Earlier runs, described below, took the same zero in the bench.

These are transistor runs with the scaled ring. The ss run used the refit table, and every lock row of bench loop is met there as well (model_agreement 11.1%, loop_start 0.82 ppm, zero code 1). The tt and ff figures are those of doc/failures/ring-top-band-wire-load.md, made with the table of attempt 2, and were not rerun with the refit table. That note records neither their band nor their setting. At the bands that bench interp finds at N = 20 (12 at tt and 9 at ff) both tables give the same settings, 1 and 3. With the first-cut ring the monitor read 0.46, 0.52 and 0.87 LSB at ss, tt and ff, and with the scaled ring and the table of attempt 2 it read 12.81 LSB at ss, because the zero-mode pulse was lost (doc/failures/monitor-zero-runt.md). The first cut read 0.51, 1.84 and 0.70 LSB at tt, ss and ff. The landed monitor first read 3.54 LSB at ss, 2.3 to 3.5 LSB high in every cycle, because the zero-mode arbiter clock was cut short (doc/failures/monitor-zero-pulse.md). With the shorter reset pulse, bench interp at ss and 5.0 GHz reads the four known delays −0.19 to +0.71 LSB off.

The terms below make up the error at ss and 5 GHz.

| Term | Size | Source |
|---|---|---|
| Quantisation | up to ±1 LSB | The reading and the stored zero are each the floor of a sampling instant, so their difference can be off by nearly one code either way. |
| Nonlinearity | 0.15 LSB peak to peak (0.19 at 2.5 GHz) | INL of the decision instants of bench interp at ss, no mismatch |
| Zero residue | 0.35 LSB | the 2.2 ps between the zero-mode and normal arbiter clocks in a deck of bench interp at ss and 5.0 GHz |
| Mismatch | INL up to 0.56 LSB | bench interp_mismatch at ss, which bench loop does not include |

Adding the INL of 0.56 LSB under mismatch to the loop's 0.46 LSB gives 1.02 LSB at ss. That sum is an estimate, because no run has both.

## CPU time

| Bench | Runs | sim_cpu_min |
|---|---|---|
| interp | one corner and frequency, band search included (about 0.5 of it) | 1.3 to 2.4 |
| interp_mismatch | ss, 2.5 and 5.0 GHz together | 11.3 |
| interp_mismatch | ss, 4.0 GHz alone | 5.3 to 6.0 |
| interp | make interp-sweep, 66 runs beside other simulations | 217.2 in all, 1.9 to 4.6 a run |
| interp_mismatch | make dnl-sweep, ss, 11 runs beside other simulations | 80.1 in all, 6.1 to 8.3 a run |
| loop | one corner, N = 20 | 11.5 to 13.2 |
| logic | cases around the plant, tt | 0.25 |
| interp | CI run of d19d110, 12 runs of the rows | 1.6 to 4.3 a run |
| interp_mismatch | CI run of d19d110, ss, 2.5, 3.25, 4.0 and 5.0 GHz | 8.0, 6.8, 6.8 and 7.6 |
| loop | CI run of d19d110, one corner | 11.7 to 17.8 |
| logic | CI run of d19d110 | 0.43 |

### Time points

Benches interp and interp_mismatch take fewer time points than before, and measure the same circuit at the same operating point.

- The ring phases of both benches come from B sources that draw the same trapezoids as the pulse sources they replace. Each corner of a pulse source is a breakpoint, after which ngspice restarts with a step a tenth as long, and the 16 corners a period took about a quarter of the time points of the edge deck.
- Bench interp runs at a largest step of a fifth of an LSB, at most 2 ps (2 ps at 2.5 GHz, 1.25 ps at 5.0 GHz), instead of 1 ps. At ff and −40 °C the step collapses at 2.5 and 4.0 GHz, so a collapse reruns the deck once at 1 ps, and those two points cost about what they did before.
- The offset search of bench interp_mismatch takes five steps from ±125 mV instead of six from ±0.25 V. The dropped step tested ±125 mV, which tells nothing about an offset within that range, so both searches try the same inputs and give the same offset within ±117 mV. An offset beyond that stops the bench with an error. The largest offset of seeds 1 to 6 at 2.5 GHz is 59 mV.

The edge deck keeps a quarter LSB, the offset deck 2 ps and the settling time three periods. Longer steps stopped with a step collapse or moved an offset (doc/failures/monitor-longer-steps.md). Two settling periods moved the crossings at 5.0 GHz by up to 0.07 ps, about 0.01 LSB, which the DNL rows can't spare. KLU took as long as the default solver on the edge deck (10.1 against 9.4 s a seed).

The fine steps converge as follows (bench interp decks, schematic).

| Deck | Sources | Largest step | Time points | Steps |
|---|---|---|---|---|
| ss, −40 °C, 2.5 GHz | pulse | 0.5 ps | 18490 | 0.9045 to 1.1354 |
| ss, −40 °C, 2.5 GHz | pulse | 1 ps (before) | 9783 | 0.9046 to 1.1349 |
| ss, −40 °C, 2.5 GHz | pulse | 2 ps | 5294 | 0.9042 to 1.1348 |
| ss, −40 °C, 2.5 GHz | B | 2 ps (after) | 4431 | 0.9045 to 1.1334 |
| ss, 5.0 GHz | pulse | 1 ps (before) | 5447 | 0.9383 to 1.1191 |
| ss, 5.0 GHz | pulse | 2 ps | 3286 | 0.9387 to 1.1124 |
| ss, 5.0 GHz | B | 0.5 ps | 9083 | 0.9389 to 1.1197 |
| ss, 5.0 GHz | B | 1 ps | 4582 | 0.9388 to 1.1182 |
| ss, 5.0 GHz | B | 1.25 ps (after) | 3683 | 0.9380 to 1.1165 |
| ss, 5.0 GHz | B | 2 ps | 2331 | 0.9369 to 1.1129 |
| ss, 2.5 GHz | pulse | 1 ps (before) | 9783 | 0.8835 to 1.1809 |
| ss, 2.5 GHz | B | 0.5 ps | 17538 | 0.8836 to 1.1816 |
| ss, 2.5 GHz | B | 1 ps | 8783 | 0.8835 to 1.1809 |
| ss, 2.5 GHz | B | 2 ps (after) | 4431 | 0.8834 to 1.1788 |

The error of the steps goes with the time step over the period, which is why the step is a share of the LSB, and the B sources add to it because ngspice no longer lands on the corners of the trapezoids. Against the 0.5 ps decks, the runs before the cut read the largest step up to 0.0007 low and the runs after it up to 0.0032 low. At ss and 2.5 GHz, the tightest point of the rows, the cut bench reads 1.1788 against 1.1816 at 0.5 ps and 1.1809 before, and row fine_step_high keeps 0.021 of its margin. Pulse sources at 2 ps read 0.0006 low at ss, −40 °C and 2.5 GHz, but took a fifth more time points there, and at 1 ps the pulse corners doubled the time points of the 6.3 ns run at tt, −40 °C and 3.5 GHz (12797).

In the edge deck of bench interp_mismatch (ss, 2.5 GHz, seeds 1 to 3) the B sources took 581 time points against 788 with pulse sources. Against a deck at an eighth of an LSB, both moved no crossing by more than 0.065 ps, and the DNL of each seed with the same arbiter offsets moved by at most 0.0006 LSB.

The table below compares every printed figure before and after the cut. Each pair of runs is bench interp or interp_mismatch on the schematic netlists (`signoff sim`), the untouched bench (before) and the cut bench (after) on the same machine within about 80 minutes of each other, with other simulations beside them. The machine's speed moved with its load, so compare the totals rather than single points.

| Corner | f_out | Band, setting | Steps before | Steps after | Slew (ps) | Reading error (LSB) | Time points | sim_cpu_min |
|---|---|---|---|---|---|---|---|---|
| tt, 25 °C | 2.5 GHz | 3, 8 | 0.8897 to 1.0591 | 0.8891 to 1.0594 | 106.70 / 106.89 | 0.476 / 0.476 | 9783 / 4431 | 2.89 / 1.72 |
| tt, 25 °C | 4.0 GHz | 9, 3 | 0.9224 to 1.0782 | 0.9219 to 1.0784 | 58.90 / 59.01 | 0.292 / 0.293 | 9059 / 3655 | 2.77 / 1.86 |
| tt, 25 °C | 5.0 GHz | 12, 2 | 0.9478 to 1.0596 | 0.9472 to 1.0600 | 48.41 / 48.44 | 0.970 / 0.970 | 5447 / 3683 | 1.95 / 1.93 |
| ss, 125 °C | 2.5 GHz | 6, 2 | 0.8835 to 1.1809 | 0.8834 to 1.1788 | 87.02 / 87.06 | 0.413 / 0.412 | 9783 / 4431 | 3.26 / 1.61 |
| ss, 125 °C | 4.0 GHz | 12, 1 | 0.9482 to 1.0753 | 0.9493 to 1.0748 | 60.76 / 60.83 | 1.088 / 1.088 | 9059 / 3655 | 2.79 / 1.65 |
| ss, 125 °C | 5.0 GHz | 14, 0 | 0.9383 to 1.1191 | 0.9380 to 1.1165 | 45.74 / 45.78 | 0.711 / 0.808 | 5447 / 3683 | 2.14 / 1.78 |
| ff, −40 °C | 2.5 GHz | 0, 14 | 0.8596 to 1.0903 | 0.8596 to 1.0904 | 97.17 / 97.12 | 0.452 / 0.452 | 9783 / 8783 | 2.89 / 2.40 |
| ff, −40 °C | 4.0 GHz | 5, 8 | 0.8834 to 1.0614 | 0.8834 to 1.0616 | 64.10 / 64.10 | 0.816 / 0.816 | 9060 / 5634 | 2.31 / 3.22 |
| ff, −40 °C | 5.0 GHz | 9, 6 | 0.8953 to 1.0565 | 0.8946 to 1.0565 | 52.05 / 52.03 | 0.662 / 0.661 | 5447 / 3683 | 2.81 / 2.28 |
| ss, −40 °C | 2.5 GHz | 7, 3 | 0.9046 to 1.1349 | 0.9045 to 1.1334 | 85.21 / 85.53 | 1.145 / 1.142 | 9783 / 4431 | 3.32 / 1.28 |
| ss, −40 °C | 5.0 GHz | 15, 0 | 0.8989 to 1.1100 | 0.8982 to 1.1085 | 42.97 / 42.90 | 1.300 / 1.298 | 5447 / 3683 | 2.28 / 1.95 |
| tt, −40 °C | 3.5 GHz | 8, 4 | 0.9023 to 1.0892 | 0.9018 to 1.0895 | 64.96 / 65.12 | 0.272 / 0.273 | 12797 / 3611 | 3.81 / 1.11 |

The steps, slews and reading errors agree within 0.0026, 0.32 ps and 0.004 LSB, except at ss and 5.0 GHz, where the zero and two readings each moved by one code and the largest error went from 0.711 to 0.808 LSB. Every row keeps its verdict. The twelve points took 33.2 CPU-minutes before and 22.8 after, a cut of 31%. The band search (vco_run0, about 1 CPU-minute at every point) is now about half of each run. At ff the interp deck is run twice, so those points save only what the band search and the B sources give.

| f_out | DNL (LSB) | INL (LSB) | Inputs alone (LSB) | Slew (ps) | Missing codes | sim_cpu_min |
|---|---|---|---|---|---|---|
| 2.5 GHz | 0.6722 / 0.6726 | 0.5580 / 0.5577 | 0.3015 / 0.3016 | 87.52 / 87.53 | 0 / 0 | 9.67 / 6.24 |
| 3.25 GHz | 0.7214 / 0.7220 | 0.6424 / 0.6425 | 0.2703 / 0.2716 | 78.31 / 78.30 | 0 / 0 | 8.85 / 6.98 |
| 4.0 GHz | 0.6834 / 0.6840 | 0.5823 / 0.5829 | 0.3088 / 0.3100 | 60.97 / 60.97 | 0 / 0 | 8.07 / 6.76 |
| 5.0 GHz | 0.6713 / 0.6715 | 0.5600 / 0.5613 | 0.2863 / 0.2884 | 45.93 / 45.93 | 0 / 0 | 8.76 / 7.41 |

The DNL moved by at most 0.0006 LSB and the INL by at most 0.0013 LSB, and the four frequencies took 35.4 CPU-minutes before and 27.4 after, a cut of 23%. Of a run at 5.0 GHz the edge decks took 4.4 minutes of wall time before and 3.4 after, the offset decks 4.5 and 3.6, and the band search 0.9.

Run side by side with little else on the machine, the untouched and the cut bench took 2.59 and 1.44 CPU-minutes for interp at tt and 4.0 GHz (time points of the interp deck 9059 and 3655, band search 0.8 minutes of wall time in both), and 8.78 and 7.27 for interp_mismatch at ss and 2.5 GHz, with the figures of the tables above.

With the cut bench, the patched copy of the interp fault read a largest step of 30.998 at tt, −40 °C and 3.5 GHz and failed row fine_step_cold_typical_high (1.94 CPU-minutes).


## Fault

tests/faults/interp_weights.patch gives every interpolator's 3:1 node the weights of its 1:3 node (1 unit from the leading bus, 3 from the next). Phases 4i + 1 and 4i + 3 then cross together, after 4i + 2, and bench interp at tt and 2.5 GHz on a patched copy reads a largest step of 30.98 LSB (a backward step taken around the period), so it fails fine_step_high. fine_step_low still passes (0.892), because the backward step wraps. The fault entry in signoff/clamon.toml names fine_step_cold_typical_high, the same figure at tt, −40 °C and 3.5 GHz, which reruns one interp run in place of six. In the CI run of d19d110 the patched copy read a largest step of 31.00 there and failed that row (2.2 CPU-minutes).
