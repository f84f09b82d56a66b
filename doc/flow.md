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
| clock tree | sg13g2_buf_1 only, no dummy loads, at most 8 sinks a buffer, buffer distance 90 um (CTS_ARGS) |
| fill | sg13g2_fill_1 and sg13g2_fill_2 only |
| detailed router seed | OR_SEED 42 |

## Clocks and constraints

| Clock | Port | Period | Edges used |
|---|---|---|---|
| clk | clk | 20 ns (50 MHz) | rising |
| ring | ring | 1.65 ns (606 MHz) | rising and falling |

The ring's 606 MHz lies above the 589 MHz that the sensor bench gives at VRING 1.5 V, fast, and the logic bench counts a 606 MHz ring without a lost edge. Each ring edge clocks its own 4-bit Gray counter, and no path runs from one edge to the other, so the duty cycle only enters the pulse-width check. Both clocks have 50 ps of uncertainty.

The two domains meet only where the Gray counts are sampled on CLK. A count moves once per ring period, so all its bits must reach the sample registers within one ring period of each other. We bound every path from a ring register to a CLK register by set_max_delay 1.65 -ignore_clock_latency and drop its hold check. The maximum delay bounds the skew between bits from above, because the shortest path cannot be negative. The exceptions name the registers (all_registers -clock) rather than the ring clock, because OpenSTA drops the pulse-width checks of a clock that an exception starts from.

EN is an asynchronous reset. It is released into CLK through the two-stage synchroniser, and the ring counters may leave reset on any ring edge, which costs at most one count in one cycle. Paths from EN are bounded by set_max_delay 1.65 and have no removal check. check_setup therefore warns that EN has no input delay, which is intended.

Every port meets a kit buffer in the analog top. Inputs are driven by sg13g2_buf_4, and outputs see 10 fF with an output delay of 4 ns (maximum) and 0 ns (minimum) against CLK.

