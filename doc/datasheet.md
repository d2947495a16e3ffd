# CLAMON clock generator datasheet

CLAMON is an integer-N clock generator for the fabric clock of a network-on-chip switch die. It multiplies a 250 MHz reference by N = 10 to 20, so you get 2.5 to 5.0 GHz in 250 MHz steps. A tristate phase-frequency detector drives a charge pump with a 4-bit current trim into a series-RC filter with a shunt capacitor, and the filter voltage tunes a four-stage pseudo-differential current-starved ring oscillator with 16 capacitor bands. A chain of TSPC 2/3 cells divides the ring's output back to the reference, and an inverter buffer drives the 20 fF clock spine.

The ring's eight phases also feed a phase monitor, a time-to-digital converter whose capacitive interpolators and 16 arbiters read the ring phase into 32 codes at each reference edge. One code is 1/(32·f_out), 6.25 ps at 5 GHz. The calibration logic uses the monitor and a counter on the divided clock to pick the band, to measure the ring's gain and to set the pump current so that the loop bandwidth depends on ratios and not on process. The same readings give you the lock flags, a frequency count, a phase reading and a self-test.

The IP is delivered as two parts that you connect together: the analog macro (`clamon` in spice/clamon.spice, with its leaf cells as xschem schematics) and the calibration logic (`clamon_logic` in rtl/, synthesisable SystemVerilog). Everything is designed on the ASAP7 predictive FinFET models at 0.7 V. ASAP7 has no analog layout, so every figure in this datasheet is pre-layout.

## Block diagram

![CLAMON block diagram](plots/block_diagram.png)

The diagram is drawn by `make diagram`. The logic runs on `ref_clk`, which the macro's reference buffer makes from `ref_in`, except for a Gray counter on `div_clk`. Every pin that the logic drives into the macro comes straight from a flip-flop.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply `vdd` | 0.7 V ± 5% (0.665 to 0.735 V) |
| Temperature | −40 to 125 °C |
| Process | ASAP7 predictive models, tt, ss and ff cards |
| Resistors and capacitors | ideal, ±20% over corners |
| Reference `ref_in` | 250 MHz square wave, rail to rail |
| Divider ratio N | 10 to 20 |
| Output `clk_out` | N × 250 MHz, 2.5 to 5.0 GHz |
| Output load | 20 fF spine plus its wire load |
| Wire load in the schematics | 0.15 fF on every local net |
| Device mismatch | 15 mV sigma threshold offset on every device |

The whole-loop bench drives `ref_in` through 1 kΩ with 20 ps edges and loads `clk_out` with the 20 fF spine and its wire load. The sign-off corners are these:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | nominal |
| ss | ss | 0.665 V | 125 °C | +20% |
| ff | ff | 0.735 V | −40 °C | −20% |

## Analog macro ports

The subcircuit `clamon` in spice/clamon.spice has these ports. Every multi-bit input is binary with bit 0 as its least significant bit, except the band enables.

| Port | Direction | Connect to | Function |
|---|---|---|---|
| `ref_in` | in | reference source | 250 MHz reference |
| `en` | in | logic `bias_en` | Bias enable, active high |
| `pfd_en` | in | logic `pfd_en` | Detector enable, low holds both detector flip-flops reset |
| `sel0`, `sel1` | in | logic `ctl_sel[0]`, `ctl_sel[1]` | Control mux: 00 loop, 01 V_lo, 10 V_mid, 11 V_hi |
| `t0` to `t3` | in | logic `trim[3:0]` | Pump trim code, 1 to 15 |
| `n0` to `n4` | in | logic `div_n[4:0]` | Divider ratio N, 10 to 20 in use |
| `c1` to `c15` | in | logic `band_en[15:1]` | Band capacitor enables, thermometer code. Band b asserts every c_i with i > b, so band 0 is the slowest. |
| `ld0` to `ld3` | in | logic `mon_load[3:0]` | Monitor phase-bus load, 1.85, 3.7, 7.4 and 14.8 fF on every phase bus |
| `zero` | in | logic `zero` | Monitor zero mode |
| `clk_out` | out | clock spine | Output clock |
| `div_clk` | out | logic `div_clk` | Divided clock, also the detector's feedback |
| `ref_clk` | out | logic `ref_clk` | Buffered reference, the logic's clock |
| `m0` to `m31` | out | logic `mon[31:0]` | Arbiter outputs, a circular thermometer code |
| `vdd`, `vss` | supply | | 0.7 V supply and ground |

## Logic ports

The module `clamon_logic` in rtl/clamon_logic.sv has these ports. You connect the register bus and the reset, and wire the rest to the macro as the table above shows.

| Port | Direction | Function |
|---|---|---|
| `ref_clk` | in | Clock, from the macro's `ref_clk` |
| `rst_n` | in | Reset, active low, asserted asynchronously and released through two flip-flops on `ref_clk` |
| `div_clk` | in | Divided clock, from the macro |
| `mon[31:0]` | in | Arbiter outputs, from the macro's `m0` to `m31` |
| `bus_sel`, `bus_wr`, `bus_addr[3:0]`, `bus_wdata[15:0]` | in | Register bus, sampled on the rising edge of `ref_clk` |
| `bus_rdata[15:0]` | out | Read data |
| `bias_en`, `pfd_en`, `ctl_sel[1:0]`, `trim[3:0]`, `div_n[4:0]`, `band_en[15:1]`, `mon_load[3:0]`, `zero` | out | Macro controls |
| `locked` | out | Loop locked, the same as STATUS bit 0 |
| `cal_fail` | out | Calibration failed, the same as STATUS bit 1 |

The logic's clock comes out of the macro, so `ref_in` must run for the reset to be released and for any register access. Your register bus must be synchronous to `ref_clk`. A write takes effect on the rising edge at which `bus_sel` and `bus_wr` are high. A read is registered on the rising edge at which `bus_sel` is high and `bus_wr` is low, so `bus_rdata` is valid from that edge on and holds until the next read.

