# astep_logic in the OpenROAD flow

## 1. What runs

The calibration logic, rtl/astep_logic.sv, is taken from SystemVerilog to a routed sky130hd layout by the stock OpenROAD flow scripts under $FLOW_HOME. Yosys reads the RTL with its built-in read_slang. The flow's own scripts run unchanged, configured by flow/config.mk, constrained by flow/astep_logic.sdc, and given one hook, flow/corner_report.tcl, which writes the worst paths of each corner after the final report. Nothing of the flow is copied into the repository.

bench/flow.tcl runs the whole flow in the folder orfs/ under $SIGNOFF_DIR (build/flow/ from `make flow`) on 2 cores. It then reads the router's DRC report and log, the per-corner path report and the final SDC and log, and prints three figures for the rows flow_route, flow_setup and flow_hold. Any failed step, missing report or line it does not understand makes it exit 1. tests/flow_report_test.tcl checks the reading against the cases in tests/cases/flow_*.

| Figure | Source | Meaning |
|---|---|---|
| route_violations | 5_route_drc.rpt and 5_2_route.log | DRC markers of the final detailed route, which must equal the log's last count, plus the nets that the final antenna check flags |
| setup_slack_ns | 6_corner_slack.rpt | worst max-delay slack (setup and recovery) over the slow and fast corners |
| hold_slack_ns | 6_corner_slack.rpt | worst min-delay slack (hold and removal) over the slow and fast corners |

The bench also refuses a final SDC without the early and late derates of 0.95 and 1.05. The commands are listed below.

| Command | Does |
|---|---|
| `make flow` | the flow and its figures, in build/flow |
| `signoff sim signoff/astep.toml flow -j 1` | the same as a sign-off bench, with the rows judged |
| `make flow-png` | reduces the flow's final picture to doc/astep_logic_layout.png |

## 2. Constraints

The clock is the bench's 5 MHz CLK with a 50 % duty cycle. The logic uses both edges, so every register path and every port budget spans half a period or more. The SDC sets the values below.

| Item | Value | Reason |
|---|---|---|
| CLK period | 200 ns | 5 MS/s |
| Clock uncertainty | 0.20 ns setup, 0.05 ns hold | jitter of the bench clock and its buffer |
| Clock transition before the tree | 0.15 ns | |
| Derate | 0.95 early, 1.05 late | cells and nets, clock and data |
| CLK, RST_N driver | sky130_fd_sc_hd__buf_4 | |
| COARSE, FINE driver | sky130_fd_sc_hd__inv_1 | the comparators' SR latches end in small inverters |
| CAL, TRIM load | 10 fF | one small buffer at the core's edge and its wire |
| D, VALID, CAL_DONE load | 20 fF | the host's input and wire |
| COARSE input delay | 1 ns to 5 ns after CLK falls | coarse comparators fire 1 ns after the fall and are settled by 5 ns |
| FINE input delay | 0.6 ns to 5 ns after CLK rises | fine comparators fire 0.6 ns after the rise and decide within 3.1 ns at ss_cold |
| RST_N input delay | 4 ns to 90 ns after CLK rises | the reset is released while CLK is high, so the synchroniser's recovery and removal are timed |
| CAL output delay | 0 ns min, 2 ns max before CLK falls | the core takes CAL in its own flop at the sampling edge |
| TRIM output delay | 0 ns min, 50 ns max before CLK rises | the fine ladder must settle before the fine comparators fire |
| D, VALID, CAL_DONE output delay | 0 ns min, 40 ns max before CLK rises | the host takes the code on the rising edge |

The flow repairs and reports at two corners, CORNERS = slow fast. sky130_fd_sc_hd has no ss Liberty at 1.71 V, so the slow corner uses ss_100C_1v60, which lies below the supply range and above the temperature range. The fast corner uses ff_n40C_1v95, above the supply range. Both corners use the platform's one set of RC values. Hold is repaired to a margin of 0.25 ns (HOLD_SLACK_MARGIN), and the detailed router's seed is OR_SEED = 1. Synthesis reads the platform's typical Liberty.

## 3. Results

The figures below come from `signoff sim signoff/astep.toml flow -j 1`, run on 2026-12-24 in /work/runs/flow/sim from the tree of the commit "Logic through the stock OpenROAD flow on sky130hd". The same configuration run twice gave the same figures. Every row is met.

| Figure | Slow corner | Fast corner | Worst | Row |
|---|---|---|---|---|
| Setup slack | 10.59 ns | 10.08 ns | 10.08 ns, fast | flow_setup, at least 0, met |
| Hold slack | 0.90 ns | 0.26 ns | 0.26 ns, fast | flow_hold, at least 0, met |
| Routing violations | | | 0 | flow_route, at most 0, met |

The worst setup path is the recovery of the reset synchroniser against RST_N at the latest release of 90 ns, so it measures the reset budget of the SDC. Register paths and the other ports have more than 47 ns. The worst hold path is a register of TRIM at the fast corner. The layout and its run are summarised in the next table.

| Quantity | Value |
|---|---|
| Cells after synthesis | 209, 2173 µm² |
| Cells placed, fill excluded | 388: 24 flip-flops, 104 gates, 79 inverters, 5 clock-tree cells, 77 port and hold buffers, 99 taps |
| Cell area, fill excluded | 3147 µm², 44 % of the core |
| Die | 89.1 µm × 89.1 µm |
| Wire | 3372 µm, no DRC or antenna violation |
| Run time | 124 s wall on 2 cores, of which the flow's steps took 91 s (global route 30 s, detailed route 36 s) |

The layout is shown in doc/astep_logic_layout.png.

## 4. Limits of this check

The flow's own `make lvs` fails with this kit as installed and is not run. The figures are the flow's own timing on its own extraction, and the logic has no sign-off configuration of its own. The GDS is built in the run folder and is not kept.
