# CLAMON calibration logic

The logic in `rtl/` starts the IP, picks the ring band, measures the ring's gain to set the pump trim, closes the loop and watches the lock. It is synthesisable SystemVerilog with one module a file and `clamon_logic` at the top. Everything runs on `ref_clk` (250 MHz) except a free-running Gray counter on `div_clk`. The reset `rst_n` is asserted asynchronously and released through two flip-flops on each clock. Every pin that goes to the IP comes straight from a flip-flop. Registers that are always written before they are read have no reset, because on asap7 every reset flip-flop also needs a tie cell for its unused set input. These are the gain trim's sums, span, product and quotient, the band search's two distances, the start value and timer of a count window, the self-test's timer and first reading, the precharge count, which the idle state clears, and the 32 monitor samples, whose first word after the reset the decoder replaces by zeros as a reset would.

| Module | Function |
|---|---|
| `ctrl` | Sequencer, drives `bias_en`, `pfd_en`, `ctl_sel` and `zero` |
| `freq_count` | Gray counter on `div_clk`, sampled through two-flop synchronisers at the start and end of a 64-cycle window |
| `mon_decode` | Bubble correction and end-of-run search on the 32 arbiter outputs, minus the stored zero |
| `band_search` | Binary search over the 16 bands at V_mid |
| `gain_trim` | Fine frequency at V_lo and V_hi, the gain D, the trim code and the reach check of the end bands |
| `lock_detect` | Lock and loss of lock from the monitor phase and the count |
| `selftest` | Count, lock and phase check on request |
| `regs` | Register bus |
| `band_decode` | 4-to-15 thermometer band enables |
| `mon_load` | Monitor load from the band and N |

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref_clk`, `rst_n` | in | Reference clock from the IP, active-low reset |
| `div_clk` | in | Divided clock from the IP |
| `mon[31:0]` | in | Arbiter outputs m0 to m31 |
| `bus_sel`, `bus_wr`, `bus_addr[3:0]`, `bus_wdata[15:0]` | in | Register bus, sampled on `ref_clk` |
| `bus_rdata[15:0]` | out | Read data, valid one cycle after the read |
| `bias_en` | out | IP pin `en` |
| `pfd_en` | out | Detector enable |
| `ctl_sel[1:0]` | out | IP pins `sel1:sel0` (00 loop, 01 V_lo, 10 V_mid, 11 V_hi) |
| `trim[3:0]` | out | Pump trim, 1 to 15 |
| `div_n[4:0]` | out | Divider ratio, 10 to 20 |
| `band_en[15:1]` | out | Band enables c1 to c15 |
| `mon_load[3:0]` | out | IP pins `ld3:ld0` |
| `zero` | out | Monitor zero mode |
| `locked`, `cal_fail` | out | Status flags |

## Calibration sequence

You start the IP by writing CTRL with `enable` set and N. The same sequence runs again after a write that changes N, a write of the `restart` bit, or a loss of lock.

| State | `ctl_sel` | `pfd_en` | Length (reference cycles) |
|---|---|---|---|
| start | 10 | 0 | 16 |
| band | 10 | 0 | 4 or 5 windows of 4 + 64 |
| trim | 01, then 11 | 0 | 2 windows of 6 + 64, and up to 16 for the division |
| precharge | 10 | 0 | until `ctl_sel` has been off 00 for 160 cycles |
| acquire | 00 | 1 | until lock, at most 512 |
| zero | 00 | 1 | 8, with `zero` asserted |
| locked | 00 | 1 | until loss of lock |
| fail | 10 | 0 | until restart |

The start state covers the bias start and the divider's change of N. The divider's cells read N at their own swallow decisions, so the divided period in progress at a write of N has no defined length. The slowest band of the tt figures runs at 1.66 GHz, so at N = 20 a divided period lasts at most 12 ns (three reference cycles). The first count window starts 21 cycles after the write and its synchronised start value was taken 2 cycles earlier, which leaves more than six such periods, or three at half that ring speed, between the write and the first counted edge. Case `n_write_locked` of the bench checks every count window after its write of N against the mixed division in the plant.

The precharge state only waits on a retry or on an unusually short calibration, because V_mid is applied from the start state on. The 160 cycles (640 ns) cover the 432 ns that the bias bench gives at tt and the 618 ns at ss.

### Band search

The ring runs at V_mid. Each step waits 4 cycles and counts divided edges over 64 reference cycles, against a target of 64. A band that counts below 64 is kept and the search tries the next higher bit. After four steps the band found and the band above it are compared, and the one whose count lies closer to 64 is used (the lower one on a tie). At most one of the two needs a fifth count.

### Monitor zero

The zero is taken once the loop has locked, with the detector still on, so the ring runs at N·f_ref. In zero mode the arbiters are clocked by a phase-0 edge through the reference path, so the reading is the path's delay in codes of the ring's own period. That delay is about 206 ps at ss and 5 GHz, or 33 codes, and a zero taken with the ring free at V_mid, up to 5% off N·f_ref, would be wrong by 1.6 codes. `zero` is asserted for 8 cycles. The code read in the last of them is stored in ZERO and subtracted modulo 32 from every later reading, which gives PHASE. The lock detector, the gain trim and the self-test compare raw codes with each other, so a new zero never moves them, and the lock detector skips the readings that the zero mode makes (the zero state and the four cycles after it, which the pin, the arbiters and the decoder's two registers take to pass them). The decoder removes single bubbles by a majority of three neighbours and returns the index of the last one of the single circular run of ones. A word with more than one run, or with fewer than 12 or more than 20 ones, is marked invalid. `tests/cases/monitor_decode.json` holds the known answers that both the RTL and `clamon/monitor.py` must give.

### Gain trim

At V_lo and then at V_hi the trim waits 6 cycles, counts divided edges for 64 cycles (count C) and sums the 64 successive differences of the monitor readings over the same cycles. Each difference is unwrapped into the 32 codes centred on the first difference of the window, so every difference lands on the same branch even when the advance sits near half a cycle. The count then sets the whole cycles. With E = 32·N·C, the ring frequency in units of f_ref/2048 is

F = E + ((S − E) wrapped into −1024 to 1023),

where S is the summed differences. The count is exact to one divided edge, which leaves E within N/2 codes a cycle of the truth, well inside the ±16 that the wrap tolerates. D = F(V_hi) − F(V_lo) goes to GAIN in units of 1/2048.

The trim code is round(G·N/D). G depends only on ratios (the pump unit over I_b, R over R_rep and the preset step). From the tt figures, G = 2π·8.5 MHz·(V_hi − V_lo)/(I_unit·R·f_ref) = 0.413 with D taken as the ratio (f_hi − f_lo)/f_ref, which puts the code near 4. The RTL holds G in the parameter `GAIN_Q12` as G·4096 (1692) and computes floor((GAIN_Q12·N + D)/(2·D)) by repeated subtraction, with D in units of 1/2048. A quotient of 0 or of 16 and more is clamped to 1 or 15 and flagged.

A measurement with an invalid word, or whose differences spread by more than 5 codes (`SPREAD_LIMIT`), is repeated once. Quantisation alone spreads the differences by 1 code, and one ring phase 1.5 codes late (about 0.4 LSB of DNL, within the 0.75 LSB limit) moves the codes around it, which spreads them by 3 to 4. A second bad measurement ends in the fail state with the gain flag set in STATUS, `cal_fail` asserted, the ring held at V_mid with the detector off, and TRIM left at its earlier value.

### Reach of the end bands

When the band found is 0 or 15, the trim's readings also tell whether the target can be reached inside the control window (0.15 V to VDD − 0.15 V). The reading at the preset nearer the edge is extrapolated along the measured slope D, by the edge's distance beyond that preset over the preset step (`REACH_HIGH_Q8` = 376 for (0.55 − 0.400)/(0.400 − 0.298), `REACH_LOW_Q8` = 371 for (0.298 − 0.15)/(0.400 − 0.298), both ×256). The fine readings are used because a ±1 count at V_mid, scaled by the ratio of about 4 from V_mid, would make the check uncertain by ±6%. If the extrapolated frequency falls short of N·f_ref at band 15, or lies above it at band 0, the logic goes to the fail state with the reach flag set. With the trim override set, the measurement and this check are skipped.

The RTL compares 256 times the distance of the edge preset's reading from N·f_ref with the reach factor times D, which decides exactly as the extrapolation does. It forms the sum in one adder, one bit of the factor a cycle, so the trim of an end band takes 9 reference cycles (36 ns) longer than that of any other band. The check reads the band and N when the V_hi count arrives.

### Lock detection

In the acquire state the count windows run back to back. The detector holds one reading and counts the following readings that stay within ±2 codes of it, modulo 32. Any other reading restarts the count from itself. Lock is declared at the end of a window that counted 64 ± 1 while 32 readings in a row have held, and the held phase is then renewed from the current reading. Once locked, four readings in a row more than 4 codes from the held phase, an invalid word counting as one, or a window off by more than 1 count, is a loss of lock. A loss sets the sticky loss flag in STATUS and restarts the calibration.

Acquisition has 512 cycles. After a first time-out vctrl is precharged again for 160 cycles and acquisition is retried once. A second time-out ends in the fail state with the acquisition flag set.

### Self-test

You start the self-test by writing CTRL with the `selftest` bit set and N unchanged. It runs only while locked, for 1024 cycles. It checks that the first count window started after the request counts 64 to within the counter's one count (63 to 65), that lock holds throughout, and that every reading stays within ±2 codes of the first one. A window reads 63 or 65 on a locked loop when the divided edge reaches the logic on the `ref_clk` edge, since the Gray count then changes on the sampling edge. The lock detector reads the same windows with the same tolerance, so a window off by more also ends the lock. The results go to SELFTEST. A request while unlocked returns at once with only the done bit set.

### Bad writes

A write of N outside 10 to 20, a CTRL write with bit 15 set, a BAND write above 15, a TRIM write of 0 or above 15, a write to a read-only register and a write to an unknown address are refused. Each sets the bad-write flag in STATUS, and the running configuration and calibration carry on.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | read, write | 0 `enable`, 5:1 N, 6 `restart` (reads 0), 7 `selftest` (reads 0), 8 band override, 9 trim override, 10 load override, 14:11 load value |
| 1 | STATUS | read, write 1 to clear bits 3 and 8 | 0 locked, 1 cal_fail, 2 calibrating, 3 bad write, 4 end band out of reach, 5 trim clamped, 6 gain measurement bad twice, 7 acquisition timed out twice, 8 lock lost, 12:9 state |
| 2 | BAND | read, write | 3:0 band in use; a write sets the override value |
| 3 | TRIM | read, write | 3:0 trim in use; a write sets the override value |
| 4 | COUNT | read | 7:0 last count of divided edges over 64 cycles |
| 5 | PHASE | read | 4:0 last reading minus ZERO |
| 6 | ZERO | read | 4:0 stored zero code |
| 7 | GAIN | read | 15:0 D in units of 1/2048 |
| 8 | SELFTEST | read | 0 done, 1 count pass, 2 lock pass, 3 phase pass, 4 running |

The state codes are 0 idle, 1 start, 2 band, 3 zero, 4 trim, 5 precharge, 6 acquire, 7 locked and 8 fail. Flags 4 to 7 are cleared when the next calibration starts.

`mon_load` is looked up in a table with one row for each N and one hex digit for each band, in steps of 1.85 fF of bus load. The table is not monotonic in the band, because a cold die lands in a higher band than a hot die of the same corner while its phase buffers need more load (doc/monitor.md gives the table and its reasons). `clamon.monitor.load_setting` holds the same table for the benches, and the logic bench's cases check the RTL against it.

## Plant and bench

`clamon/plant.py` models the IP at one corner from a `clamon.figures.BlockFigures`, stepped one reference period at a time. It takes the ring frequency from the band table at the control voltage in eight sub-steps a period, integrates the ring phase, emits a divided edge every N ring cycles plus the divider delay, and runs a tristate detector whose up and down times within each sub-step give the pump charge into the shunt node. The filter is propagated exactly over each sub-step. While `ctl_sel` is not 00, vctrl and the series capacitor relax toward V_mid with the time constant that brings them from 0 V to within 5 mV in the precharge time. A change of N makes the division in progress last halfway between the old and the new ratio. The monitor word is built from each arbiter's decision instant, so the case options (a 0.5 LSB INL pattern, one ring phase late, garbled words) reach the decoder as real words with their bubbles.

`clamon/cocotb/harness.py` drives `ref_clk`, `div_clk` and `mon` from the plant, one coroutine step a reference period, and reads the logic's pins 1 ps after each rising edge. `clamon.logic_sim.run_calibration(figures, n, folder, **options)` builds the RTL with Icarus into `folder`, runs a cold start and returns the lock time, band, trim, D, vctrl at lock, the flags and the states with their cycle counts. It raises `SimulationError` when the simulation does not finish.

Until the model bench writes measured figures, the logic bench uses `tests/cases/blocks_tt.json`, written by `clamon/planned.py` (`make blocks-tt`) from the tt figures of the schematic benches. Its bands are spread evenly between 1.66 GHz (band 0, 0.15 V) and 6.42 GHz (band 15, 0.55 V), 6.3% apart, because these two ends and a tuning of about ±20% leave no room for wider steps.

You run the bench with `signoff sim signoff/clamon.toml logic --corner tt`, or with `make logic` outside signoff. It prints `failures` (cases failed, each listed on stderr) and `unknown_outputs` (output bits left x or z after reset in the plain Icarus run of `tests/logic/reset_tb.sv`).

| Case | Checks |
|---|---|
| `lock_n10`, `lock_n15`, `lock_n20` | Lock within 4 µs, held 64 cycles, ring within 0.5% of N·f_ref, band among the closest, `mon_load` from the table |
| `trim_n{10,15,20}_{ideal,inl}` | Advance of 0.47 to 0.51 of a cycle a reference cycle at both presets, D within 0.5%, trim, no repeated measurement |
| `end_band_short` | Band 15 tops out at 0.99·N·f_ref: fail with the reach flag, no lock |
| `trim_clamps` | Gain that asks for trim 20: fail with the clamp flag |
| `monitor_garbled` | Every eighth word garbled: two bad measurements, fail with the gain flag |
| `acquire_timeout` | Dead pump: two time-outs, fail with the acquisition flag, never a lock |
| `late_phase` | One ring phase 1.5 LSB late: lock, no repeated measurement, D within 0.5% |
| `loss_and_relock` | vctrl stepped by −0.15 V while locked: loss flag, second band search, relock |
| `zero_at_lock` | 206 ps path offset, ring table scaled so that the search ends in band 15 at 5% below N·f_ref at V_mid: zero state after the acquisition, PHASE within one code of the ring phase at the reference edge |
| `n_write_locked` | N from 15 to 20 while locked: relock at 20, no count window over the mixed division |
| `n_write_calibrating` | N written during the band search and again during the trim: lock at the last N |
| `load_table` | Band override stepped over every band at N = 10, 16 and 20: `mon_load` equals `clamon.monitor.load_setting`; load overrides 10 and 5 reach the pins and read back from CTRL |
| `bad_write` | N = 9 and 21, CTRL bit 15, unknown address, read-only register, TRIM 0: each flagged, lock and N kept |
| `selftest_pass`, `selftest_count_fail` | SELFTEST 0b01111, and 0b01001 with two extra pulses on `div_clk` in the checked window (count 66, which also ends the lock) |
| `selftest_edge_on_reference` | Locked at N = 20 with the divided edge within 2 ps of the `ref_clk` edge (seeded jitter): 24 self-tests, each SELFTEST 0b01111, with windows that read 63 and 65 among them |
| `decoder_known_answers` | `mon_decode` against `tests/cases/monitor_decode.json` |

## Results

Bench `logic` at tt with the planned figures (logic around the plant): 0 failed cases and 0 unknown outputs, at 0.37 CPU-minutes in the CI run of f093553 (0.29 times bench vco at tt), and the case selftest_edge_on_reference, with its 24 self-tests, took 12.5 of the 20.9 s that the cases ran in that run. The planted fault `tests/faults/band_search_direction.patch` makes 13 of the 24 cases fail (`python -m clamon logic` on a patched copy of the tree with the self-test's count check taking 63 to 65).

Cold start from `run_calibration` at every N with the planned tt figures (logic around the plant):

| N | Band | Trim | D | Lock time (µs) | vctrl at lock (V) |
|---|---|---|---|---|---|
| 10 | 3 | 4 | 1.132 | 2.38 | 0.325 |
| 11 | 4 | 4 | 1.203 | 2.38 | 0.357 |
| 12 | 6 | 4 | 1.358 | 2.66 | 0.326 |
| 13 | 7 | 4 | 1.443 | 2.38 | 0.343 |
| 14 | 8 | 4 | 1.533 | 2.66 | 0.356 |
| 15 | 9 | 4 | 1.629 | 2.40 | 0.364 |
| 16 | 10 | 4 | 1.731 | 2.65 | 0.367 |
| 17 | 11 | 4 | 1.839 | 2.40 | 0.367 |
| 18 | 12 | 4 | 1.954 | 2.65 | 0.364 |
| 19 | 13 | 4 | 2.076 | 2.12 | 0.358 |
| 20 | 14 | 4 | 2.206 | 2.66 | 0.349 |

Yosys (`make logic-synth`) reads the RTL with `read_slang` and maps it to 3291 generic cells, 456 of them flip-flops, with no latch. Verilator lints it with `-Wall` and no warning (`make logic-lint`). “Stock flow of the logic” gives its figures on asap7.
