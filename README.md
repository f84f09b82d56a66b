# Vieko

Vieko is a self-calibrating 2:1 switched-capacitor step-down converter in IHP SG13G2. It holds
a processor's 0.80 V always-on retention rail within 40 mV at loads up to 4 mA, from an input of
2.0 to 3.0 V, over -40 to 125 C. It runs from a 1.20 V logic rail, a 0.80 V reference and a
50 MHz clock.

The output is sensed in the time domain. An inverter ring powered from VOUT is counted over a
sliding window of eight clock cycles, and the count is compared with the count that the same ring
gave from VREF at start-up. The calibration therefore removes the ring's process spread, its
mismatch and the start-up temperature. Regulation is pulse-density control of single phase
toggles of a series-parallel stage with a 0.4 nF MIM flying capacitor.

## Block diagram

```
 VIN ───────────────┬──────────────────────────────┐
                    │                              │
          ┌─────────┴─────────┐ G1..G4   ┌─────────┴─────────┐
          │ level_shifter x3  ├─────────►│ power_stage       ├──┬──► VOUT
          │ tapered drivers   │          │ S1..S4 sg13_hv    │  │
          └─────────▲─────────┘          │ C_fly 0.4 nF MIM  │  vout_decap 10 nF
                    │ P1 P2              └───────────────────┘  │
          ┌─────────┴─────────┐                                 │
          │ nonoverlap        │◄── PHASE, PWR_EN                │
          └───────────────────┘        ▲                        │
                                       │                        │
 CLK, EN ───────────────────►┌─────────┴────────┐ SEL   ┌───────▼─────────┐
                             │ vieko_ctrl (RTL) ├──────►│ sense_mux A     │◄── VREF
                             │ two windows,     │       └───────┬─────────┘
 READY ◄─────────────────────┤ slots, handover, │ RING_EN VRING │
                             │ calibration, PI  ├──────►┌───────▼─────────┐
                             └──┬──────▲──▲─────┘       │ ring A, shifter │
                                │      │  └─────────────┤ to VDD          │
                                │      │ RING (1.2 V)   └─────────────────┘
                                │      │        SEL_B   ┌─────────────────┐
                                ├──────┼───────────────►│ sense_mux B     │◄── VREF, VOUT
                                │      │                └───────┬─────────┘
                                │      │      RING_EN_B VRING_B │
                                └──────┼───────────────►┌───────▼─────────┐
                                       │ RING_B         │ ring B, shifter │
                                       └────────────────┤ to VDD          │
                                                        └─────────────────┘
```

A sensor core is the sense mux, the ring and its level shifter. The two cores are the same drawn cells and take turns: one senses VOUT for the loop while the other is calibrated on VREF in a background slot every 65,536 cycles, so the regulation point follows the die's temperature after start-up.

## Results

Every converter figure below comes from the converter's schematic with both sensor cores'
extracted netlists (sense_mux and ring, drawn and extracted by Magic, capacitance only), with the
logic co-simulated in Icarus through d_cosim. The regulation, start-up and power-up figures are
from the runs of `signoff run signoff/vieko.toml` made by `.ci/run` on a clean clone of commit
150c7a6, and so are the handover and drift figures. The tt column is at 27 C and VDD 1.20 V; the
worst column is the worst over the corners that the row names, with its corner.
`doc/datasheet.md` has every row of that run with its margin.