The logic's port budgets count from the mean `ref_clk` arrival at its registers, 174.5 ps at the slow corner and 84.7 ps at the fast one in the routed layout (doc/flow.md). Input and output delays may take up to 800 ps of the 4 ns period. The arbiter outputs `mon` and the register bus must hold their value for at least 20 ps after that mean arrival, so place the logic and route `ref_clk`, `mon` and the bus so that this hold is met.

After reset the logic drives the macro with the bias off, the detector off, the ring on V_mid (`ctl_sel` = 10), trim 4, N = 20, band 0 and monitor load 0. One cycle after the reset is released the band enables follow BAND, which reads 8 until the first band search.

## Registers

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | read, write | 0x0028 | Enable, N, restart, self-test start and the overrides |
| 1 | STATUS | read, write 1 to clear bits 3 and 8 | 0x0000 | Flags and sequencer state |
| 2 | BAND | read, write | 0x0008 | Band in use, and the band override value on a write |
| 3 | TRIM | read, write | 0x0004 | Trim code in use, and the trim override value on a write |
| 4 | COUNT | read | 0x0000 | Divided-clock edges over the last 64-cycle window |
| 5 | PHASE | read | 0x0000 | Last monitor reading minus ZERO |
| 6 | ZERO | read | 0x0000 | Stored zero code |
| 7 | GAIN | read | 0x0000 | Ring gain D from the last trim |
| 8 | SELFTEST | read | 0x0000 | Self-test results |

Addresses 9 to 15 read 0. A refused write (see Refused writes below) sets STATUS bit 3 and changes nothing else.

### CTRL (address 0)

| Bits | Name | Function |
|---|---|---|
| 0 | `enable` | 1 runs the IP and starts the calibration, 0 turns the bias off and returns the sequencer to idle |
| 5:1 | N | Divider ratio, 10 to 20. A write that changes N restarts the calibration. |
| 6 | `restart` | Write 1 to restart the calibration. Reads 0. |
| 7 | `selftest` | Write 1 to start the self-test. Reads 0. |
| 8 | band override | 1 uses BAND's written value and skips the band search |
| 9 | trim override | 1 uses TRIM's written value and skips the gain trim and the reach check |
| 10 | load override | 1 drives `mon_load` from bits 14:11 in place of the load table |
| 14:11 | load value | Monitor load setting under the load override, in steps of 1.85 fF |
| 15 | | Must be 0 |

Every CTRL write carries every field. A write with N outside 10 to 20, or with bit 15 set, is refused as a whole. For example, 0x0029 enables the IP at N = 20, 0x0015 at N = 10, 0x0069 restarts it at N = 20 and 0x00A9 starts the self-test at N = 20.

### STATUS (address 1)

| Bits | Name | Function |
|---|---|---|
| 0 | locked | The loop is locked |
| 1 | cal_fail | The calibration failed, and bits 4 to 7 give the cause |
| 2 | calibrating | Enabled and neither locked nor failed |
| 3 | bad write | A write was refused. Write 1 to clear. |
| 4 | out of reach | The end band can't reach N·f_ref inside the control window |
| 5 | trim clamped | The trim asked for a code outside 1 to 15 |
| 6 | gain bad | The gain measurement was bad twice |
| 7 | acquisition timed out | Acquisition timed out twice |
| 8 | lock lost | Sticky loss-of-lock flag. Write 1 to clear. |
| 12:9 | state | 0 idle, 1 start, 2 band, 3 zero, 4 trim, 5 precharge, 6 acquire, 7 locked, 8 fail |
| 15:13 | | Read 0 |

Bits 4 to 7 are cleared when the next calibration starts. A write of 1 to bit 8 does not clear it in the cycle in which a new loss of lock is detected.

### BAND, TRIM, COUNT, PHASE, ZERO and GAIN

| Register | Bits | Function |
|---|---|---|
| BAND | 3:0 | Reads the band in use (the search result, or the override value under the band override). A write of 0 to 15 sets the override value, and bits 15:4 must be 0. |
| TRIM | 3:0 | Reads the trim code in use. A write of 1 to 15 sets the override value. A write of 0, or with bits 15:4 set, is refused. |
| COUNT | 7:0 | Divided-clock edges over the last 64 reference cycles, 64 in lock. f_out = COUNT × N × f_ref / 64. |
| PHASE | 4:0 | Delay from the ring's phase 0 to the reference edge at the detector and monitor input (the buffered reference, one reference-buffer delay after `ref_in`), modulo one output period, in codes of 1/(32·f_out), less the path offset in ZERO |
| ZERO | 4:0 | The monitor's own path offset, stored in lock at the end of each calibration |
| GAIN | 15:0 | D = (f(V_hi) − f(V_lo)) / f_ref in units of 1/2048, from the last gain trim |

### SELFTEST (address 8)

| Bits | Name | Function |
|---|---|---|
| 0 | done | The last self-test has finished |
| 1 | count pass | The first count window after the request counted 64 to within one count (63 to 65) |
| 2 | lock pass | Lock held through the whole test |
| 3 | phase pass | Every reading stayed valid and within ±2 codes of the first one |
| 4 | running | The self-test is running |

A passed self-test reads 0x000F.

### Refused writes

These writes are refused and set STATUS bit 3: a CTRL write with N outside 10 to 20 or with bit 15 set, a BAND write above 15, a TRIM write of 0 or above 15, and a write to COUNT, PHASE, ZERO, GAIN, SELFTEST or addresses 9 to 15. The running configuration and the calibration carry on.

## Start-up and calibration

To start the IP:

1. Apply the supply and run `ref_in`.
2. Release `rst_n`. The logic leaves reset two `ref_clk` cycles later.
3. Write CTRL with `enable` set and N (0x0029 for N = 20).
4. Wait for `locked` or STATUS bit 0. If `cal_fail` is asserted instead, read STATUS bits 4 to 7 for the cause.

The sequencer then runs the steps below. The same sequence runs again after a write that changes N, a write of `restart`, or a loss of lock.

