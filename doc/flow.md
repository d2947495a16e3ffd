# Stock flow of the logic

The calibration logic (`clamon_logic`, doc/logic.md) is synthesised, placed and routed by the stock OpenROAD flow in `$FLOW_HOME` on its asap7 platform. `flow/run.sh` runs the flow from the RTL to the final GDS on one thread and puts every output under `build/flow/`. It empties that folder first, so no stage is taken from an earlier run, and it leaves `$FLOW_HOME` untouched. A failed step makes the script exit non-zero with the end of `build/flow/flow.log`.

You run it with `make flow`, or as the bench `flow` with `signoff sim signoff/clamon.toml flow --corner tt`. The bench runs once whatever corner is named, because the flow times its own slow and fast corners, and `make flow-plot` draws the routed GDS into `doc/plots/routed_logic.png`.

| File | Contents |
|---|---|
| `flow/config.mk` | Design configuration of the stock flow |
| `flow/lcu_ripple.v` | Ripple-carry map of the adders for Yosys |
| `flow/trim_liberty.py` | Writes the copies of both corners' Liberty that OpenROAD reads |
| `flow/constraint.sdc` | Clocks, derates, port budgets and the clock crossings |
| `flow/post_cts.tcl` | Hook after clock tree synthesis: reads the SDC again, repairs timing, writes the slacks into `cts_slack.rpt` and stops the flow where setup is far out of reach |
| `flow/slack_report.tcl` | Hook after the final report: worst setup and hold slack at each corner into `corner_slack.rpt`, the design area, and the mean `ref_clk` arrival into `clock_arrival.rpt` |
| `flow/run.sh` | Runs the flow into `build/flow/` |
| `flow/plot.py` | Draws the routing metals of the final GDS (KLayout Python module) |
| `clamon/flow_report.py` | Reads the figures from the flow's reports |
| `clamon/bench_flow.py` | Bench `flow`: runs the script and prints the figures |

## Settings

Yosys reads the RTL with `read_slang` and maps it with the area script of ABC on the slow Liberty (`CORNER = WC`). Its adders are ripple-carry chains (`flow/lcu_ripple.v`) in place of the stock Kogge-Stone carry tree, because neither the 4 ns reference nor the 8-bit counter on `div_clk` needs a fast adder. The buffers that ABC inserts are removed at the floorplan (`REMOVE_ABC_BUFFERS`), and the flow's own repair buffers the nets that need it.

OpenROAD then times and repairs the slow and fast corners together (`CORNERS = slow fast`). It reads copies of the platform's `WC_NLDM_LIB_FILES` and `BC_NLDM_LIB_FILES`, which `flow/run.sh` writes into `build/flow/lib/` without the cells that the platform's `DONT_USE_CELLS` excludes. The fill cells and the cells that the synthesis maps instantiate (such as `HAxp5`) are kept. The flow never places the cells left out. In a test that only read both corners' Liberty into OpenROAD, the copies took 3.5 CPU-seconds against 9.2 for the platform's files, and every OpenROAD stage of the flow reads them once. The copies' headers give 0.63 V and 100 °C for SS and 0.77 V and 0 °C for FF, and only RVT cells are used. The FF file of the simple gates holds a newer library (asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407) than its name says, so OpenSTA warns (STA-1111) that some XOR, XNOR and half-adder arcs of FF have no match at SS. How OpenSTA times those arcs at SS was not examined.

| Setting | Value |
|---|---|
| Core utilisation, aspect ratio, margin | 40%, 1, 2 µm |
| Placement density | 0.50, not timing driven |
| `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 |
| Derate | 0.95 early and 1.05 late, on every cell and net delay |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 20 ps, 0 ps |
| `TNS_END_PERCENT`, `SKIP_LAST_GASP` | 5, 1 |
| `SKIP_REPORT_METRICS` | 1 |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` |
| `SYNTH_OPERATIONS_ARGS` | `-extra-map flow/lcu_ripple.v` |
| `REMOVE_ABC_BUFFERS` | 1 |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | The copies in `build/flow/lib/` |
| `DETAILED_ROUTE_ARGS` | The stock arguments and `-no_pin_access` |

