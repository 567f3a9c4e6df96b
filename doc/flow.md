# Logic flow

The successive-approximation register (rtl/sar.sv, 16 flip-flops and 67 cells after synthesis) is taken from RTL to a routed GDS by the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform. The script flow/run.py runs the flow, counts what the router left behind, times the routed block at the slow and the fast corner of the kit's sg13g2_stdcell Liberty, and prints the figures that the rows logic_route, logic_setup and logic_hold judge.

## Running it

You run the whole flow with

    make logic-flow

which writes into build/logic_flow/. The target lives in mk/flow.mk, which the main Makefile includes with `include mk/flow.mk`. By hand you can give any run folder:

    python3 flow/run.py --out build/NAME

signoff runs the same script as the command bench logic_flow, in its own run folder ($SIGNOFF_DIR). FLOW_HOME and PDK_ROOT must be set, and make, yosys, openroad and klayout must be on PATH. The script stops with a message when one of them is missing.

The flow runs in the folder orfs/ under the run folder, which the script empties first, so every run starts from the RTL. Its logs and reports stay there, with make.log, unrouted.log and one timing log for each corner.

## What the script does

1. Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` to the final GDS.
2. Counts the detailed router's violations in reports/.../5_route_drc.rpt and checks the count against the router's own metric (detailedroute__route__drc_errors in 5_2_route.json).
3. Counts unrouted signal nets in 6_final.odb with flow/unrouted.tcl and checks the count against OpenROAD's `design_is_routed`.
4. Runs flow/timing.tcl in a fresh openroad session for each corner, with that corner's Liberty loaded alone.
5. Prints the figures.

The script fails (non-zero exit) when make or openroad stops, when a report or a result is missing, when a report has a line that it can't read, when two counts that should agree do not, and when check_setup finds an unconstrained endpoint or a port without a delay. An empty DRC report counts as zero because the router writes an empty file when it is clean, and the metric must then say zero too.

| Figure | Meaning |
|---|---|
| violations | drc_violations plus unrouted_nets |
| drc_violations | violations in the detailed router's last report |
| unrouted_nets | signal nets with two or more pins and no wire |
| setup_slack_ns | worst setup, recovery and max-delay slack over both corners |
| hold_slack_ns | worst hold and removal slack over both corners |
| setup_slack_slow_ns and the like | the same for one corner |

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs setup and hold at both corners together |
| SLOW_LIB_FILES, FAST_LIB_FILES | the kit's sg13g2_stdcell_slow_1p08V_125C and fast_1p32V_m40C | the logic runs from vdd_lv, 1.08 to 1.32 V |
| LIB_FILES | the slow Liberty | synthesis maps against the corner where setup is tightest |
| SYNTH_HDL_FRONTEND | slang | rtl/sar.sv is SystemVerilog |
| DIE_AREA, CORE_AREA | 141.12 × 144.90 µm die, 100.8 × 102.06 µm core | the platform's power ring needs a core of 100 µm or more, 20 µm inside the die, and the core's corners lie on the site and row grid |
| PLACE_DENSITY | 0.5 | the core is nearly empty (13 % used) |
| MAKE_TRACKS | flow/tracks.tcl | tracks on the cells' 0.48 by 0.42 µm grid, because the platform's tracks miss it and slow pin access (global and detailed routing took 69 CPU seconds with them, on a die 1 µm smaller, and 21 with these) |
| FASTROUTE_TCL | flow/fastroute.tcl | 30 % of each layer's tracks held back from the global router for the denser track grid |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty's fanout limit of 8 holds for the clock tree too |
| HOLD_SLACK_MARGIN | 0.1 ns | covers the 5 % derate that the flow itself does not apply |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | decap cells break the kit's Metal1 spacing rule beside some cells |
| OR_SEED | 42 | the detailed router's seed, the flow's only one |
| NUM_CORES | 2 | the runners have few cores |

## Constraints

flow/constraint.sdc holds a 10 ns clock on clk with 0.2 ns of setup and 0.05 ns of hold uncertainty. Port timing follows the logic's neighbours in the macro.

| Port | Delay | Reason |
|---|---|---|
| comp | input, 2.5 ns max, 0 min | the comparator is clocked by clk and decides within 2 ns at its slowest corner, and its sg13g2_buf_1 adds the rest. The minimum takes no credit for its clock-to-output delay. |
| code[4:0], done | output, 2 ns max, 0 min | each drives an sg13g2_buf_2 (10 fF) to the DAC switches. The DAC has five cycles to settle, so one cycle less 2 ns is a safe bound. Nothing captures the outputs, so hold has no margin. |
| rst_n | max delay 5 ns, no hold | the bench reset is released at any time, and only startup[0] moves in the first cycle after release, so a late release costs one cycle. The reset net is held to half a period, counted from clk through an input delay of 0. |

## Timing script

flow/timing.tcl reads the routed 6_final.odb, one corner's Liberty, flow/constraint.sdc and the flow's 6_final.spef, in that order, with the clock propagated. The SPEF is the flow's own OpenRCX extraction with the platform's single set of rules, so both corners use the same nominal parasitics. Cell and net delays are derated by 1.05 on late paths and 0.95 on early paths, and library setup and hold times are not derated (OpenSTA's default without -cell_check). Its inputs come from the environment (TIMING_CORNER, TIMING_LIBERTY, TIMING_ODB, TIMING_SDC, TIMING_SPEF), and it prints `result setup_slack_ns` and `result hold_slack_ns` after check_setup and the two worst paths.

## Results

From the CI run of commit 8cfb7c1 (`signoff run signoff/dowqcal.toml`, bench logic_flow), whose command log prints each corner's slack. Earlier runs of `python3 flow/run.py --out FOLDER` and `make logic-flow` on the same sources gave the same figures.

| Figure | slow | fast | Row |
|---|---|---|---|
| violations | 0 | | logic_route, met |
| setup_slack_ns | 4.2837 | 4.5875 | logic_setup, met at 4.2837 |
| hold_slack_ns | 0.3551 | 0.1177 | logic_hold, met at 0.1177 |

The worst setup path is the reset's 5 ns bound to a flip-flop's RESET_B. The worst register path has 6.9 ns of slack at slow (to done), and comp has 5.8 ns. The worst hold path runs from startup[1] to startup[0]. Detailed routing started with 9 violations and ended with none after its second iteration.

Under /usr/bin/time the signoff run took 77 CPU seconds (60 user, 17 system, 64 s wall on 2 cores) and `make logic-flow` took 80 (63 user, 18 system, 66 s wall). The script prints the CPU time of its tools as it ends.

The bench entry is logic_flow in signoff/dowqcal.toml, a command with no_corners.

## What it leaves out

- KLayout's DRC deck and LVS are not run on the GDS. The violations are the detailed router's own, and the router reported no antenna violation.
- Parasitics are nominal at both corners. No minimum or maximum RC extraction is made, and the typical Liberty is not timed.
- The outputs are timed as single-cycle paths, although the DAC has several cycles to settle.
- IR drop, power and the flow's other metrics are not judged, and no equivalence check of the netlist against the RTL is run.
- The GDS and every other flow result stay in the run folder and are never committed.