| State | `ctl_sel` | Detector | Length in reference cycles | What happens |
|---|---|---|---|---|
| start | 10 (V_mid) | off | 16 | The bias starts and the divider takes the new N |
| band | 10 | off | 4 or 5 windows of 4 + 64 | Binary search of the band at V_mid on the divided-clock count |
| trim | 01, then 11 | off | 2 windows of 6 + 64, and up to 16 | The ring's gain is measured between V_lo and V_hi and the trim code is set |
| precharge | 10 | off | until the loop has been off for 160 | vctrl settles at V_mid |
| acquire | 00 (loop) | on | until lock, at most 512 | The loop closes |
| zero | 00 | on | 8 | With the loop locked, the monitor reads its own path offset, which is stored in ZERO |
| locked | 00 | on | until loss of lock | |
| fail | 10 | off | until restart | `cal_fail` is asserted |

The band search counts divided-clock edges over 64 reference cycles against a target of 64. It tries each bit of the band from the top and keeps a band that counts low, then compares the band found with the one above it and uses the one whose count lies closer to 64.

The gain trim counts for 64 cycles at V_lo and at V_hi and sums the differences of successive monitor readings over the same cycles, which gives the ring frequency at each preset to 1/2048 of f_ref. Their difference D goes to GAIN. The logic then sets trim = round(G·N/D), with G fixed in the RTL. Because V_hi − V_lo and the pump unit both come from the same bias current, and the presets' resistor is of the same kind as the filter's, the crossover that follows does not depend on the ring's gain, N, the bias current or the resistor spread. A measurement whose differences spread by more than 5 codes, or that holds an invalid word, is repeated once.

When the band found is 0 or 15, the trim's readings are also extrapolated to the edge of the control window (0.15 V to VDD − 0.15 V). If band 15 can't reach N·f_ref there, or band 0 can't get down to it, the calibration fails with the out-of-reach flag.

The worst-case time from the enable to the locked flag is the lock_time row under Results.

### Overrides

The overrides let you bypass a calibration step, for example to bring up a die by hand. Write the value to BAND or TRIM first, then set the override bit in CTRL. A band override skips the band search, and a trim override skips the gain trim and the reach check. Both take effect on the next cycle, so a band written while locked can lose the lock and start a recalibration with the override in force. The load override drives the monitor's phase-bus load from CTRL bits 14:11 (settings 0 to 15) in place of the table that the logic looks up from the band and N. Changing it moves the monitor's fine steps, so use it for characterisation only.

## Lock and loss of lock

In the acquire state the count windows run back to back and the monitor is read every reference cycle. Lock is declared at the end of a window that counted 64 ± 1 while 32 readings in a row have stayed within ±2 codes of a held reading, compared modulo 32. The held phase is then taken from the current reading, and `locked` is asserted.

Once locked, any of these is a loss of lock: four readings in a row more than 4 codes from the held phase (an invalid monitor word counts as one), or a window whose count is off 64 by more than 1. A loss deasserts `locked`, sets the sticky STATUS bit 8 and restarts the calibration from the start state.

Acquisition has 512 reference cycles. After a first time-out vctrl is precharged again and acquisition is retried once.

## Calibration failure

The calibration ends in the fail state, with `cal_fail` asserted, in any of these cases:

| Cause | STATUS bit | State of the IP |
|---|---|---|
| The end band can't reach the target in the control window | 4 | Band 0 or 15 and the measured trim in use |
| The trim asked for a code of 0 or above 15 | 5 | Trim clamped to 1 or 15 |
| The gain measurement was bad twice | 6 | TRIM keeps its earlier value |
| Acquisition timed out twice | 7 | Band and trim as calibrated |

In the fail state the bias stays on, the detector is off and the ring runs at V_mid. The IP stays there until you write `restart`, write a new N, or clear `enable`. A failure at the same N and conditions will normally repeat, so read the flags, BAND, TRIM and GAIN first.

## Self-test

The self-test checks the frequency, the lock and the monitored phase while the IP is locked. To run it, write CTRL with `selftest` set, `enable` set and the N in use (0x00A9 at N = 20). A write that changes N would restart the calibration and end the test.

The test lasts 1024 reference cycles (4.1 µs). SELFTEST bit 4 is set while it runs, and bits 3:0 hold the result when it ends. It checks that the first count window that starts after the request counts 64 to within the counter's one count (63 to 65, 1.6%), that lock holds throughout, and that every monitor reading stays valid and within ±2 codes of the first one. A loss of lock ends the test at once with the lock bit clear. The lock detector reads the same windows with the same tolerance, so a count fail also ends the lock and clears both bits. A request while the IP is not locked returns at once with only the done bit set (0x0001).

## Monitor readings

Interpolated phase k rises k/32 of an output period after ring phase 0. Arbiter k compares phase k with its complement k + 16 at the reference edge and drives `m(k)` and `m(k + 16)` from the two sides of its latch, so the 32 outputs form one circular run of ones. The logic removes single bubbles by a majority of three neighbours and takes the index of the last one of the run as the reading, which is the floor of the reference edge's delay after phase 0 in codes. A word with more than one run, or with fewer than 12 or more than 20 ones, is invalid.

During the zero state the macro steers one gated phase-0 edge into the reference path, so the reading is the path's own offset in codes of the ring's period. The zero state follows the acquisition, with the loop still locked, so the offset is read at N·f_ref, the frequency of every later reading. The logic stores it in ZERO and subtracts it modulo 32 from every later reading. `locked` and STATUS bit 0 are set once ZERO holds the new zero, 8 cycles after the loop locks. To convert PHASE to time, multiply it by 1/(32·N·f_ref). At N = 20 one code is 6.25 ps. The monitor_accuracy row under Results gives the largest difference between PHASE and the delay that the simulator measures in the whole-loop transistor run.

The phase-bus load is looked up from the band and N in a table of settings of 1.85 fF each, which the Phase monitor design note gives in its Bus load section. A low band for its N marks a fast corner and takes more load, but a cold die, which lands in a higher band than a hot one, takes more load than its band alone would give. Setting 0 (no load) is given only where the slow corner runs hot near the top of the range, bands 13, 14 and 15 at N = 18, 19 and 20.

## Results

Every row of the specification is held at the three corners unless its row names fewer. Each figure names its bench and the kind of run that produced it:

