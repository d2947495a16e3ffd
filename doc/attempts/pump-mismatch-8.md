# Pump under mismatch, attempt 8

Rows bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch. The lever is a bias core whose topology spreads I_b less under threshold offsets, so that every copy's wanted pump current lies within a trim range with a code to spare at each end. The attempt changes the bias cell only and was carried as far as the bias spread harness and bench bias. The pump, presets and the benches that instantiate bias were not rewired or run.

## Change

The constant-gm loop is kept: a pmos mirror forces the currents of the reference diode Nn1 and of the wide device Nn2, and R1 under Nn2 takes their gate-voltage difference. The table lists what changed.

| Part | Before | After |
|---|---|---|
| Nn1 (reference diode) | lvt, 2 fins, stack of 2, 10 kΩ under it | slvt, 32 fins, stack of 8, no resistor |
| Nn2 | lvt, 8 fins, stack of 2, 10 kΩ under R1 | slvt, 192 fins, stack of 8 |
| R1 | 7 kΩ | 10.3 kΩ |
| pmos mirror | slvt, 4 fins, stack of 2 each, 1:1, sources at VDD | slvt, stacks of 4, Np4 (diode) 32 fins on 12 kΩ, Np3 64 fins on 6 kΩ, 2:1 |
| ib_cp output | copy of Nn1 (lvt, 2 fins, stack of 2, 10 kΩ) | replica of Nn2 and R1 (slvt, 192 fins, stack of 8, Ro = 10.3 kΩ) |
| ib_pre output | copy of Nn1 | removed |
| Nns2 (start-up release) | lvt, 2 fins | slvt, 2 fins |

Each change answers one term of the core's sensitivity. In weak inversion the current of Nn2's branch is set by I·R1 = n·U_T·ln(K·M) + δ1 − δ2 + ε·(n·U_T), where K is the current-density ratio of the nmos pair, M the pmos mirror ratio, δ1 and δ2 the offsets of Nn1 and Nn2, and ε the relative error of the mirror.

- The 2:1 mirror and 6:1 fins give K·M = 12 with both nmos stacks near weak inversion, so R1 carries about 0.11 V at tt.
- Stacks of 8 average the 15 mV of each device over the channel. A stack in weak inversion shares its offset nearly equally among its devices, so its own offset falls towards 15/√8 mV. Fins are added to keep the current density low, because every device carries 15 mV whatever its fins.
- The pmos devices sit on 12 kΩ and 6 kΩ (0.13 V at tt), so a pmos offset moves the mirror ratio by δ/(n·U_T + I·R) and not by δ/(n·U_T).
- The output copies Nn2 and R1 rather than Nn1. I_b is then Nn2's own branch current, which the mirror error enters only through ε·n·U_T/(I·R1), and an offset on Nn2 moves the core and the copy in opposite directions. The old output copied Nn1, so it carried ε in full and the Nn1 offset through a 10 kΩ copy.
- The old 10 kΩ resistors under Nn1 and R1 are gone. They multiplied the mirror error by (n·U_T + I·Rd)/(I·R1).

slvt devices keep vbn at 0.29 V, which the stacks of 8 need at 0.665 V. With lvt devices, or with fewer fins on Nn1, Nn2 and Np3 fell into triode at ss (failure note "Stacked bias core in triode"). Nns2 moved to slvt because vbn is lower. With lvt, its own offset moved I_b by 4.7% at tt in one variant, a sign that st was not held low and the start-up device fed vbn.

The cell's ports are `en ib_cp vdd vss`. The ib_pre branch (Nopa, Nopb, Rdp and their wire loads) is removed, because the preset span is to be made by the pump's own currents. Bench bias's decks take the new port list and are otherwise unchanged, so the presets in them now have no input current.

## Harness

