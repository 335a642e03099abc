# Flow of the search logic

The search logic `kasor_search` goes through the stock OpenROAD-flow-scripts (ORFS) on the sky130hd platform, from rtl/kasor_search.sv to a routed and filled layout with its GDS. Yosys reads the SystemVerilog with its built-in slang frontend. We change nothing in the flow itself. This folder holds only the design's configuration, its constraints and a small hook that records the slack of each corner.

`make flow` runs the flow into build/flow and prints the three figures of the flow bench. The bench `flow` in signoff/kasor.toml runs the same two commands in its own folder, and signoff judges the figures against the specification's rows flow_violations, flow_setup_slack and flow_hold_slack. By hand:

    bash flow/run.sh build/flow
    python3 scripts/flow_figures.py build/flow

flow/run.sh empties the ORFS folders (logs, objects, reports, results) in the work folder first, so every run starts from the RTL. It takes FLOW_HOME and PDK_ROOT from the environment, or /opt/orfs/flow and /opt/pdk where they are unset, and runs on one thread (NUM_CORES = 1 in flow/config.mk), as each sign-off run has one core. The flow's output goes to flow.log in the work folder, and the tail of that log is printed if the flow fails.

## Constraints

flow/constraint.sdc holds the following.

| Item | Value |
|---|---|
| Clock `clk` | 10 ns (100 MHz), uncertainty 0.2 ns for setup and hold |
| Input delay of `rst_n`, `sign` and `track` | 0.2 ns min, 2.0 ns max |
| Output delay of `code[5:0]`, `half`, `quarter`, `cal_done` | 0.0 ns min, 2.0 ns max |
| Input transition, every input | 0.2 ns |
| Output load | 10 fF |
| Derate | 0.95 early, 1.05 late, on cell and net delays |

`sign`, `track` and `rst_n` are asynchronous to the clock. Each enters a two-flop synchroniser, so their delays only bound the path into it. The derate is set in the SDC, and ORFS writes it into the SDC of every stage, so the final report (6_1_fill.sdc) times with it.

## Corners

ORFS repairs and reports both corners in one session (CORNERS = slow fast).

| Corner | Liberty | Why |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | below the specification's 1.71 V and above its 85 C; slower than ss_n40C_1v60 at this block's light loads |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | above 1.89 V and below -20 C; the kit's fastest view |

The kit has no ss view between 1.60 V and 1.76 V, so the slow corner is somewhat pessimistic. HOLD_SLACK_MARGIN is 0.1 ns, so hold repair aims 0.1 ns above zero at the fast corner.

## Floorplan

The die is 100 x 100 um and the core is 88.78 x 89.76 um, about 5 um inside the die. After synthesis the logic takes 4,392 um2, and the placed design fills 63% of the core with taps, clock buffers and repair buffers. The tracking logic (the null and its step, the vote's classes and the window's states) nearly tripled the area of the search alone, which overfilled the earlier 70 x 70 um die.

## Figures

scripts/flow_figures.py reads the work folder and prints:

| Figure | Source |
|---|---|
| route_violations | the detailed router's count after its last iteration (detailedroute__route__drc_errors in logs/.../5_2_route.json) |
| setup_slack_ns | the worse of the two corners' worst setup slack in the final report (logs/.../6_report.json) |
| hold_slack_ns | the same for hold |

The per-corner slacks come from flow/corner_slack.tcl, which ORFS sources after the final report (POST_FINAL_REPORT_TCL), on the routed design with its extracted parasitics. The script fails unless both corners are there, unless their worst agrees with the flow's own worst over all corners (finish__timing__setup__ws and __hold__ws), and unless the final SDC derates by 0.95 and 1.05. A missing or garbled file and an infinite slack (nothing timed) fail too. Hold slack includes removal checks on the asynchronous resets, and setup slack includes recovery checks.

## Results

These figures come from the flow bench of the CI check run of commit 0ea283b (`signoff run -j 2 signoff/kasor.toml`, one thread, with one other sign-off run sharing the machine), read from the flow's final report (6_report.json).

| Result | Value |
|---|---|
| Die, core | 100 x 100 um, 7,969 um2 |
| Cells (without fill), of which registers | 622, 65 |
| Taps, clock buffers and inverters, repair buffers | 105, 16, 39 |
| Cell area | 5,039 um2 (63% of the core) |
| Worst setup slack, slow / fast | 0.918 / 2.430 ns |
| Worst hold slack, slow / fast | 0.769 / 0.102 ns |
| Routing violations | 0 |
| Wall time, CPU time | 266 s, 267 s (one thread) |

The tracking mode (the `track` input, its synchroniser, the null and its moved copy, the step's rank and the vote's classes) roughly doubled the block; the die grew from 70 x 70 um to 100 x 100 um for it (doc/notes, the tracking logic on the search's die). The worst setup path of the slow corner now ends at the register of the moved null, which keeps the tracking step out of the path into the code (doc/notes, the tracking step in the path into the code).

The search now samples `sign` on both clock edges. The worst setup path of the slow corner is a recovery check of the falling-edge sample's flop (fall_sample) against the reset synchroniser, which has half a cycle; the logic that sampled on the rising edge only had 5.356 ns of slack there.

## Not checked here

The flow's own `make lvs` fails on sky130hd as installed, because its deck can't read a resistor of the cells' CDL, so it is not run. Neither is the flow's KLayout DRC. The layout is judged only by the detailed router's violation count.