| Figure | tt | Worst over corners | Limit | Run |
|---|---|---|---|---|
| Mean VOUT, VIN 2.0 and 3.0 V, 0.5 and 4 mA | 0.794 to 0.800 V | 0.792 V (slow, VIN 2.0 V, 0.5 mA) | 0.76 to 0.84 V | regulation |
| Ripple at 4 mA | 50.8 / 64.6 mV (VIN 2.0 / 3.0 V) | 70.4 mV (fast, VIN 3.0 V) | at most 80 mV | regulation |
| Efficiency, VIN 2.0 V, 4 mA, logic estimate with its clock trees included | 60.0 % | 55.7 % (fast_hot) | at least 55 % (stretch 65 % at tt, not met) | regulation |
| Logic estimate with its clock trees, VIN 2.0 V, 4 mA | 0.521 mW | 0.681 mW (fast) | plan's budget 0.5 mW at tt | regulation |
| Enable to VOUT in band | 3.88 us (VIN 2.0 V, 4 mA) | 4.18 us (fast, VIN 2.0 V, 4 mA) | at most 8 us | startup |
| Enable to READY, 0.5 to 4 mA | 5.93 us (VIN 2.0 V, 4 mA) | 7.27 us (fast, VIN 3.0 V, 0.5 mA) | at most 8 us (own row) | startup |
| Lowest CN in start-up | -0.181 V (VIN 3.0 V, 4 mA) | -0.204 V (slow, VIN 3.0 V, 4 mA) | at least -0.3 V (own row) | startup |
| Highest start-up peak | 0.865 V (VIN 3.0 V, 4 mA) | 0.872 V (slow, VIN 3.0 V, 1 mA) | none (aim: no overshoot) | startup |
| VOUT with EN low, VIN and VDD in either order, VREF not leading VDD | 40.4 mV | 42.4 mV (fast) | at most 100 mV | powerup, VIN 3.0 V |
| Step of the 1.5 us mean at the handover, VIN 2.4 V, 3 mA | 0.99 mV | | -5 to 5 mV (own row) | handover |
| Mean after the first handover, code stored at -40 C, run at 125 C, 4 mA | | 0.796 V (slow), 0.799 V (fast) | 0.79 to 0.81 V (own row) | drift |

The efficiency and light-load figures add the logic's OpenSTA estimate with its clock trees to the
1.2 V rail. The drift rows hold a code stored at -40 C on the whole converter at 125 C through
the first background slot, and the handover row is the step of the 1.5 us mean when the loop moves
to the freshly calibrated core. Every other bench keeps core B's first slot a whole
recalibration period after PWR_EN, past the end of its run, and the regulation window spans at
least 3 us of whole toggle periods. Both configurations ended SIGNOFF PASS, with every binding row
met, the three planted faults and the layout fault caught; the stretch rows read 60.0 %
(efficiency) and 100.3 mV (droop at tt, VIN 3.0 V).

CI took 4854 s of wall time on 8 cores and 34,792 CPU s, over the plan's 60 minutes, and its
longest run took 1208 CPU s (typ); `doc/cpu.md` lists every run by bench. Every converter deck
keeps the XSPICE default of trtol 1 but the light-load one, which runs at trtol 7, because on the
open-loop pieces of `doc/tolerance.md` the ring's count moves by more than a tenth of the mean
row's margin at trtol 3. What is still open, budgets and aims included, stands in
`signoff/pending`.

`make model` (`doc/model.md`, run on a fresh clone of commit 62895d5) records the model's
agreement at the five corners (-2.4 to 5.1 mV) and runs what is too long for transistors: the
load step at each of the eight clock cycles of the window and at each phase of a slot, the second
handover, a temperature ramp from -40 to 125 C with and without recalibration (with it the
interval means stay within 0.797 to 0.810 V; without it VOUT reaches 0.971 V at fast), the
light-load start-up, the line steps and the efficiency against load. Its load-step droop reads
lower than the transistors', so those margins are optimistic.

Records of the sweeps are in `doc/corners.md` (every transistor bench at the five corners and
both VIN ends, and the line steps at every corner and both loads, on the single-core converter of
commit 449351e, not run again), `doc/sensor.md` (the mismatch of `make mc`, and the drift of one
calibration per process), `doc/crossings.md` (passives of the other side at slow and fast, slow
at VIN 3.0 V and tt at both temperature ends; one case is on the pending list), `doc/starts.md`
(the operating point at every process, VDD end and temperature), `doc/losses.md` (where the power goes), `doc/model.md` and
`doc/flow.md`.

![VOUT, PHASE, VRING and READY of the typical run](doc/typ_tt.png)

The plot is the typical run at tt, VIN 2.4 V and 3 mA on the extracted sensor core, made by
`make pex` at commit bb75850 and drawn by `python3 -m vieko.plot`. Calibration counts the ring
from VREF until about 1.2 us, when VRING follows VOUT. Start-up reaches the band near 3 us and
READY rises at 4.6 us. At 0.5 mA (4.5 to 9.5 us) the toggles are sparse and the sawtooth larger;
at 4 mA (9.5 to 12.5 us) VOUT dips to about 0.75 V and the toggles are dense.