`python -m clamon.bias_spread --corner tt` puts 60 bias copies into one ngspice session (deck benches/bias_spread.spice). Each copy sinks ib_cp from its own copy of the pump's reference diode stack (Npb0 to Npb2 with Rpb and their wire loads, taken from the pump's netlist), through an ammeter. The offsets are drawn by numpy with seed 1 and written as delvtrand on every device of every copy, 15 mV sigma. The same session holds a seed-free copy and one copy for each device with that device alone at +15 mV, whose shifts give the linear sum of the earlier records. en is held at VDD, and the currents come from one DC operating point. Where that fails, the harness sweeps the supply up from zero in 14 steps with en tied to it and reads the currents at the top, because a single operating point of 60 copies failed at tt for the old core (failure note "Bias spread operating point"). The sweep gives the same figures as the single operating point wherever both converged (old cell at ss, new cell at tt and ss). With --transient, every copy starts from zero on a 1 ns supply ramp with en tied to it and is read after 30 ns. The new cell's 60 copies came up to the same figures that way at tt, ss and ff (0.97, 0.89 and 1.13 CPU-minutes, harness at 587a88c and af2e9ae), so no copy sits in a second operating point that the DC solution misses, and every copy starts from zero at the three corners. The pump's devices carry no offset, so the spread is the bias cell's own.

The corner's model card, temperature, supply and passive scales come from the corners of signoff/clamon.limits.toml and the kit under $PDK_ROOT. The harness is run by hand and not by signoff.

## Result

Harness, 60 copies, seed 1, schematic netlists. The before figures are the cell of commit e39eab5, the after figures the cell of d6873fd. The tt and ss figures come from the supply sweep of the harness at be395ae, and the ff figures from the operating point of the harness at d6873fd. The harness at 784a6f0 (old cell) and at 3f3e36e (new cell, 2.43 CPU-minutes) gave the same ff figures. I_b is over each corner's seed-free value.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| seed-free I_b (µA) | 10.43 | 10.88 | 8.00 | 11.54 | 13.32 | 10.99 |
| mean | 0.790 | 0.973 | 0.886 | 0.983 | 0.749 | 0.966 |
| sigma | 34.2% | 9.6% | 21.5% | 5.0% | 42.5% | 11.9% |
| lowest | 0.106 | 0.766 | 0.182 | 0.850 | 0.086 | 0.727 |
| highest | 1.170 | 1.221 | 1.126 | 1.091 | 1.275 | 1.278 |
| linear sum, one device at a time | 24.8% | 8.5% | 10.4% | 4.7% | 48.8% | 10.3% |
| sim_cpu_min of the harness | 1.06 | 1.86 | 0.04 | 0.13 | 0.48 | 2.56 |

The operating point of the harness at d6873fd gave the same figures for the old cell at ss and for the new cell at tt and ss, at 2.45 and 0.69 CPU-minutes for the new cell and 0.33 for the old one at ss. The sigma is the sample deviation of the 60 ratios. The harness's CPU time depends on how hard the operating point converges more than on the cell's size.

The sum of each stack's single shifts, which estimates the whole stack at +15 mV, and their root sum of squares, which is the stack's share of the linear sum, after the change:

| Stack | tt sum / share | ss sum / share | ff sum / share |
|---|---|---|---|
| Nn1 | −16.3% / 6.2% | −9.0% / 3.5% | −19.9% / 7.5% |
| Nn2 | +7.1% / 2.5% | +3.6% / 1.3% | +8.6% / 3.1% |
| Noc (output) | +8.1% / 2.9% | +4.7% / 1.7% | +9.6% / 3.4% |
| Np3 | +6.0% / 3.1% | +3.1% / 1.6% | +7.6% / 3.8% |
| Np4 | −6.1% / 3.1% | −3.1% / 1.6% | −7.6% / 3.9% |

Bench bias, schematic, cell of d6873fd against e39eab5 (the before run also had the presets on ib_pre). I_b is metered on the bench's own slvt diode load, not on the pump's diode, so it differs from the harness.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ib_ua | 10.95 | stopped at the zero restart | 8.40 | 11.99 | 13.75 | 11.02 |
| startup_ns | 0.35 | stopped | 0.31 | 2.74 | 0.34 | 1.86 |
| restart after the supply ramp / from the zero state (ns) | 0.09 / 0.22 | stopped | 0.00 / 0.19 | 2.20 / 2.69 | 0.07 / 0.21 | 1.45 / 1.81 |
| current with en low (nA) | 0.80 | 22.3 | 2.24 | 231 | 0.54 | 4.32 |
| sim_cpu_min | 0.126 | stopped | 0.182 | 0.198 | 0.236 | 0.165 |