With the second sensor core, its ring is a third clock (ring_b, 1.65 ns, both edges) with the same crossing exceptions as ring. The logic's clock gates are the kit's sg13g2_lgcp_1, instantiated in the RTL and kept through synthesis and clock-tree synthesis. With both cores and every gate, the routed logic has 2,853 cells, 0.431 ns of setup slack and 0.084 ns of hold slack, and no violation (`signoff sim signoff/vieko.toml flow` at commit e5ee525; the tables below are the single core's).

## Corners and derate

- CORNERS = slow fast, with the kit's own sg13g2_stdcell Liberty: slow 1.08 V 125 C and fast 1.32 V −40 C. The platform ships older copies (revision 0.1.3 against the kit's 0.1.4, with other cell footprints), so config.mk names the kit's files. Synthesis maps to the typical Liberty.
- set_timing_derate -early 0.95 -late 1.05 is in the SDC, so both the flow's repair and the figures use it.
- HOLD_SLACK_MARGIN is 0.10 ns and SETUP_SLACK_MARGIN 0.05 ns.
- The figures come from one openroad session per corner that loads only that corner's Liberty, the committed SDC and the flow's own extraction (6_final.spef, OpenRCX with the platform's rules), with clocks propagated. Each session reports the worst setup (with recovery and the maximum delays) and hold (with removal) slack, and the slack of each clock. check_setup must print nothing for unconstrained endpoints, missing clocks, loops or multiple clocks.
- drc_errors is the detailed router's last violation count, which must agree with its DRC report, plus the net violations of check_antennas.

## Results

The figures below come from `flow/run.sh build/flow_power --vcd regulation.vcd --window 6.06e-6 7.6e-6` at commit a768723, on 2 cores of a shared machine, with the logic bench's regulation run at tt (VIN 2.4 V, 3 mA) as the VCD.

| Corner | Clock | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow | clk | 1.054 | 0.297 |
| slow | ring | 0.571 | 0.377 |
| fast | clk | 1.408 | 0.093 |
| fast | ring | 1.181 | 0.129 |

| Figure | Value |
|---|---|
| flow.setup_slack_ns | 0.5710 |
| flow.hold_slack_ns | 0.0925 |
| flow.drc_errors | 0 (router 0, antenna 0) |
| cells | 2,082, of which 148 flip-flops |
| cell area | 25,384 um², 52 % of the core |
| worst pulse-width slack | 0.507 ns (ring, low pulse, slow) |
| wall time | 158 s |
| flow.cpu_s | 246 |

The worst setup path is the falling-edge Gray counter's next-state path at slow, with 0.57 ns to spare in 1.65 ns after routing. The 5-bit counter of the earlier review missed this path by about 0.12 ns before wires, so the 4-bit counters need no further change. The worst setup slack on CLK is the bound on the Gray samples. The worst hold slack is on CLK at fast, where the flow's hold repair stops near its 0.10 ns margin.

## Power

With a VCD, flow/run.sh also prints the routed netlist's power (routed_logic_mw) beside the synthesised estimate of the benches (synth_logic_mw). Both annotate the ports from the same window of the VCD and use the typical Liberty and one 20 ns clock. The routed figure adds the clock trees, the repair and hold buffers and the extracted wire load. The window is the second half of the VCD unless --window gives one in seconds.

| Figure | Value (mW) |
|---|---|
| flow.routed_logic_mw | 0.570 |
| flow.synth_logic_mw | 0.462 |

In the run of the results above the routed logic takes 0.57 mW against 0.46 mW for the synthesised netlist. The flip-flops take 0.45 mW in both. The clock trees take 0.09 mW, most of it to switch 0.46 pF of clock wire and 0.46 pF of pins, of which 0.41 pF are flip-flop clock pins. The synthesised estimate drives every clock pin from the port and has no clock tree, so it counts neither the buffers nor that switching. The benches' logic_mw therefore reads low by about 0.11 mW at tt.

### Clock-tree power

With the flow's default clock buffers the trees took 0.28 mW of 0.80 mW. The tree builder chose sg13g2_buf_8 and sg13g2_buf_16 and added 21 dummy loads. We tried one change at a time, each a full run of the flow with the same VCD and window, and kept a change only if the slack stayed positive at both corners, the router finished clean and no net exceeded the Liberty fanout of 8. The baseline is the run at commit 6953ada. In the trials the settings were given on make's command line over config.mk, and every row includes the changes kept above it. A buffer list replaces the one above it.

| Change | Routed (mW) | Synthesised (mW) | Slow setup / hold (ns) | Fast setup / hold (ns) | DRC | Cells | Wall (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| baseline | 0.800 | 0.462 | 0.581 / 0.302 | 1.184 / 0.095 | 0 | 2,111 | 166 | 259 |
| no dummy loads (kept) | 0.789 | 0.462 | 0.581 / 0.300 | 1.184 / 0.094 | 0 | 2,090 | 197 | 310 |
| sg13g2_buf_2 and sg13g2_buf_4 | 0.642 | 0.462 | 0.580 / 0.328 | 1.184 / 0.107 | 0 | 2,091 | 172 | 272 |
| sg13g2_buf_1 and sg13g2_buf_2 | 0.596 | 0.462 | 0.577 / 0.293 | 1.183 / 0.089 | 0 | 2,087 | 166 | 264 |
| sg13g2_buf_1 only (kept) | 0.573 | 0.462 | 0.571 / 0.297 | 1.181 / 0.091 | 0 | 2,086 | 185 | 287 |
| core 200 um, density 0.70 | 0.574 | 0.462 | 0.543 / 0.316 | 1.171 / 0.101 | 0 | 2,091 | 188 | 301 |
| buffer distance 200 um | 0.564 | 0.462 | 0.571 / 0.298 | 1.181 / 0.095 | 0 | 2,080 | 166 | 270 |
| buffer distance 90 um (kept) | 0.570 | 0.462 | 0.571 / 0.296 | 1.181 / 0.092 | 0 | 2,082 | 152 | 235 |

- Leaving out the dummy loads saved only 0.011 mW, because they were small cells (20 sg13g2_inv_1 and one sg13g2_buf_1).
- The buffer size is what counts. With sg13g2_buf_1 on every level the CLK latency at slow is 0.76 ns to 1.01 ns, which the 20 ns CLK period absorbs, and the ring's pulse-width slack falls from 0.58 ns to 0.51 ns.
- The smaller core (240 um die) changed nothing measurable. The flip-flops are spread over the whole core in either case, and the setup slack fell by 0.03 ns, so we kept the 220 um core.
- A buffer distance of 200 um saved another 0.005 mW but left the root driving all 32 leaf buffers, against the fanout limit of 8. At 90 um the root drives four buffers of eight leaves each (37 buffers on CLK against 41 at 100 um). Distances of 130 um and 160 um, tried with clock_tree_synthesis alone on the placed design, left the root with 16 and 32 leaves.
- The cluster size and diameter do not change this tree. The builder splits the 140 CLK sinks into an H-tree down to branches of at most 8 sinks, which gives 32 leaves of 4 or 5 sinks. A leaf of 9 sinks would break the fanout limit. Cluster diameters of 100 um (a full run, stopped after its tree was logged) and 200 um (clock_tree_synthesis alone on the placed design) built the same tree as 50 um.
- This clock_tree_synthesis has no skew target. The H-tree is balanced by construction, and the CLK skew is 0.24 ns at slow.
- Mapping cannot remove clock pins. Both netlists hold the same 148 flip-flops, and the combinational logic takes 0.03 mW in the routed netlist and less in the synthesised one.

## Traps met on this kit

- The platform's track pitches miss the cells' grid. We make tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl).
- The detailed router's first pass left about 450 violations, almost all Metal2 shorts and spacing, and needed four passes. A global-routing adjustment of 0.3 on every layer, raised to 0.6 on Metal2 and 0.45 on Metal3 (flow/fastroute.tcl), moves wires to Metal4 and Metal5 and cut the router's CPU time by about half.
- The Liberty fanout limit of 8 (default_max_fanout) binds the clock trees, hence the cluster size of 8 and a buffer distance for the root. From 130 um on, the root of the CLK tree drives 16 or 32 leaf buffers.
- Decap cells were left out of FILL_CELLS.
- The power ring needs the core at least 100 um wide and 20 um inside the die.
- signoff reads a command bench's figures without the bench's name, so the script prints setup_slack_ns and signoff files it as flow.setup_slack_ns.
