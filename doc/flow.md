# Logic flow

The control logic (rtl/vieko_ctrl.sv) is placed and routed by the stock OpenROAD flow (ORFS, platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc. flow/run.sh runs the flow into build/flow/ (or a folder given as its first argument), times the routed database once at each Liberty corner and prints the figures that signoff judges. Nothing of the flow or the kit is copied into the repository.

## Synthesis and floorplan

We read the SystemVerilog directly through the flow's slang front end (SYNTH_HDL_FRONTEND = slang), so no Verilog copy is written. ABC maps for area (ABC_AREA = 1). Only the two 4-bit ring counters run fast, and timing repair sizes them later. The speed script gave 2,616 cells (31,500 um²), 80 % of a 200 um core, and a detailed route of over six minutes.

| Item | Value |
|---|---|
| die | 260 um × 260 um |
| core | 220 um × 220 um, 20 um inside the die |
| power ring | TopMetal1 and TopMetal2, from the platform's grid |
| placement density | 0.60 |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_CLUSTER_DIAMETER 50 um, CTS_BUF_DISTANCE 100 um |
| fill | sg13g2_fill_1 and sg13g2_fill_2 only |
| detailed router seed | OR_SEED 42 |

## Clocks and constraints

| Clock | Port | Period | Edges used |
|---|---|---|---|
| clk | clk | 20 ns (50 MHz) | rising |
| ring | ring | 1.65 ns (606 MHz) | rising and falling |

The ring period is the fastest case of the plant's ring (606 MHz), above the 589 MHz that the sensor bench gives at VRING 1.5 V, fast. Each ring edge clocks its own 4-bit Gray counter, and no path runs from one edge to the other, so the duty cycle only enters the pulse-width check. Both clocks have 50 ps of uncertainty.

The two domains meet only where the Gray counts are sampled on CLK. A count moves once per ring period, so all its bits must reach the sample registers within one ring period of each other. We bound every path from a ring register to a CLK register by set_max_delay 1.65 -ignore_clock_latency and drop its hold check. The maximum delay bounds the skew between bits from above, because the shortest path cannot be negative. The exceptions name the registers (all_registers -clock) rather than the ring clock, because OpenSTA drops the pulse-width checks of a clock that an exception starts from.

EN is an asynchronous reset. It is released into CLK through the two-stage synchroniser, and the ring counters may leave reset on any ring edge, which costs at most one count in one cycle. Paths from EN are bounded by set_max_delay 1.65 and have no removal check. check_setup therefore warns that EN has no input delay, which is intended.

Every port meets a kit buffer in the analog top. Inputs are driven by sg13g2_buf_4, and outputs see 10 fF with an output delay of 4 ns (maximum) and 0 ns (minimum) against CLK.

## Corners and derate

- CORNERS = slow fast, with the kit's own sg13g2_stdcell Liberty: slow 1.08 V 125 C and fast 1.32 V −40 C. The platform ships older copies (revision 0.1.3 against the kit's 0.1.4, with other cell footprints), so config.mk names the kit's files. Synthesis maps to the typical Liberty.
- set_timing_derate -early 0.95 -late 1.05 is in the SDC, so both the flow's repair and the figures use it.
- HOLD_SLACK_MARGIN is 0.10 ns and SETUP_SLACK_MARGIN 0.05 ns.
- The figures come from one openroad session per corner that loads only that corner's Liberty, the committed SDC and the flow's own extraction (6_final.spef, OpenRCX with the platform's rules), with clocks propagated. Each session reports the worst setup (with recovery and the maximum delays) and hold (with removal) slack, and the slack of each clock. check_setup must print nothing for unconstrained endpoints, missing clocks, loops or multiple clocks.
- drc_errors is the detailed router's last violation count, which must agree with its DRC report, plus the net violations of check_antennas.

## Results

The figures below come from `flow/run.sh build/flow --vcd regulation.vcd --window 6.06e-6 7.6e-6` at commit 6953ada, on 2 cores of a shared machine, with the logic bench's regulation run at tt (VIN 2.4 V, 3 mA) as the VCD.

| Corner | Clock | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow | clk | 1.071 | 0.302 |
| slow | ring | 0.581 | 0.381 |
| fast | clk | 1.416 | 0.095 |
| fast | ring | 1.184 | 0.130 |

| Figure | Value |
|---|---|
| flow.setup_slack_ns | 0.5805 |
| flow.hold_slack_ns | 0.0945 |
| flow.drc_errors | 0 (router 0, antenna 0) |
| cells | 2,111, of which 148 flip-flops |
| cell area | 26,487 um², 56 % of the core |
| worst pulse-width slack | 0.581 ns (ring, low pulse, slow) |
| wall time | 166 s |
| flow.cpu_s | 259 |

The worst setup path is the falling-edge Gray counter's next-state path at slow, with 0.58 ns to spare in 1.65 ns after routing. The 5-bit counter of the earlier review missed this path by about 0.12 ns before wires, so the 4-bit counters need no further change. The worst setup slack on CLK is the bound on the Gray samples. The worst hold slack is on CLK at fast, where the flow's hold repair stops near its 0.10 ns margin.

## Power

With a VCD, flow/run.sh also prints the routed netlist's power (routed_logic_mw) beside the synthesised estimate of the benches (synth_logic_mw). Both annotate the ports from the same window of the VCD and use the typical Liberty and one 20 ns clock. The routed figure adds the clock trees, the repair and hold buffers and the extracted wire load. The window is the second half of the VCD unless --window gives one in seconds.

| Figure | Value (mW) |
|---|---|
| flow.routed_logic_mw | 0.800 |
| flow.synth_logic_mw | 0.462 |

In the same run the routed logic takes 0.80 mW against 0.46 mW for the synthesised netlist. Of the 0.80 mW, the clock trees take 0.28 mW and the flip-flops 0.45 mW. The synthesised estimate has no clock tree, so the benches' logic_mw reads low by about 0.34 mW at tt. The clock-tree builder also added 21 dummy loads to balance the trees, and these are part of the clock figure.

## Traps met on this kit

- The platform's track pitches miss the cells' grid. We make tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl).
- The detailed router's first pass left about 450 violations, almost all Metal2 shorts and spacing, and needed four passes. A global-routing adjustment of 0.3 on every layer, raised to 0.6 on Metal2 and 0.45 on Metal3 (flow/fastroute.tcl), moves wires to Metal4 and Metal5 and cut the router's CPU time by about half.
- The Liberty fanout limit of 8 binds the clock trees, hence the cluster size of 8 and a buffer distance for the root.
- Decap cells were left out of FILL_CELLS.
- The power ring needs the core at least 100 um wide and 20 um inside the die.
- signoff reads a command bench's figures without the bench's name, so the script prints setup_slack_ns and signoff files it as flow.setup_slack_ns.