Bench vco at tt took 1.084 CPU-minutes on the same machine within the same two hours (schematic, tree of 784a6f0, whose ring cells are those of e39eab5). Against it, bench bias takes 0.12, 0.17 and 0.22 before and 0.18 and 0.15 after at ss and ff, and the harness 1.7 at tt after and 1.0 before. At the other temperature end of each corner, bench bias gave 14.45 µA and 2.20 ns of start-up at tt and 125 °C, and 18.53 µA and 1.78 ns at ff and 125 °C, with every check passed. At tt (25 and −40 °C) and at ss and −40 °C the run stops in the zero restart, whose initial operating point with vbn and vbp held does not converge. The landed core fails the same way once only its ib_pre branch is removed, and a copy of that deck with uic restarts the new cell within 2.26 ns at tt, 2.35 ns at tt and −40 °C and 3.15 ns at ss and −40 °C (failure note "Bias zero restart without the ib_pre branch"). The start-up from en rising passed at every corner and temperature end that ran.

## Analysis

The lever meets its aim at every corner. The lowest of 60 copies is 0.77, 0.85 and 0.73 of the seed-free current at tt, ss and ff against 0.6, and the sigma is 9.6%, 5.0% and 11.9% against about 12%. The distribution has lost its tail. Before, 15 of 60 copies at tt fell below 0.6 and 14 of them below 0.45, because once the offsets take up the 0.08 V across R1 the loop has no operating point of its own. In the lowest copies of two stacked variants that were inspected, the start-up node st sat high, so the start-up device held what current there was. Now the mean stays within 3% of the seed-free current and the shifts add nearly linearly.

The largest remaining term is the reference diode Nn1, whose 8 devices do not share their offsets equally (the drain-side device carries 3.7% of the 16.3% at tt), because the diode runs at twice I_b and the upper devices sit in moderate inversion. The stack's summed shift gives an effective R1 voltage of 15 mV / 16.3% = 92 mV at tt and 75 mV at ff, near n·U_T·ln 12. That voltage is what any further lever must raise. A larger K·M adds only n·U_T·ln 2, 14 to 18 mV a doubling, and raises vbn or the branch current, and a longer stack gains √2 in the offset for twice the devices. Headroom sets the end of both at ss: the supply must hold the pmos degeneration, the pmos diode, Nn2's saturation and R1's voltage in series, and at 0.665 V and 125 °C Nn2's drain-side device has only 74 mV left. The attempt stops at the first sizes that meet the aim at every corner. A second draw of 60 copies was not run.

I_b no longer follows the corner's resistors the way the landed core did. It is 11.5, 10.9 and 11.0 µA at ss, tt and ff in the harness (8.0, 10.4 and 13.3 before) and rises with temperature (14.4 µA at tt and 125 °C in bench bias), as a weak-inversion constant-gm core does. The trim absorbs the corner shift, and the seed-free codes will move towards each other. The off current with en low rose from a few nanoamperes to 231 nA at ss, because the wide slvt stacks leak. It is 2% of I_b and passes the bench's check of 5%.

## Not carried

The cell changed, so bench pump_mismatch, model, settle, jitter, loop, interp and interp_mismatch and the IP's top level must be rewired to the new port list before they run, and none of them was run. Bench bias's presets have no input current until they are rewired, so its preset steps (0.67 mV at ss) mean nothing. Bench bias still stops at tt in the zero restart. The trim's range and the pump's headroom at the new corner currents were not checked.

## Evaluated with attempt 9

The core was taken with the pump of attempt 9 onto every bench of the IP on branch integ (head 6aaebc1), with every instance rewired to the ports `en ib_cp vdd vss`. Bench bias's zero-state restart there skips the held operating point (uic, with the supply's initial value) and restarts the cell within a few nanoseconds at every corner. Bench bias at 4c387e4 gives I_b of 10.88, 11.54 and 10.99 µA and start-up in 2.42, 2.91 and 1.88 ns at tt, ss and ff, with 22.9, 230 and 5.3 nA flowing with en low (schematic). With it, bench model meets the three mismatch rows at every corner with seed 1 (record Pump under mismatch, attempt 9). Neither was carried into the product, because bench settle at ff misses model_agreement_settling there (attempt 9, Not carried).