| Run | What it is |
|---|---|
| transistor schematic | ngspice on the schematic netlists: ASAP7 transistors, ideal resistors and capacitors scaled by the corner, 0.15 fF of wire load on every local net, no layout |
| settling run | Bench settle: transistor detector, pump, bias and presets with the filter, and a behavioural ring and divider fitted to their benches at the same corner, over 1 µs from at least 100 ps of phase error |
| sampled model | Bench model: the RTL sequencer in Icarus, closed through cocotb around the sampled loop model, whose block figures are measured on the transistor schematic at the same corner |
| estimate | Bench jitter: phase noise from the ring's simulated impulse sensitivity and the devices' `.noise`, through the sampled model. ngspice devices are silent in transient, so this is not a measurement of random jitter. |
| RTL in Icarus | Bench logic: the self-checking cocotb cases around a plant of the blocks, and a reset test |
| stock flow | Bench flow: the logic through the kit's stock OpenROAD flow on asap7 |

The whole-loop transistor run (bench loop) has every block on transistors, the monitor included, at N = 20. It starts in lock at a control voltage found on the loaded ring, applies a 100 ps phase step and runs ten reference cycles. The settling run stands in for a full settling transient on transistors, which would take hours of CPU time a corner.

A cell with two figures gives them in the order the Row column names. An empty cell is a corner that the row does not cover. A row marked pending is listed in signoff/pending, and a row without a figure shows its pending reason in place of the figure.

### Rows of the specification

<!-- datasheet:spec-rows begin -->
Figures from signoff sim of every bench that has rows, at each row's corners and points, on the schematic netlists of 27f4add.

| Row | Measured | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|---|
| `range_low` | lowest frequency of the lowest band over the control window | ≤ 2.5 GHz | 1.409 | 1.122 | 1.879 | vco, transistor schematic | met |
| `range_high` | highest frequency of the highest band over the control window | ≥ 5 GHz | 7.086 | 5.940 | 8.387 | vco, transistor schematic | met |
| `band_overlap` | least overlap of adjacent bands, as a share of the frequency where they meet | ≥ 5% | 29.81 | 15.54 | 41.39 | vco, transistor schematic | met |
| `lock_time` | cold start to held lock, band search and trim included, worst N | ≤ 4 µs | 2.924 | 2.932 | 2.924 | model, sampled model | met |
| `bandwidth_low` | lowest open-loop unity-gain frequency after trim, over N = 10 to 20 | ≥ 6 MHz | 8.086 | 8.665 | 10.05 | model, sampled model | met |
| `bandwidth_high` | highest open-loop unity-gain frequency after trim, over N = 10 to 20 | ≤ 12 MHz | 8.610 | 9.397 | 10.51 | model, sampled model | met |
| `phase_margin` | lowest phase margin after trim, over N = 10 to 20 | ≥ 55° | 63.05 | 62.16 | 60.17 | model, sampled model | met |
| `jitter` | integrated 1 to 100 MHz at 5 GHz, from the ring's impulse sensitivity and the pump and bias noise through the model | ≤ 4 ps | 2.823 | 3.447 | 2.707 | jitter, estimate | met |
| `jitter_stretch` | stretch goal for the integrated jitter | ≤ 3 ps | 2.823 | 3.447 | 2.707 | jitter, estimate | stretch, missed |
| `power` | supply power of the whole transistor loop at 5 GHz | ≤ 20 mW | 1.111 |  |  | loop, transistor schematic | met |
| `reference_spur` | sideband at the reference offset from the 5 GHz carrier, from the settled control ripple through the fitted gain | ≤ −35 dBc | −71.25 | −71.38 | −80.40 | settle, settling run | met |
| `static_phase_error` | magnitude of the untrimmed static phase error at the detector inputs, settled | ≤ 20 ps | 1.700 | 0.9554 | 1.749 | settle, settling run | met |
| `monitor_accuracy` | largest difference, modulo one output period, between the monitor reading and the reference-to-phase-0 delay that ngspice measures; the reference edge is the one at the detector and monitor input (the buffered reference, one reference-buffer delay after `ref_in`) | ≤ 2 LSB | 1.130 | 0.6837 | 0.6915 | loop, transistor schematic | met |
| `loop_start` | frequency error of the transistor run at its start, which the model is given | ≤ 300 ppm | 79.10 | 249.5 | 2.304 | loop, transistor schematic | met |
| `lock_typical_start` | phase error at the start of the settling run | ≥ 100 ps | 195.7 |  |  | settle, settling run | met |
| `lock_typical_held` | largest phase error over the last 20 reference cycles of the settling run | ≤ 25 ps | 2.381 |  |  | settle, settling run | met |
| `lock_typical_count` | largest difference between N and the output cycles counted in a divided-clock period of the transistor run | ≤ 0 | 0 |  |  | loop, transistor schematic | met |
| `lock_typical_correction` | phase error removed toward zero over the ten reference cycles after the phase step of the transistor run | ≥ 5 ps | 118.0 |  |  | loop, transistor schematic | met |
| `lock_start` | phase error at the start of the settling run | ≥ 100 ps | 195.7 | 193.3 | 196.6 | settle, settling run | met |
| `lock_held` | largest phase error over the last 20 reference cycles of the settling run | ≤ 25 ps | 2.381 | 1.393 | 2.916 | settle, settling run | met |
| `lock_count` | largest difference between N and the output cycles counted in a divided-clock period of the transistor run | ≤ 0 | 0 | 0 | 0 | loop, transistor schematic | met |
| `lock_correction` | phase error removed toward zero over the ten reference cycles after the phase step of the transistor run | ≥ 5 ps | 118.0 | 119.9 | 125.1 | loop, transistor schematic | met |
| `model_agreement` | largest difference of model and transistor phase error over the ten cycles after the phase step, as a share of the step | ≤ 20% | 5.438 | 7.493 | 5.281 | loop, transistor schematic | met |
| `model_agreement_settling` | largest difference of model and settling-run phase error over the whole run, as a share of the starting error | ≤ 20% | 2.093 | 11.63 | 7.933 | settle, settling run | met |
| `fine_step_low` (2.5 GHz / 5.0 GHz) | smallest fine step over 1/(32 f_out), no mismatch | ≥ 0.8 | 0.8753 / 0.9472 | 0.9342 / 0.9380 | 0.8596 / 0.8530 | interp, transistor schematic | met |
| `fine_step_high` (2.5 GHz / 5.0 GHz) | largest fine step over 1/(32 f_out), no mismatch | ≤ 1.2 | 1.099 / 1.060 | 1.054 / 1.117 | 1.090 / 1.151 | interp, transistor schematic | met |
| `dnl` (2.5 GHz / 5.0 GHz) | largest DNL magnitude over the fixed mismatch seeds, before any correction | ≤ 0.75 LSB |  | 0.7196 / 0.6715 |  | interp_mismatch, transistor schematic, mismatch seeds | met |
| `dnl_stretch` (2.5 GHz / 5.0 GHz) | stretch goal for the DNL | ≤ 0.5 LSB |  | 0.7196 / 0.6715 |  | interp_mismatch, transistor schematic, mismatch seeds | stretch, missed |
| `logic_bench` | failed cases of the self-checking logic bench, the calibration-failure case included | ≤ 0 | 0 |  |  | logic, RTL in Icarus | met |
| `logic_reset` | outputs left unknown after reset in the Icarus reset test | ≤ 0 | 0 |  |  | logic, RTL in Icarus | met |
| `flow_routing` | routing and antenna violations of the logic's stock flow | ≤ 0 | 0 |  |  | flow, stock flow | met |
| `flow_setup` | worst setup slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.6143 |  |  | flow, stock flow | met |
| `flow_hold` | worst hold slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.02175 |  |  | flow, stock flow | met |
<!-- datasheet:spec-rows end -->

