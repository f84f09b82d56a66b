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
 CLK, EN ───────────────────►┌─────────┴────────┐  SEL  ┌───────▼─────────┐
                             │ vieko_ctrl (RTL) ├──────►│ sense_mux       │◄── VREF
                             │ window, counter, │       └───────┬─────────┘
 READY ◄─────────────────────┤ calibration, PI  │ RING_EN  VRING│
                             └─────────▲────────┘──────►┌───────▼─────────┐
                                       │ RING (1.2 V)   │ ring and level  │
                                       └────────────────┤ shifter to VDD  │
                                                        └─────────────────┘
```

The sensor core is the sense mux, the ring and its level shifter.

## Results at typical

Each figure comes from one run of `signoff run signoff/vieko.toml` at commit 595d51e, made by
`.ci/run` on a clean clone; its circuits, logic and benches are those of this README, at tt (27
C, VDD 1.20 V); the Run column names the bench and its point. A figure at the other corners is
in the same run's report, `build/signoff/vieko/report.json`.

| Figure | Value at tt | Limit | Run |
|---|---|---|---|
| Mean VOUT, VIN 2.0 V, 0.5 mA | 0.797 V | 0.76 to 0.84 V | regulation, vin 2.0, iload 0.5 mA |
| Mean VOUT, VIN 2.0 V, 4 mA | 0.802 V | 0.76 to 0.84 V | regulation, vin 2.0, iload 4 mA |
| Mean VOUT, VIN 3.0 V, 0.5 mA | 0.798 V | 0.76 to 0.84 V | regulation, vin 3.0, iload 0.5 mA |
| Mean VOUT, VIN 3.0 V, 4 mA | 0.798 V | 0.76 to 0.84 V | regulation, vin 3.0, iload 4 mA |
| Ripple at 4 mA, VIN 2.0 / 3.0 V | 24.8 / 63.0 mV | at most 80 mV | regulation, iload 4 mA |
| Efficiency, VIN 2.0 V, 4 mA, logic estimate included | 59.5 % | at least 55 % (stretch 65 %, not met) | regulation, vin 2.0, iload 4 mA |
| Enable to VOUT in band, latest of VIN 2.0 and 3.0 V, 0.5 and 4 mA | 3.73 us | at most 8 us | startup, vin 2.0, iload 4 mA |
| Enable to READY, latest of the same points | 5.89 us | at most 8 us (own row) | startup, vin 2.0, iload 4 mA |
| Enable to READY, VIN 3.0 V, 1 mA | 3.81 us | at most 8 us (own row) | startup, vin 3.0, iload 1 mA |
| Lowest CN in start-up | -0.196 V | at least -0.3 V (own row) | startup, vin 3.0, iload 4 mA |
| Droop, 0.5 to 4 mA step, VIN 2.0 / 3.0 V | 82.1 / 88.1 mV | at most 150 mV (stretch 100 mV, met) | loadstep |
| Settling after the steps | 0 us (the moving mean never left the band) | at most 2 us | loadstep |
| Light-load power, VIN 2.4 V, 0.1 mA, logic estimate included | 0.708 mW | at most 1.0 mW | lightload |
| VOUT with EN low, supplies in either order | 54.5 mV | at most 100 mV | powerup, vin 3.0 |
| Worst mean error of the typical run (VIN 2.4 V, 3 mA, 0.5 mA, 4 mA, 3 mA) | 7.2 mV (-7.2 mV) | at most 40 mV | typ, vin 2.4, iload 3 mA |
| Ring at VRING 0.84 V (sample 1) | 201 MHz | at most 400 MHz at fast (283 MHz there) | sensor, tt sample 1 |
| One count at VREF (sample 1) | 6.74 mV | at most 15 mV at slow (9.85 mV there) | sensor, tt sample 1 |
| Counts per window at VREF (sample 1) | 58.4 | none | sensor, tt sample 1 |
| Calibration error, ten mismatch samples | -0.74 to 0.25 mV | -5 to 5 mV | sensor, tt samples 1 to 10 |
| Error without calibration, ten mismatch samples | -6.0 to 6.2 mV | none (stretch row, printed) | sensor, tt samples 1 to 10 |
| Logic power (OpenSTA estimate), regulation runs | 0.50 to 0.51 mW | plan's budget 0.2 mW, not met | regulation |

The verdict of that run is SIGNOFF OPEN: every transistor row is met at every corner, and the
rows of parts not built yet (the fitted model, the logic bench and reset test, the logic's
flow) stand in `signoff/pending`. The run took 3888 s of wall time for its rows on 8 cores
(3976 s for the whole of `.ci/run`), and its longest single run 1013 CPU s (typ at tt, VIN
2.4 V, 3 mA).

![VOUT, PHASE, VRING and READY of the typical run](doc/typ_tt.png)

The plot is the typical run at tt, VIN 2.4 V and 3 mA, from the signoff run above (commit
595d51e), drawn by `python3 -m vieko.plot` as `make typ` draws its own. Calibration counts the
ring from VREF until about 1.13 us; VRING then follows VOUT. Start-up reaches the band at 2.78
us and READY rises at 4.33 us. At 0.5 mA (4.5 to 9.5 us) the toggles are sparse and the
sawtooth larger; at 4 mA (9.5 to 12.5 us) and 3 mA the toggles are dense.

Every figure above comes from the schematic (transistors with estimated wire loads), with the
logic co-simulated in Icarus through d_cosim. The logic's power is an OpenSTA estimate from the
synthesised netlist and the run's own switching activity, added to the 1.2 V rail. What is not
met or not built yet is listed in `signoff/pending`, with the best figure and the reason.

## Set-up

A fresh clone needs nothing typed beyond the two commands below. make creates its own Python
environment in `build/venv` (numpy, pytest, matplotlib and klayout from PyPI), compiles the logic
for co-simulation, synthesises it for the power estimate, and draws the sensor core, as each
target needs them.

```
make test
make typ VIN=2.4 LOAD=3m
```

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang,
OpenSTA (`sta`), Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off tool.

## Use

| Command | What it does |
|---|---|
| `make test` | the measurement package's tests (the test command of this project) |
| `make typ VIN=2.4 LOAD=3m` | the whole converter at typical, with the extracted sensor core: enable, calibration, start-up at LOAD, then 0.5 mA, 4 mA and LOAD; prints its figures and writes `build/typ/typ.png` |
| `make layout` | draws sense_mux and ring into `build/gds`, runs Magic's DRC and the own check of LU.b and the wide-line spacing on each, and writes `doc/*_layout.png` |
| `make pex` | extracts both cells (capacitance only) and runs the typical run on them |
| `make corners` | the transistor benches at the five corners at VIN 2.0 and 3.0 V; writes `doc/corners.md` |
| `make mc` | the sensor core's fixed-seed mismatch, 30 samples at tt, slow and fast; writes its table into `doc/sensor.md` |
| `make crossings` | passives of the other side at slow and fast, and slow at VIN 3.0 V; writes `doc/crossings.md` |
| `make losses` | where the power goes, block by block, at tt and fast_hot |
| `make plant` | the logic with the real-number plant at slow, tt and fast, VIN 2.0 to 3.0 V |
| `make signoff` | `signoff run` on `signoff/vieko.toml` and `signoff/sensor_core.toml` |

`signoff run signoff/vieko.toml` runs every bench at the corners of the specification and holds
each figure to its limit. Its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and what covers them
- `doc/control.md`: the control law, its gains and the plant results
- `doc/sensor.md`: the sensor core
- `doc/failures.md`: design failures met, with cause and fix