## Set-up

A fresh clone needs nothing typed beyond the two commands below. make creates its own Python
environment in `build/venv` (numpy, pytest, matplotlib, klayout and cocotb from PyPI), compiles the logic
for co-simulation, synthesises it for the power estimate, and draws the sensor core, as each
target needs them.

```
make test
make typ VIN=2.4 LOAD=3m
```

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang,
OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout
with its Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3, and
`signoff`, the project's sign-off tool.

## Use

| Command | What it does |
|---|---|
| `make test` | the measurement package's tests (the test command of this project) |
| `make typ VIN=2.4 LOAD=3m` | the whole converter at typical, with the extracted sensor core: enable, calibration, start-up at LOAD, then 0.5 mA, 4 mA and LOAD; prints its figures and writes `build/typ/typ.png` |
| `make layout` | draws sense_mux and ring into `build/gds`, runs Magic's DRC and the own check of LU.b and the wide-line spacing on each, and writes `doc/*_layout.png` |
| `make pex` | extracts both cells (capacitance only) and runs the typical run on them |
| `make corners` | completes the points of the last `make signoff` run with fast_hot, the power-up at VIN 2.0 V and the line steps at every corner and both loads, so every transistor bench is recorded at the five corners and both VIN ends; writes `doc/corners.md` |
| `make mc` | the sensor core's fixed-seed mismatch, 30 samples at tt, slow and fast; writes its table into `doc/sensor.md` |
| `make crossings` | passives of the other side at slow and fast, slow at VIN 3.0 V, and tt at -40 and 125 C; writes `doc/crossings.md` |
| `make starts` | the operating point and the first 0.4 us after EN at every process, both VDD ends and -40, 27 and 125 C, from VOUT 0 and 0.8 V at both VIN ends; writes `doc/starts.md` |
| `make losses` | where the power goes, block by block, at tt and fast_hot |
| `make tolerance` | the open-loop pieces (the power path toggled by a fixed PHASE pattern, the sensor core counted through its bridge) at trtol 1, 3 and 7 against trtol 1 with a 0.1 ns step, at tt and fast; writes `doc/tolerance.md`, with the closed-loop spread of `make tolerance_spread` where it has run |
| `make tolerance_spread` | the regulation deck at tt, VIN 2.0 V, 4 mA three times at each of trtol 1, 3 and 7 with EN 3 ns apart |
| `make cpu` | every run's CPU in the last sign-off of both configurations, by bench; writes `doc/cpu.md` |
| `make model` | fits the real-number model from block simulations at the five corners (the ring also at -40 and 125 C), compares it with the transistors, and runs its long records (load steps at eight phases and in each phase of a background slot, the second handover, a temperature ramp from -40 to 125 C with and without recalibration, light-load start-up, line steps, efficiency and VOUT against load); writes `doc/model.md` |
| `make logic` | the cocotb bench and the Icarus reset test of the logic around the model fitted at tt, then the OpenROAD flow with that bench's activity (`make flow` alone for the flow) |
| `make datasheet` | writes `doc/datasheet.md` from the last sign-off run and the records |
| `make signoff` | `signoff run` on `signoff/vieko.toml` and `signoff/sensor_core.toml` |

`signoff run signoff/vieko.toml` runs every bench at the corners of the specification and holds
each figure to its limit. Its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Documents

- `doc/datasheet.md`: pins, operating conditions, every row's worst figure with its run and margin, and the main curves
- `doc/design_review.rst`: the faults found in the plan, their fixes and what covers them
- `doc/control.md`: the control law, its gains and the hand-valued plant they were set on
- `doc/model.md`: the fitted model's agreement with the transistors and its long records (`make model`)
- `doc/flow.md`: the logic's OpenROAD flow, its constraints, timing and routed power
- `doc/sensor.md`: the sensor core, its layout and its mismatch
- `doc/corners.md`, `doc/crossings.md`, `doc/losses.md`: generated records of `make corners`, `make crossings` and `make losses`
- `doc/tolerance.md`: the integration tolerance each bench may use, from the open-loop pieces and the closed-loop spread
- `doc/cpu.md`: the CPU of every run of the last sign-off, by bench
- `doc/failures.md`: design failures met, with cause and fix