The figures of rows jitter and jitter_stretch read low, because bench jitter times its kicks by the nominal period while the ring runs up to 0.22% fast and so samples the ring's impulse sensitivity unevenly: with the kicks placed by the ring's measured period the estimate was 2.89, 3.03 and 2.79 ps at tt, ss and ff against the bench's 2.40, 2.83 and 2.71 ps, both on the ring with R0 at 3 kΩ (kick run alone at each corner's lock point, schematic, estimate; doc/jitter.md, Kick schedule).

### Rows of the project

These rows add the drift of a band chosen at one temperature and supply extreme and held at the other, the fine steps where the monitor's load setting changes and at the slow and cold crossing, and the detector, pump, bias and presets under mismatch. A mismatch copy whose gain trim would need a code outside 1 to 15 is a clamp, which the logic reports as a calibration failure, and the model bench prints it as 0 MHz, 1000 MHz and 0°.

<!-- datasheet:own-rows begin -->
Figures from signoff sim of every bench that has rows, at each row's corners and points, on the schematic netlists of 27f4add.

| Row | Measured | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|---|
| `range_low_fast_hot` (0.7 V / 0.735 V, 125 °C) | lowest frequency of the lowest band over the control window at ff, 125 C, 0.70 and 0.735 V | ≤ 2.5 GHz |  |  | 2.304 / 2.353 | vco, transistor schematic | met |
| `drift_reach` | least reach margin of a band chosen at one temperature and supply extreme and held at the other, N = 10 and 20 | ≥ 0% | 10.58 | 7.127 | 10.07 | drift, transistor schematic | met |
| `bandwidth_high_typical` | highest crossover after trim over N = 10 to 20 at the typical corner | ≤ 12 MHz | 8.610 |  |  | model, sampled model | met |
| `static_error_mismatch` | largest untrimmed static phase error over 20 mismatch copies of detector, pump, bias and presets, at mid-window with each copy's own trim | ≤ 20 ps | 9.613 | 10.28 | 8.387 | pump_mismatch, transistor schematic, mismatch copies | met |
| `bandwidth_low_mismatch` | lowest crossover after trim over N = 10 to 20 and 20 mismatch copies of pump, bias and presets | ≥ 6 MHz | 0 | 4.128 | 0 | model, sampled model | missed, pending |
| `bandwidth_high_mismatch` | highest crossover after trim over N = 10 to 20 and 20 mismatch copies of pump, bias and presets | ≤ 12 MHz | 1000 | 12.90 | 1000 | model, sampled model | missed, pending |
| `phase_margin_mismatch` | lowest phase margin after trim over N = 10 to 20 and 20 mismatch copies of pump, bias and presets, sampling delay included | ≥ 55° | 0 | 57.11 | 0 | model, sampled model | missed, pending |
| `fine_step_load_low` (4.0 GHz) | smallest fine step over 1/(32 f_out) at N = 16, where the load setting changes at ss and tt, no mismatch | ≥ 0.8 | 0.9219 | 0.9493 | 0.8834 | interp, transistor schematic | met |
| `fine_step_load_high` (4.0 GHz) | largest fine step over 1/(32 f_out) at N = 16, where the load setting changes at ss and tt, no mismatch | ≤ 1.2 | 1.078 | 1.075 | 1.062 | interp, transistor schematic | met |
| `fine_step_cold_typical_low` (3.5 GHz, −40 °C) | smallest fine step over 1/(32 f_out) at tt, -40 C, N = 14, no mismatch | ≥ 0.8 | 0.9018 |  |  | interp, transistor schematic | met |
| `fine_step_cold_typical_high` (3.5 GHz, −40 °C) | largest fine step over 1/(32 f_out) at tt, -40 C, N = 14, no mismatch | ≤ 1.2 | 1.089 |  |  | interp, transistor schematic | met |
| `dnl_between` (3.25 GHz / 4.0 GHz) | largest DNL magnitude over the fixed mismatch seeds at N = 13 and 16, before any correction | ≤ 0.75 LSB |  | 0.7220 / 0.6840 |  | interp_mismatch, transistor schematic, mismatch seeds | met |
| `fine_step_cold_low` (2.5 GHz / 5.0 GHz, −40 °C) | smallest fine step over 1/(32 f_out) at ss, -40 C, 0.665 V, no mismatch | ≥ 0.8 |  | 0.8484 / 0.8982 |  | interp, transistor schematic | met |
| `fine_step_cold_high` (2.5 GHz / 5.0 GHz, −40 °C) | largest fine step over 1/(32 f_out) at ss, -40 C, 0.665 V, no mismatch | ≤ 1.2 |  | 1.124 / 1.109 |  | interp, transistor schematic | met |
<!-- datasheet:own-rows end -->

