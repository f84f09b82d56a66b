# Sensor core

The sensor core turns a voltage into a frequency that the logic can count. A three-stage inverter ring is powered from VRING, and the sense mux connects VRING to either VREF or VOUT. A level shifter brings the ring's output up to VDD as RING, which the logic counts on both edges over a window of eight clock cycles (160 ns). At start-up the ring runs from VREF and its count becomes the threshold. From then on the ring runs from VOUT, so a count equal to the threshold means VOUT equals VREF whatever the process or mismatch of the ring, at the temperature of the calibration. The ring slows as it warms, so a threshold taken at one temperature holds VOUT away from VREF at another. The converter therefore has two identical cores that take turns, and the idle one is calibrated again every 1.31 ms (Control logic, "Background slots").

| Port | Block | Domain | Function |
|---|---|---|---|
| VRING | ring, sense_mux | 0.45 to 1.5 V | ring supply, driven by the mux |
| EN | ring | VDD | high runs the ring, low stops it with RING low |
| RING | ring | VDD | ring output, rail to rail, loaded by one sg13g2_inv_1 |
| SEL | sense_mux | VDD | high selects VREF, low selects VOUT |
| VREF, VOUT | sense_mux | analog | the two voltages to compare |

## Ring

The ring has three stages of 1/0.68 um pmos and 0.15/0.68 um nmos. The stage length was set on the extracted cell, whose wiring is about three times the estimate that the schematic carried before the cell was drawn (34.9 fF in all, 3.7 fF on N3, 6.3 fF on VRING). With the first 0.3/0.85 um stages the drawn ring ran 25 % slower than the schematic. Shortening the stages alone restored the tt count but took the fast ring to 690 MHz at VRING 1.5 V, beyond what the mirror shifter follows at VDD 1.08 V. The wide pmos flattens f(VRING) above 1 V, so the ring stays under 600 MHz at 1.5 V, fast, where the logic's 4-bit Gray counter runs out.

The first stage has a head switch in its pull-up and a hold nmos on N1. When EN is low the head switch opens and N1 is held low, so N3 and TAP rest low. The ring then draws no current from VRING or VDD other than leakage, and RING is low, as the counter expects.

Every device in the VRING domain that must switch at 0.45 V is 0.5 um long or longer. The kit's short devices have a markedly higher threshold than long ones. At ss, -40 C and 0.45 V of gate drive, a 0.3 um wide nmos conducts 11 nA at 0.13 um length and 650 nA at 0.5 um, and a pmos 8 nA and 46 nA. The tap's pmos are the weak side at ss and cold, so XMtap1p is 0.45 um and XMtap2p 1 um wide. With the drawn wiring and 0.3 and 0.6 um, TAPB rose too slowly within N3's low phase at VRING 0.45 V, slow_cold, and RING stopped.

## Level shifter

The shifter is a current mirror rather than a cross-coupled latch. At VRING 0.45 V and ss, TAP is below threshold, and no pull-down of that strength can flip a latch against its VDD pmos. In the mirror, TAP only steers a small current.

- XMlsa (0.15/0.5 um) sinks current from the mirror diode while TAP is high, and XMlsm copies it one to one into LS.
- XMlsb, twice as wide and driven by TAPB, pulls LS low while the mirror turns off.
- XMlsoff, driven from EN in the VDD domain, holds LS low when the ring is disabled. This keeps RING low even when VRING is at 0 V.
- A two-stage buffer drives RING.

The mirror draws VDD current while TAP is high. Its input pair was halved to 0.15 um from the first cut, which cut the VDD power at fast and VRING 0.80 V from 22 uW to 16 uW. A 1 um length cut it further but left a RING high time of only 20% of the period at VRING 1.5 V, fast, so it was not used.

## Sense mux

The mux is two transmission gates with break-before-make control and 10 um by 10 um of MOS decoupling on VRING. Both paths have the same series gates, so their drop cancels in calibration. Near VOUT 0.45 V at ss and cold the gates barely conduct. The sensor bench prints the time VRING takes to come within 10 mV of VOUT 0.45 V after SEL leaves VREF (mux_settle_ns). On the extracted core it is 198 ns at slow_cold and 35 ns at tt (`signoff sim signoff/vieko.toml sensor --corner slow_cold,tt --samples 0`, commit 1e4b7a6), inside the ten cycles that the logic waits on VOUT before PWR_EN. The schematic took about 300 ns before the core was drawn. At 0.78 V a 20 mV step settles to 1 mV in 2 ns at the same corner.

## Results

The figures below are from the sensor testbench on the extracted sense_mux and ring, one run per corner without mismatch (`signoff sim signoff/vieko.toml sensor --corner tt,slow,slow_cold,fast,fast_hot --samples 0`, on the circuits of commit 2d1593a before the fixed code was retyped, so fixed_code_error_mv is left out here).