The flow's own repair after clock tree synthesis is skipped, and `flow/post_cts.tcl` does it instead. The hook sets `::clock_tree_built`, sources the SDC again by the path in `CLAMON_SDC` (the flow has unset `SDC_FILE` by then), runs `repair_timing_helper` and legalises the placement with `detailed_placement`. The port budgets then count from the built tree, as described under Clocks. The SDC that the stage writes keeps each budget's reference pin, so the later stages time the ports the same way.

Global routing runs pin access and stores the access points in the database. With `-no_pin_access` the detailed router reuses them in place of running pin access a second time (0.6 CPU-minutes). On the same global routing the router left the same violations after every iteration, and the flow the same slacks, with and without the option.

`TNS_END_PERCENT` and `SKIP_LAST_GASP` bound the work of a repair that can't succeed. They cost nothing here, because the routed logic has no setup violation to repair. `SKIP_REPORT_METRICS` leaves out the timing reports of every stage, and the hook writes the figures that the bench needs.

## Clocks

| Clock | Period | Source | Logic |
|---|---|---|---|
| `ref_clk` | 4000 ps (250 MHz) | Reference buffer of the IP | Everything but the registers below |
| `div_clk` | 1131 ps (884.3 MHz) | Divider of the IP | `u_freq_count`: `div_reset[1:0]`, `div_binary[7:0]`, `div_gray[7:0]` |

The `div_clk` period is the fastest divided clock: range_high of 8.843 GHz at ff over the least N of 10. That range_high comes from bench vco at ff on the schematic ring with 0.15 fF of wire load (run 0.15/vco-ff of `make wire-study`). The same period is used at the slow corner, where the ring is slower.

The two clocks are asynchronous. They cross in two places, each into a two-flop synchroniser. The Gray count goes from `div_clk` to `ref_clk` (`div_gray` to `sync_first`), and the synchronised reset `rst_sync_n` releases the `div_clk` reset synchroniser (`div_reset`). Each crossing is held to one fastest divided period by `set_max_delay -ignore_clock_latency`, so that a Gray sample sees at most one changed bit, and its hold check is dropped. `rst_n` reaches only the `ref_clk` reset synchroniser, and gets the same bound.

| Ports | Budget |
|---|---|
| `mon`, `bus_sel`, `bus_wr`, `bus_addr`, `bus_wdata` | Input delay 800 ps maximum and 0 ps minimum on `ref_clk`, driven by `BUFx2` |
| Every output | Output delay 800 ps maximum and 0 ps minimum on `ref_clk`, 5 fF load |

The budgets count from the mean `ref_clk` arrival at the registers, which is sign-off's convention. The SDC sources `/opt/signoff/sdc.tcl` and gives each port delay the options of `at_mean_arrival ref_clk`. Before the tree is built these are `-clock ref_clk` alone, so floorplan and placement count from the ideal clock. After the tree they add a `-reference_pin` at the register whose arrival is nearest the mean at both corners.

The mean arrival in the run below is 163.7 ps at slow and 80.0 ps at fast (`clock_arrival.rpt`, routed layout). The 0 ps minimum input delays count from it. The integration must therefore keep the arbiter outputs (`mon`) and the register bus (`bus_sel`, `bus_wr`, `bus_addr`, `bus_wdata`) at their value for at least the hold margin (20 ps, `HOLD_SLACK_MARGIN`) after the mean `ref_clk` arrival at the logic's registers. The hold repair after the tree added 154 buffers on 54 endpoints against these budgets, 32 of them the `mon` samples of `u_mon_decode`, because the derates and the spread of the tree let some registers see their clock later than the mean.

### Stop after the clock tree

The hook stops the flow after clock tree synthesis when the worst setup slack of the repaired stage, over both corners, is below minus one quarter of the fastest clock period of the SDC (−283 ps for the 1131 ps `div_clk`). A design whose timing is that far gone can't be routed into a passing one, and routing is most of the flow's CPU time. The hook then writes `cts_stop.rpt` and `flow/run.sh` ends with exit code 0 before global routing. Bench `flow` says that it stopped, prints the setup and hold slacks of that stage (`cts_slack.rpt`) and gives no routing, antenna or area figure, so row `flow_setup` fails on its negative slack and row `flow_routing` has no value.

A normal run must never take this exit. The run below left the clock tree stage with a worst setup slack of +598 ps at slow and +875 ps at fast.

## Results

