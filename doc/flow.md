# Stock flow of the logic

The calibration logic (`clamon_logic`, doc/logic.md) is synthesised, placed and routed by the stock OpenROAD flow in `$FLOW_HOME` on its asap7 platform. `flow/run.sh` runs the flow from the RTL to the final GDS on one thread and puts every output under `build/flow/`. It empties that folder first, so no stage is taken from an earlier run, and it leaves `$FLOW_HOME` untouched. A failed step makes the script exit non-zero with the end of `build/flow/flow.log`.

You run it with `make flow`, or as the bench `flow` with `signoff sim signoff/clamon.toml flow --corner tt`. The bench runs once whatever corner is named, because the flow times its own slow and fast corners, and `make flow-plot` draws the routed GDS into `doc/plots/routed_logic.png`.

| File | Contents |
|---|---|
| `flow/config.mk` | Design configuration of the stock flow |
| `flow/constraint.sdc` | Clocks, derates, port budgets and the clock crossings |
| `flow/post_cts.tcl` | Hook after clock tree synthesis: reads the SDC again, repairs timing, writes the slacks into `cts_slack.rpt` and stops the flow where setup is far out of reach |
| `flow/slack_report.tcl` | Hook after the final report: worst setup and hold slack at each corner into `corner_slack.rpt`, the design area, and the mean `ref_clk` arrival into `clock_arrival.rpt` |
| `flow/run.sh` | Runs the flow into `build/flow/` |
| `flow/plot.py` | Draws the routing metals of the final GDS (KLayout Python module) |
| `clamon/flow_report.py` | Reads the figures from the flow's reports |
| `clamon/bench_flow.py` | Bench `flow`: runs the script and prints the figures |

## Settings

Yosys reads the RTL with `read_slang` and maps it with the area script of ABC on the slow Liberty (`CORNER = WC`). OpenROAD then times and repairs the slow and fast corners together (`CORNERS = slow fast`, with the platform's `WC_NLDM_LIB_FILES` and `BC_NLDM_LIB_FILES`). Their Liberty headers give 0.63 V and 100 °C for SS and 0.77 V and 0 °C for FF, and only RVT cells are used. The FF file of the simple gates holds a newer library (asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407) than its name says, so OpenSTA warns (STA-1111) that some XOR, XNOR and half-adder arcs of FF have no match at SS. How OpenSTA times those arcs at SS was not examined.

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

The flow's own repair after clock tree synthesis is skipped, and `flow/post_cts.tcl` does it instead. The hook sets `::clock_tree_built`, sources the SDC again by the path in `CLAMON_SDC` (the flow has unset `SDC_FILE` by then), runs `repair_timing_helper` and legalises the placement with `detailed_placement`. The port budgets then count from the built tree, as described under Clocks. The SDC that the stage writes keeps each budget's reference pin, so the later stages time the ports the same way.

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

The mean arrival in the run below is 174.5 ps at slow and 84.7 ps at fast (`clock_arrival.rpt`, routed layout). The 0 ps minimum input delays count from it. The integration must therefore keep the arbiter outputs (`mon`) and the register bus (`bus_sel`, `bus_wr`, `bus_addr`, `bus_wdata`) at their value for at least the hold margin (20 ps, `HOLD_SLACK_MARGIN`) after the mean `ref_clk` arrival at the logic's registers. The hold repair after the tree added 153 buffers on 51 endpoints against these budgets, mostly on the `mon` samples of `u_mon_decode`, because the derates and the spread of the tree let some registers see their clock later than the mean.

### Stop after the clock tree

The hook stops the flow after clock tree synthesis when the worst setup slack of the repaired stage, over both corners, is below minus one quarter of the fastest clock period of the SDC (−283 ps for the 1131 ps `div_clk`). A design whose timing is that far gone can't be routed into a passing one, and routing is most of the flow's CPU time. The hook then writes `cts_stop.rpt` and `flow/run.sh` ends with exit code 0 before global routing. Bench `flow` says that it stopped, prints the setup and hold slacks of that stage (`cts_slack.rpt`) and gives no routing, antenna or area figure, so row `flow_setup` fails on its negative slack and row `flow_routing` has no value.

A normal run must never take this exit. The run below left the clock tree stage with a worst setup slack of +593 ps at slow and +872 ps at fast.

## Results

The figures below come from one run of bench `flow` in this worktree (`signoff sim signoff/clamon.toml flow --corner tt`, routed layout, slow and fast Liberty in one session).

| Figure | Value |
|---|---|
| Routing violations, antenna violations | 0, 0 |
| Worst setup slack, slow and fast | 0.601 ns, 0.887 ns |
| Worst hold slack, slow and fast | 0.048 ns, 0.021 ns |
| Cell area, utilisation | 592 µm², 46% |
| Cells after synthesis | 4291 (526 µm²) |
| Hold buffers added after clock tree synthesis | 153, on 51 endpoints |
| Mean `ref_clk` arrival at the registers, slow and fast | 174.5 ps, 84.7 ps |
| CPU time of the flow (sim_cpu_min) | 17.4 minutes |

The detailed router takes 13.9 of the 17.4 CPU-minutes: 0.4 for pin access, 5.6 and 6.0 for its first two iterations (779 violations after the first) and 1.9 for the rest. Global routing takes another 0.7. The first two iterations each route every net afresh, so their cost follows the size of the design more than its violations. Three changes of the floorplan were tried, each in its own run of bench flow on a copy of these files, and none cut the router's time:

| Change | First iteration | Violations after it | Whole flow | Figures |
|---|---|---|---|---|
| None (the run above) | 5.6 CPU-minutes | 779 | 17.4 CPU-minutes | As above |
| Core utilisation 30%, placement density 0.40 | 6.2 CPU-minutes | 805 | Not run to the end, as it was slower in the first iteration | None |
| Routing layers M2 to M5 | 5.3 CPU-minutes | 804 | 17.7 CPU-minutes | 0 violations, setup 0.601 ns, hold 0.021 ns |
| Core utilisation 50%, placement density 0.60 | 5.4 CPU-minutes | 770 | 18.0 CPU-minutes | 0 violations, setup 0.597 ns, hold 0.018 ns |

The flow therefore still misses the 10 CPU-minutes planned for it, and `signoff/pending` lists that. The earlier flow, with the 1289 ps `div_clk` and port budgets counted from the `ref_clk` pin, added 654 hold buffers and took 20.1 CPU-minutes.

The planted fault `tests/faults/sdc_period_ns.patch` writes both periods in ns (4 and 1.131). On a patched copy of these files, bench flow stopped after the clock tree with a setup slack of −1.833 ns at slow and −0.864 ns at fast, so row `flow_setup` fails, and a hold slack of −0.033 ns at slow and −0.022 ns at fast. That run took 3.0 CPU-minutes.

![Routed logic, metals M2 to M7](plots/routed_logic.png)

`make flow-plot` draws this picture from `build/flow/results/asap7/clamon_logic/base/6_final.gds` of the run above.

## What is not run

The flow's `make lvs` fails as installed, so it is not run, and nor is its KLayout DRC (`make drc`). The violation count therefore holds the detailed router's DRC and the antenna check only. The timing is the flow's own, from one OpenSTA session with both corners and OpenRCX parasitics of the routed design. signoff does not time this logic, because the configuration is of kind models.