You regenerate both tables from the values of a whole `signoff run` with `make datasheet VALUES=build/signoff/clamon/spec/values.csv SOURCE="..."`, where SOURCE names the run. The command fails on a row that has no figure unless signoff/pending lists it, on a row that misses its limit without being listed, and on a listed row that is met everywhere.

### Plots

![Ring bands at tt](plots/tuning_tt.png)

Frequency of every band over the control voltage at tt (bench vco, transistor schematic, signoff sim on 27f4add). The shaded band is the 2.5 to 5.0 GHz output range.

![Fine steps at tt](plots/fine_steps_tt.png)

Step of every monitor code at tt at 2.5 and 5.0 GHz, over 1/(32 f_out) (bench interp, transistor schematic, signoff sim on 27f4add).

![Settling run at tt](plots/settle_tt.png)

Phase error of the settling run at tt against the sampled model (bench settle, settling run, signoff sim on 27f4add).

![Phase step at tt](plots/loop_step_tt.png)

Response to a 100 ps phase step at tt against the sampled model (bench loop, transistor schematic, signoff sim on 27f4add).

![Phase noise by source at tt](plots/phase_noise_tt.png)

Phase noise at 5 GHz by source at tt (bench jitter, estimate from the simulated impulse sensitivity and device noise, signoff sim on 27f4add).

![Routed logic](plots/routed_logic.png)

The calibration logic after the kit's stock OpenROAD flow on asap7, routing metals only (make flow-plot from the routed layout of bench flow in the CI run of d19d110, 45% utilisation).

## Wire-load study

Every local net of the schematics carries 0.15 fF of estimated wire load. `make wire-study` doubles it to 0.30 fF on the ring and the fine interpolator and reruns benches vco, interp, interp_mismatch, jitter and loop at tt, ss and ff (doc/wire_load_study.md, schematic runs outside CI). Every row holds at the doubled load. The tightest margins there are range_high at ss (5.268 GHz against at least 5.0), the DNL at ss and 2.5 GHz (0.701 LSB against 0.75) and the fine steps at ff and 2.5 GHz (0.860 against 0.8). The doubled load costs the ring 12 to 14% of its top frequency and leaves the bottom of its range within 0.4%, and the monitor error of the transistor loop rises to 0.61, 1.00 and 1.16 LSB at tt, ss and ff against 2 LSB. The study predates the V-to-I's floor resistor of 3.45 kΩ, which lowers the ring's top frequency by 3.4 to 5.3%, and bench vco rerun at 0.30 fF with it gives 5.088 GHz at ss for range_high (schematic, outside CI). The other benches of the study were not rerun with it.

The first study lost three margins, and the blocks were changed for them. range_high at ss fell to 4.307 GHz with the first-cut ring, because the floating nodes of the band switches put their wire capacitance on the phases, so the ring stage and the band elements were scaled by 1.75. The scaled ring moved the bands, so the monitor's load table was refit. Band 15 at N = 20 takes no load, so that a hot slow die at the doubled load keeps the monitor's zero pulse (it read 12 LSB off and the DNL reached 1.09 LSB with setting 1 there).

## Corner crossings

The sign-off corners pair the slow process with the hot end and the low supply, and the fast process with the cold end and the high supply. Each block's shortest bench was also run once, outside CI, at four other pairings that the specification's ranges allow: ss at −40 °C, ff at 125 °C and 0.665 V, ff with +20% resistors and capacitors, and ss with −20%. doc/crossings.md gives every figure.

Two rows failed at a crossing and both were mended. Band 0 could not get below 2.5 GHz at ff and 125 °C, first at 0.665 V until its capacitor element was enlarged, and then at 0.70 and 0.735 V until the V-to-I's floor resistor was raised to 3.45 kΩ. Row range_low_fast_hot keeps the fast process at 125 °C with both supplies in CI, where band 0 reaches down to 2.304 and 2.353 GHz against at most 2.5 (bench vco, schematic, signoff sim on 27f4add), and row drift_reach keeps 0.665 V. The first-cut monitor's fine steps missed ±20% at ss and −40 °C, and the redesigned monitor meets them there, kept by the rows fine_step_cold_low and fine_step_cold_high. Bench vco was rerun at every crossing with the ring as it is now (schematic, outside CI): band 0 reaches down to 2.248 GHz at ff, 125 °C and 0.665 V, and the least band overlap is 8.9% at ss with −20% passives. Apart from the monitor's rows at ss and −40 °C in CI, the monitor, divider, pump and bias benches have not been rerun at the crossings with the current blocks, nor at ff and 125 °C with 0.70 or 0.735 V. The detector's reset overlap (53.9 ps at ss and −40 °C, 63.0 ps at ss with −20% passives) and the precharge time miss the plan's budgets at the crossings. No row covers either, and the sequencer's precharge of 160 cycles (640 ns) covers the longest precharge measured (618 ns).

## Unmet figures

These are the figures that CLAMON does not meet, as listed in signoff/pending.

Every row of the specification is met at every corner it names in the run that the Results tables come from, the logic's stock-flow rows included, and row range_low_fast_hot holds band 0 under 2.5 GHz at ff and 125 °C with 0.70 and 0.735 V. With R0 at 3 kΩ band 0 read 2.521 and 2.586 GHz there, and at N = 10 the calibration failed with the out-of-reach flag. The jitter stretch goal (3 ps) is missed at ss: bench jitter reads 3.45 ps there, because the ring makes 5 GHz on less current since R0 was raised, and with its kicks placed by the ring's measured period the estimate was 3.03 ps at ss already on the ring with R0 at 3 kΩ. It is not shown met at tt and ff, where the bench reads 2.82 and 2.71 ps, because the bench's figures read low (see the note under the table of the specification's rows). The DNL stretch goal (0.5 LSB) is missed at ss (0.720 and 0.671 LSB). The DNL comes from the fine-step pattern and the arbiters' input offsets over the phase-bus edge, which can't be made shorter without breaking the fine steps, so 0.5 LSB is not expected in this architecture.