In the CI runs of c42f5c5 and d19d110 the flow took 18.3 and 20.9 CPU-minutes, beside the simulations of the other benches, with 0 routing and antenna violations, a worst setup slack of 0.596 ns (slow) and a worst hold slack of 0.017 ns (fast), and 486 µm² of cells at 45% utilisation. The second is over the 20 CPU-minutes allowed a bench, and `signoff/pending` lists it.

The figures below come from one run of bench `flow` on commit 39c5886 (`signoff sim signoff/clamon.toml flow --corner tt`, routed layout, slow and fast Liberty in one session). A run of the logic before the changes below (commit d74e2c9) was made at the same time, because the CPU time of one run changes by up to a fifth with what else the machine runs.

| Figure | 39c5886 | d74e2c9 |
|---|---|---|
| Routing violations, antenna violations | 0, 0 | 0, 0 |
| Worst setup slack, slow and fast | 0.605 ns, 0.888 ns | 0.610 ns, 0.889 ns |
| Worst hold slack, slow and fast | 0.046 ns, 0.020 ns | 0.047 ns, 0.020 ns |
| Cell area, utilisation | 478 µm², 45% | 611 µm², 45% |
| Cells after synthesis | 3294 (427 µm²) | 4490 (546 µm²) |
| Tie cells, one for each flip-flop with a reset | 244 | 469 |
| Hold buffers added after clock tree synthesis | 154, on 54 endpoints | 145, on 48 endpoints |
| Mean `ref_clk` arrival at the registers, slow and fast | 163.7 ps, 80.0 ps | 171.3 ps, 83.5 ps |
| CPU time of the flow (sim_cpu_min) | 16.7 minutes | 24.2 minutes |
| Detailed router | 12.7 minutes | 18.5 minutes |
| Stages other than detailed routing | 3.0 minutes | 4.1 minutes |

The detailed router takes 12.7 of the 16.7 CPU-minutes: 4.9 and 6.4 for its first two iterations (453 violations after the first) and 1.5 for the rest. Global routing, with the only pin access, takes another 0.9. The first iteration sets up and routes every region of the die, and the second every region that then holds a violation, which is nearly every region, so their cost follows the size of the design more than its violations. In a run of the first iteration with the router's own timing of each region (verbose level 2, on the global routing of f7f5b2b), setting up the regions took 256 of the 477 seconds and routing them 221. Removing the power grid's M1 to M2 via arrays from a copy of that database cut the set-up by only 7%, so the grid is not what makes it slow.

Each change below was tried in its own run of bench flow, and the CPU figures of two runs are compared only where both were made at the same time. The first four rows come from earlier runs on the 4291-cell logic, when the machine was quieter.