| Figure | tt | slow | slow_cold | fast | fast_hot | Limit |
|---|---|---|---|---|---|---|
| ring at VRING 0.45 V (MHz) | 34.1 | 28.8 | 6.43 | 53.5 | 82.4 | |
| ring at VRING 0.80 V (MHz) | 175.5 | 125.3 | 140.1 | 249.3 | 198.1 | |
| ring at VRING 0.84 V, ring_mhz (MHz) | 193.9 | 137.8 | 161.5 | 273.4 | 211.2 | 400 at fast |
| ring at VRING 1.5 V (MHz) | 446.9 | 318.9 | 464.8 | 588.5 | 393.8 | |
| frequency monotonic from 0.45 to 1.5 V | yes | yes | yes | yes | yes | |
| count from VREF per window | 56.1 | 39.9 | 44.4 | 79.9 | 63.5 | |
| one count, lsb_mv (mV) | 6.78 | 10.06 | 5.86 | 5.16 | 9.52 | 15 at slow and slow_cold |
| calibrated error, cal_error_mv (mV) | -0.77 | -0.54 | -0.57 | -1.13 | -1.00 | |
| ring current from VREF (uA) | 7.75 | 5.46 | 5.82 | 11.4 | 10.0 | 30 |
| ring power from VDD and VREF (uW) | 15.7 | 9.34 | 10.6 | 27.1 | 24.9 | |
| ring VDD current, disabled (nA) | 0.17 | 1.05 | 0.004 | 0.21 | 59.1 | |

The calibrated error is about -0.8 mV at tt, and it is systematic. The ring draws about 8 uA from VREF through the 100 ohm source, so VRING sits that much below the VREF that the bench sets. The fixed typical code is the tt count from VREF on the extracted core without mismatch (56.05), typed into the testbench. At the other corners it gives errors of tens of millivolts to nearly 200 mV, which is what calibration removes.

### Mismatch

`make mc` runs the sensor core's fixed-seed mismatch, 30 samples at each of tt, slow and fast, on the extracted cells, and writes the table below. The specification's row holds the calibrated error within -5 to 5 mV.

<!-- generated by python3 -m vieko.records mc: begin -->
Generated by `python3 -m vieko.records mc` from the runs of `make mc` at commit f69191c (folders build/mc).

| corner | samples | cal_error_mv mean | sigma | min | max | fixed_code_error_mv min | max |
|---|---|---|---|---|---|---|---|
| tt | 30 | -0.6624 | 0.6375 | -1.821 | 0.5571 | -13.13 | 9.172 |
| slow | 30 | -0.4551 | 0.4775 | -1.273 | 0.4786 | 147.4 | 174.7 |
| fast | 30 | -1.067 | 0.8182 | -2.678 | 0.4817 | -135.7 | -116.5 |
<!-- generated by python3 -m vieko.records mc: end -->

## Temperature

One calibration holds VOUT at VREF only at the temperature where it was made. The ring at 0.8 V slows as it warms, so a threshold taken cold reads high when the die is hot.

| Process | Count from VREF, -40 / 125 C | Error of one calibration | Drift | Run |
|---|---|---|---|---|
| tt | 60.8 / 51.1 | -26.3 mV at -40 C and +46.7 mV at 125 C for the code taken at 27 C | 0.44 mV per degree | sensor bench at tt_cold and tt_hot, `make crossings` at commit 62895d5 |
| ss (VDD 1.08 V) | 44.4 / 39.9 | +44.8 mV at 125 C for the code taken at -40 C | 0.27 mV per degree | drift bench at slow, `signoff sim` at commit 68d946a |
| ff (VDD 1.32 V) | 79.9 / 63.5 | +163.7 mV at 125 C for the code taken at -40 C | 0.99 mV per degree | drift bench at fast, `signoff sim` at commit 68d946a |

The error at tt is the sensor bench's fixed_code_error_mv, since the fixed code is the tt count at 27 C. At ss and ff the drift bench finds the VOUT at which the hot ring gives the cold code, from the core alone at three VOUT points. The fast process drifts most, because its ring's speed at 0.8 V falls fastest with temperature. With the background slots every 1.31 ms the die would have to move by tens of degrees within one period to matter, and the drift bench shows the first handover bringing the mean back to 0.796 V (slow) and 0.799 V (fast) at 125 C.

## Layout

Both cells are drawn by short klayout.db scripts (layout/sense_mux.py and layout/ring.py) that place the kit's PCells and draw the wires, vias, wells, guard rings and labels by coordinates. `make layout` writes build/gds, runs Magic's full DRC on a flattened copy of each cell and our own check of the latch-up tie distance and the wide-line spacing, and draws the pictures below.

| Cell | Size | Wiring (extracted) | Devices matched by LVS |
|---|---|---|---|
| sense_mux | 24.4 um x 34.6 um | 56.1 fF | 29, 6 ports |
| ring | 39.7 um x 9.4 um | 34.9 fF | 27, 5 ports |

- The mux's transmission-gate pmos share the VDD well in the order dummy, ref, out, out, ref, dummy, centred under the VRING wire, and the substrate nmos are interleaved the same way. Every finger has its source on the same side, and the VREF and VOUT paths and their pin wires are mirror images about the VRING axis.
- The mux has three wells (VDD, VREF and VOUT) and the ring two (VRING and VDD), each with its own ntap. Each pmos bulk is tied as in the schematic.
- The VRING decap is drawn in sense_mux at its VRING edge.
- The three ring stages sit in one row between shorted dummies, which LVS drops. The N3 feedback runs on a channel track beside the row.
- A ptap guard ring on VSS surrounds each cell. Every N+ area lies within 11 um of a substrate tie in sense_mux and within 1.75 um in ring (layout/kit_rules.py), against the kit's 20 um.

![sense_mux](sense_mux_layout.png)

![ring](ring_layout.png)