Three of the project's own rows miss under mismatch of the pump, bias and presets: the crossover after trim and its margin. The ratio of the pump unit to the presets' current moves the crossover after trim, and a copy whose bias current falls to 0.1 to 0.2 of the seed-free one needs a trim code above 15, which the logic reports as `cal_fail` with the clamp flag (at tt and ff in the model bench's 20 copies). The same rows are met without mismatch. The static phase error under mismatch meets its row at every corner, because the pump matches up to down by feedback on its output devices. The attempts and their figures are in doc/pump-mismatch.md and doc/attempts/.

Between the rows' frequencies the monitor meets its fine steps and DNL as well. With the ring as it is now and the four-bit load table, bench interp gives steps of 0.816 to 1.168 at every N from 10 to 20 at tt, ss and ff at −40 and 125 °C and at tt and 25 °C, and bench interp_mismatch at ss and 125 °C gives at most 0.722 LSB over N = 10 to 20, at N = 13 (schematic, seeds 1 to 20, the Phase monitor design note, sections Fine steps over N and DNL over N). The monitor's zero pulse lasts half a ring period, so the load table keeps every bus edge at or below 2.49 phase spacings in those runs (doc/failures/monitor-zero-runt.md).

The plan's budgets that the blocks miss are listed too. None of them is a row: the detector's reset overlap at ff, the bias core under mismatch, the ring's gain spread and power, the monitor's bus edge, the jitter budget and the flow's CPU time. The rows that depend on them are met, except the bandwidth rows under mismatch, which the bias core's spread takes outside the trim's range.

<!-- datasheet:pending begin -->
| Item | Status |
|---|---|
| row `bandwidth_low_mismatch` | 4.13 MHz at ss over 20 mismatch copies of pump, bias and presets, and at tt and ff copies whose bias current falls to 0.1 to 0.2 of the seed-free one clamp their trim (11 N-and-copy pairs at each) while the others reach down to 3.95 and 4.03 MHz (bench model, schematic, pump of attempt 4, ring with R0 at 3.45 kOhm); the ratio of the pump to the presets' mirrors sets the crossover after trim; tried: degeneration (attempts 1 to 3), feedback-matched pump (4), preset span made by the pump's own currents with the trim from the smaller half-span (6, which meets the rows at ss and clamps at tt and ff, not landed), codes equal in ratio on top of 6 (7, which still clamps copies with 0.09 to 0.16 of the seed-free current at every corner, not landed); attempts 8 (a bias core with less spread) and 9 (presets made by the pump's own steered currents, trim from the smaller half-span, fifteen legs equal in ratio placed with spare codes at both ends) meet the row at tt, ss and ff with seed 1 and on seeds 2 and 3 (but 13.03 MHz at ff on seed 2 for bandwidth_high_mismatch), and were not carried because their operating point misses model_agreement_settling at ff, see pump-up-acquisition-ff; records Pump under mismatch, attempts 1 to 9 |
| row `bandwidth_high_mismatch` | 12.90 MHz at ss over 20 mismatch copies of pump, bias and presets, and at tt and ff copies clamp their trim while the others reach 13.83 and 17.49 MHz (bench model, schematic, pump of attempt 4, ring with R0 at 3.45 kOhm); same causes and attempts as bandwidth_low_mismatch, attempts 8 and 9 included |
| row `phase_margin_mismatch` | 57.1 deg at ss over 20 mismatch copies, and at tt and ff copies clamp their trim while the others reach down to 57.9 and 48.6 deg (bench model, schematic, pump of attempt 4, ring with R0 at 3.45 kOhm); same causes and attempts as bandwidth_low_mismatch, attempts 8 and 9 included |
| `block-rows` | the divider, pump and bias benches print figures but have no rows of the project's own yet, so signoff run does not run them; the pump under mismatch has rows through bench pump_mismatch and the model bench |
| `pump-reset-ff` | detector reset overlap 21.8 ps at ff against the planned 30 ps, with the transfer still linear (10-to-30 ps charge ratio 0.335, bench pump, schematic); 29.4 ps at tt and 40.6 ps at ss, within the planned 45 ps; the crossings were not rerun with this detector |
| `bias-core-mismatch` | the constant-gm core moves I_b by 30% sigma at tt, 13% at ss and 55% at ff under 15 mV per device (one device at a time, linear sum), so copies with a low I_b need trim codes above 15 or in the pump's compressed range (doc/failures/bias-core-mismatch.md); the core of attempt 8 gives 9.6%, 5.0% and 11.9% sigma and a lowest copy of 0.77, 0.85 and 0.73 of the seed-free current over 60 copies (bias spread harness, schematic) and was not carried with attempt 9 |
| `ring-gain-spread` | ring gain spread over the window 18.0% at tt, 22.2% at ss and 27.0% at ff against the planned 15% (bench vco, schematic, signoff sim on 27f4add, R0 at 3.45 kOhm); the model takes the local slope at each lock voltage, so the bandwidth rows hold |
| `ring-power` | ring power 0.67 mW at 5 GHz at tt against the planned 3 mW (bench vco, schematic, signoff sim on 27f4add, ring scaled by 1.75, R0 at 3.45 kOhm); the jitter estimate meets 4 ps at every corner with it (2.82, 3.45 and 2.71 ps at tt, ss and ff, bench jitter, schematic, estimate, figures that read low, see jitter-isf-sampling) and misses the 3 ps stretch at ss, where kicks placed by the ring's measured period gave 3.03 ps already on the ring with R0 at 3 kOhm; with R0 at 3 kOhm the ring took 0.71 mW and the estimate was 2.40, 2.83 and 2.71 ps |
| `monitor-edge` | arbiter-input edge 1.63 to 2.49 phase spacings over the 66 points of make interp-sweep (tt, ss and ff at -40 and 125 C) and the 11 of bench interp at tt and 25 C, on the ring with R0 at 3.45 kOhm (bench interp, schematic), against the planned 1.2 to 1.5; the capacitive interpolator needs about 1.6 or more for its fine steps (0.816 to 1.168 over those runs), and above about 2.6 at ss the half-period zero pulse shifts or is lost (doc/failures/monitor-zero-runt.md) |
| `jitter-budget` | ring and V-to-I share of the jitter 2.71 ps at tt (3.37 at ss, 2.62 at ff) against the planned 1 ps, total 2.82 ps at tt against the planned 2 ps; pump, filter and bias 0.81 ps at tt against 1.5 ps (bench jitter, schematic, signoff sim on 27f4add, estimate from simulated ISF and device noise); the ring runs on less current at 5 GHz since R0 went from 3 to 3.45 kOhm, which raised the total from 2.40, 2.83 and 2.71 ps; the row's 4 ps is met by the bench's figure; its 3 ps stretch is missed at ss, by the bench's 3.45 ps and by the 3.03 ps that kicks placed by the ring's measured period gave on the ring with R0 at 3 kOhm, and is not shown met at tt and ff, because the bench's figures read low (jitter-isf-sampling) |
| `jitter-isf-sampling` | the kick run of bench jitter times its kicks by the nominal 200 ps while the ring runs 0.18% fast at tt and 0.22% at ss, so the kicks on one node fall 0.008 to 0.105 cycle apart in place of 0.05 and the ISF's ring gain reads 4.26 against 5.31 GHz/V measured at tt; with kicks 1.017 cycles apart the gains agree (5.31 against 5.31 at tt, 4.01 against 3.93 at ss) and the estimate is 2.89 / 3.03 / 2.79 ps at tt / ss / ff (kick run alone at each corner's lock point, schematic, estimate, ring with R0 at 3 kOhm), which meets the 4 ps row and misses the 3 ps stretch at ss; the bench still runs the old schedule |
| `pump-up-acquisition-ff` | an acquisition with up pulses at ff misses model_agreement_settling: 30.5% against 20% with the landed pump when V_mid is raised by 14.5 mV so that N = 20 starts 1.8% slow (bench settle on a copy of e39eab5, schematic), and 33.6% with the pump of attempt 9 at its own operating point; the run follows the model with 0.8 to 0.9 of the pump current; the landed design meets the row only because N = 20 starts fast at every corner (doc/failures/pump-up-acquisition-ff.md) |
| `flow-cpu` | bench flow took 5.95, 9.63 and 7.21 times bench vco at tt in the CI runs of 18d2233, c42f5c5 and d19d110 (18.3 and 20.9 CPU-minutes, vco at tt 1.9 and 2.9) against the 8 allowed a bench at one corner and the planned 4, which are the plan's 20 and 10 CPU-minutes over 2.5 CPU-minutes for vco at tt, between the 1.9 and 2.9 of those runs, because the plan gives no time for vco; in the CI run of 22d029e, which recorded vco only over its three corners, the flow took 2.02 times that sum against 2.38 and 1.97 in the other two (bench flow, routed layout); it reads Liberty copies without the unused cells, which took 17.0 against 19.6 CPU-minutes in runs made side by side (doc/flow.md); the detailed router takes most of the time; the planted SDC fault stops after the clock tree at 1.32 and 0.97 times vco at tt |
| `review-lock-drift` | the lock detector holds the phase taken at lock, so a die calibrated cold at ss that warms to 125 C moves the reading by 4 to 5 codes and can lose lock and recalibrate; the held phase does not follow drift yet and no row holds the reading's move |
| `review-output-gate` | clk_out runs through every calibration, up to 93% above the asked frequency at N = 10 at ff; no output gate holds it until lock yet |
| `review-wire-study` | the wire-load study ran before the calibrated trim, the dump-node pump, the detector of attempt 5, the zero at lock, the four-bit load table and R0 at 3.45 kOhm (with which bench vco alone was rerun at 0.30 fF: range_high 5.088 GHz at ss, schematic), and rows dnl_between, fine_step_cold_typical_low and _high and range_low_fast_hot were never run at 0.30 fF; not rerun yet |
| `review-crossings` | the crossings predate the dump-node pump, whose dump loop was never run with slow transistors and -20% passives or fast transistors and +20% passives, and only bench vco has run at ff and 125 C with 0.70 and 0.735 V; not rerun yet |
| `review-zero-check` | ZERO is stored from any word and the self-test captures a zero-mode word as its reference, so a lost zero pulse leaves PHASE near 0 with no flag and an early self-test fails a good die; not built yet |
| `review-reach-factors` | the reach check of the end bands uses factors fixed at tt, so the window edge it tests moves at ff with a low supply or +20% passives; not shown at the crossings yet |
| `review-dnl-population` | the DNL rows are judged on seeds 1 to 20 with 0.03 to 0.08 LSB of margin, and a second draw of 20 seeds reached 0.800 LSB at N = 13; the 60-seed distribution and the margin by design are not built yet |
| `review-trim-headroom` | bench pump does not show the top trim code's headroom at ss at the top of the window, because the trim of attempt 9, for which it was built, was not carried |
| `signoff-cpu` | the whole signoff run took 86.2 times bench vco at tt in the CI run of 022eaa9 (spec 81.0, faults 5.24, vco at tt 1.231 CPU-minutes), with the two vco runs of row range_low_fast_hot at 1.03 and 1.04, 71.8 in the CI run of 18d2233 (spec 66.8, faults 5.01, vco at tt 1.263 CPU-minutes), 103.7 in the CI run of c42f5c5 (spec 98.1, faults 5.58) and 75.4 in that of d19d110 (spec 71.2, faults 4.21), with the same benches and figures, against the 80 allowed, which is the plan's 200 CPU-minutes over 2.5 CPU-minutes for vco at tt, between the 1.9 and 2.9 of those runs; bench loop at ff took 8.63 in the run of c42f5c5 against the 8 allowed a bench at one corner; the CI run of 22d029e recorded vco only over its three corners, and its whole run took 20.7 times that sum against 25.6 and 20.6 in the other two; the ratio moves by 37% between the hosts of c42f5c5 and d19d110, so the budget is not held with margin; two attempts are recorded (Sign-off CPU budget, attempts 1 and 2): a smaller logic for the flow, then one thread a ngspice run and fewer time points in every bench, which took the whole run from 25.4 to 20.6 times the sum of vco's three corners (CI runs of 69998c0 and d19d110); the fast corner costs most, because the ring's devices collapse the time step there at the coarser steps |
<!-- datasheet:pending end -->