| Change | Run | First iteration | Violations after it | Whole flow | Figures |
|---|---|---|---|---|---|
| None | 4291-cell logic | 5.6 CPU-minutes | 779 | 17.4 CPU-minutes | 0 violations, setup 0.601 ns, hold 0.021 ns, 592 µm² |
| Core utilisation 30%, placement density 0.40 | 4291-cell logic | 6.2 CPU-minutes | 805 | Not run to the end, as it was slower in the first iteration | None |
| Routing layers M2 to M5 | 4291-cell logic | 5.3 CPU-minutes | 804 | 17.7 CPU-minutes | 0 violations, setup 0.601 ns, hold 0.021 ns |
| Core utilisation 50%, placement density 0.60 | 4291-cell logic | 5.4 CPU-minutes | 770 | 18.0 CPU-minutes | 0 violations, setup 0.597 ns, hold 0.018 ns |
| None | d74e2c9, beside other simulations | 9.3 CPU-minutes | 966 | 27.9 CPU-minutes | 0 violations, setup 0.610 ns, hold 0.020 ns, 611 µm², 4490 cells, 469 tie cells |
| Smaller logic (see below) | f7f5b2b, beside other simulations | 7.4 CPU-minutes | 736 | 23.8 CPU-minutes | 0 violations, setup 0.600 ns, hold 0.019 ns, 513 µm², 3647 cells, 274 tie cells |
| Detailed routing on the stored pin access (`-no_pin_access`) | f7f5b2b, beside the next | 6.2 CPU-minutes | 736 | 19.4 CPU-minutes | Violations after every iteration and slacks as in the run of f7f5b2b, no pin access in the router |
| Ripple-carry adders, ABC's buffers removed | f7f5b2b, beside the previous | 5.4 CPU-minutes | 647 | 19.1 CPU-minutes | 0 violations, setup 0.601 ns, hold 0.022 ns, 482 µm², 3323 cells; first two iterations 11.7 against 12.7 CPU-minutes |
| Global routing with a layer adjustment of 0.5 in place of the platform's 0.25 | Global and detailed routing of f7f5b2b's placement, two iterations | 7.5 CPU-minutes | 736 | Not run to the end | Global routes unchanged, so no gain |
| `-disable_via_gen` | Detailed routing of f7f5b2b, two iterations | 7.6 CPU-minutes | 736 | Not run to the end | No gain |
| Global routing with CUGR (`-use_cugr`) | Global and detailed routing of 39c5886's placement | None | None | Not run to the end | The repair after global routing stopped (RSZ-0074), because a net's routes reached 23 of its 24 pins |
| Two free sites beside every cell, in global and detailed placement | ff00d95, beside the next | 4.7 CPU-minutes | 536 | 18.0 CPU-minutes | 0 violations, setup 0.595 ns, hold 0.021 ns, 479 µm²; the second iteration took 7.0 CPU-minutes, so the router took as long as with one site |
| Liberty copies without the cells not to be used | 39c5886, beside the previous | 5.5 CPU-minutes | 453 | 17.0 CPU-minutes | 0 violations, setup 0.605 ns, hold 0.020 ns, 478 µm²; stages other than detailed routing 2.6 against 3.6 CPU-minutes |
| Core margin 1 µm in place of 2 µm | 39c5886 with the margin, beside the next | 6.2 CPU-minutes | 529 | Not run to the end, as the first iteration was slower | None |
| Liberty as the platform gives it, to check the copies | ff00d95, beside the previous | 5.9 CPU-minutes | 453 | 19.6 CPU-minutes | The same violations after every iteration, slacks and area as with the copies; stages other than detailed routing 4.3 CPU-minutes |
| All of the above that helped | 39c5886, beside d74e2c9 | 4.9 CPU-minutes | 453 | 16.7 CPU-minutes | As in the table above, against 24.2 CPU-minutes for d74e2c9 |

The smaller logic behaves as the earlier RTL at every pin and in every bus register, except that the trim of band 0 or 15 takes 9 reference cycles longer, and it passes the same cases of bench logic. “CLAMON calibration logic” describes it. The reach check of the end bands forms its product one factor bit a cycle in place of two constant multipliers, which is where those 9 cycles go. The trim's sum keeps 11 bits, its spread check the deviations from the first difference, and its division reuses the span as divisor. The band search keeps the two distances in place of the two counts, the decoder tests for one run of ones from the run's two ends in place of two 32-bit population counts, and registers that every path writes before it reads them have no reset. The last of these matters most on asap7, where each flip-flop with a reset also gets its own tie cell for its unused set input.

The flow thus takes 31% less CPU time than before in runs made side by side, and so does the detailed router. Scaled by that ratio, the 17.4 CPU-minutes of the earlier quiet run become about 12, and the 19.6 and 25.4 of the CI runs of 10e8c79 and fbaff46 about 13.5 and 17.5. The flow still misses the 10 CPU-minutes planned for it, and `signoff/pending` lists that. The earlier flow, with the 1289 ps `div_clk` and port budgets counted from the `ref_clk` pin, added 654 hold buffers and took 20.1 CPU-minutes.

The planted fault `tests/faults/sdc_period_ns.patch` writes both periods in ns (4 and 1.131). On a patched copy of commit 39c5886, bench flow stopped after the clock tree with a setup slack of −2.481 ns at slow and −1.182 ns at fast, so row `flow_setup` fails, and a hold slack of −0.032 ns at slow and −0.017 ns at fast. That run took 2.6 CPU-minutes.

![Routed logic, metals M2 to M7](plots/routed_logic.png)

`make flow-plot` draws this picture from `build/flow/results/asap7/clamon_logic/base/6_final.gds`. It shows the routed logic of bench flow in the CI run of d19d110.

## What is not run

The flow's `make lvs` fails as installed, so it is not run, and nor is its KLayout DRC (`make drc`). The violation count therefore holds the detailed router's DRC and the antenna check only. The timing is the flow's own, from one OpenSTA session with both corners and OpenRCX parasitics of the routed design. signoff does not time this logic, because the configuration is of kind models.
