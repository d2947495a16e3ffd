# Stock flow of the logic

The calibration logic (`clamon_logic`, doc/logic.md) is synthesised, placed and routed by the stock OpenROAD flow in `$FLOW_HOME` on its asap7 platform. `flow/run.sh` runs the flow from the RTL to the final GDS on one thread and puts every output under `build/flow/`. It empties that folder first, so no stage is taken from an earlier run, and it leaves `$FLOW_HOME` untouched. A failed step makes the script exit non-zero with the end of `build/flow/flow.log`.

You run it with `make flow`, or as the bench `flow` with `signoff sim signoff/clamon.toml flow --corner tt`. The bench runs once whatever corner is named, because the flow times its own slow and fast corners, and `make flow-plot` draws the routed GDS into `doc/plots/routed_logic.png`.

| File | Contents |
|---|---|
| `flow/config.mk` | Design configuration of the stock flow |
| `flow/constraint.sdc` | Clocks, derates, port budgets and the clock crossings |
| `flow/slack_report.tcl` | Hook after the final report: worst setup and hold slack at each corner into `corner_slack.rpt`, and the design area |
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

The repair after clock tree synthesis is the flow's own. The port budgets count from the clock pins and not from the mean arrival at the registers, so the SDC need not be sourced again once the tree is built.

`TNS_END_PERCENT` and `SKIP_LAST_GASP` bound the work of a repair that can't succeed. They cost nothing here, because the routed logic has no setup violation to repair. `SKIP_REPORT_METRICS` leaves out the timing reports of every stage, and the hook writes the figures that the bench needs.

## Clocks

| Clock | Period | Source | Logic |
|---|---|---|---|
| `ref_clk` | 4000 ps (250 MHz) | Reference buffer of the IP | Everything but the registers below |
| `div_clk` | 1289 ps (775.6 MHz) | Divider of the IP | `u_freq_count`: `div_reset[1:0]`, `div_binary[7:0]`, `div_gray[7:0]` |

The `div_clk` period is the fastest divided clock: range_high of 7.756 GHz at ff (bench vco, transistor ring, in the last CI run) over the least N of 10. The same period is used at the slow corner, where the ring is slower.

The two clocks are asynchronous. They cross in two places, each into a two-flop synchroniser. The Gray count goes from `div_clk` to `ref_clk` (`div_gray` to `sync_first`), and the synchronised reset `rst_sync_n` releases the `div_clk` reset synchroniser (`div_reset`). Each crossing is held to one fastest divided period by `set_max_delay -ignore_clock_latency`, so that a Gray sample sees at most one changed bit, and its hold check is dropped. `rst_n` reaches only the `ref_clk` reset synchroniser, and gets the same bound.

| Ports | Budget |
|---|---|
| `mon`, `bus_sel`, `bus_wr`, `bus_addr`, `bus_wdata` | Input delay 800 ps maximum and 0 ps minimum on `ref_clk`, driven by `BUFx2` |
| Every output | Output delay 800 ps maximum and 0 ps minimum on `ref_clk`, 5 fF load |

The minimum input delay counts from the `ref_clk` pin. The arbiters and the bus can switch soon after the reference edge, and no measured minimum of theirs exists, so the flow delays those inputs by the latency of the `ref_clk` tree (about 200 ps at slow) with hold buffers.

## Results

The figures below come from one run of bench `flow` on a copy of these files (`signoff sim signoff/clamon.toml flow --corner tt`, routed layout, slow and fast Liberty in one session).

| Figure | Value |
|---|---|
| Routing violations, antenna violations | 0, 0 |
| Worst setup slack, slow and fast | 0.733 ns, 1.036 ns |
| Worst hold slack, slow and fast | 0.063 ns, 0.027 ns |
| Cell area, utilisation | 629 µm², 48% |
| Cells after synthesis | 4291 (526 µm²) |
| Hold buffers added after clock tree synthesis | 654, on 72 endpoints |
| CPU time of the flow (sim_cpu_min) | 20.1 minutes |

The detailed router takes 15.4 of the 20.1 CPU-minutes: 0.5 for pin access, 6.2 and 6.4 for its first two iterations (882 violations after the first) and 2.5 for the rest. Global routing takes another 0.8. One free site beside every cell (`CELL_PAD_IN_SITES_DETAIL_PLACEMENT`) brought pin access from about 2.2 to 0.5 CPU-minutes in each of the two routers. Without it the same flow took 22.4 CPU-minutes and met every row (setup slack 0.765 ns, hold slack 0.023 ns, 626 µm²). The flow therefore misses the 10 CPU-minutes planned for it, and `signoff/pending` lists that. The planted fault `tests/faults/sdc_period_ns.patch` writes both periods in ns (4 and 1.289). On a patched copy of the flow without the cell padding, bench flow gave a setup slack of −1.796 ns at slow and −0.815 ns at fast, so row flow_setup fails, and a hold slack of −0.184 ns, because the hold repair then stops rather than worsen setup. That run took 27.7 CPU-minutes.

![Routed logic, metals M2 to M7](plots/routed_logic.png)

`make flow-plot` draws this picture from `build/flow/results/asap7/clamon_logic/base/6_final.gds` of the run above.

## What is not run

The flow's `make lvs` fails as installed, so it is not run, and nor is its KLayout DRC (`make drc`). The violation count therefore holds the detailed router's DRC and the antenna check only. The timing is the flow's own, from one OpenSTA session with both corners and OpenRCX parasitics of the routed design. signoff does not time this logic, because the configuration is of kind models.
