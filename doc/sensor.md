# Sensor core

The sensor core turns a voltage into a frequency that the logic can count. A three-stage inverter ring is powered from VRING, and the sense mux connects VRING to either VREF or VOUT. A level shifter brings the ring's output up to VDD as RING, which the logic counts on both edges over a window of eight clock cycles (160 ns). At start-up the ring runs from VREF and its count becomes the threshold. From then on the ring runs from VOUT, so a count equal to the threshold means VOUT equals VREF whatever the process, temperature or mismatch of the ring.

| Port | Block | Domain | Function |
|---|---|---|---|
| VRING | ring, sense_mux | 0.45 to 1.5 V | ring supply, driven by the mux |
| EN | ring | VDD | high runs the ring, low stops it with RING low |
| RING | ring | VDD | ring output, rail to rail, loaded by one sg13g2_inv_1 |
| SEL | sense_mux | VDD | high selects VREF, low selects VOUT |
| VREF, VOUT | sense_mux | analog | the two voltages to compare |

## Ring

The ring has three stages of 0.3/0.85 um pmos and 0.15/0.85 um nmos. The long devices keep the ring slow, so the simulator's time step stays large and the count stays below 40 edges per clock cycle at VRING 1.5 V. The length of 0.85 um sets the ring to 184 MHz at tt and VRING 0.80 V, close to the 183 MHz of the latch-shifter ring it replaces, so the logic's thresholds still hold.

The first stage has a head switch in its pull-up and a hold nmos on N1. When EN is low the head switch opens and N1 is held low, so N3 and TAP rest low. The ring then draws no current from VRING or VDD other than leakage, and RING is low, as the counter expects.

Every device in the VRING domain that must switch at 0.45 V is 0.5 um long or longer. The kit's short devices have a markedly higher threshold than long ones. At ss, -40 C and 0.45 V of gate drive, a 0.3 um wide nmos conducts 11 nA at 0.13 um length and 650 nA at 0.5 um, and a pmos 8 nA and 46 nA. With 0.13 um tap inverters the tap stopped at about 0.25 V at VRING 0.45 V, even at tt, and RING did not toggle.

## Level shifter

The shifter is a current mirror rather than a cross-coupled latch. At VRING 0.45 V and ss, TAP is below threshold, and no pull-down of that strength can flip a latch against its VDD pmos. In the mirror, TAP only steers a small current.

- XMlsa (0.15/0.5 um) sinks current from the mirror diode while TAP is high, and XMlsm copies it one to one into LS.
- XMlsb, twice as wide and driven by TAPB, pulls LS low while the mirror turns off.
- XMlsoff, driven from EN in the VDD domain, holds LS low when the ring is disabled. This keeps RING low even when VRING is at 0 V.
- A two-stage buffer drives RING.

The mirror draws VDD current while TAP is high. Its input pair was halved to 0.15 um from the first cut, which cut the VDD power at fast and VRING 0.80 V from 22 uW to 16 uW. A 1 um length cut it further but left a RING high time of only 20% of the period at VRING 1.5 V, fast, so it was not used.

## Sense mux

The mux is two transmission gates with break-before-make control and 10 um by 10 um of MOS decoupling on VRING. Both paths have the same series gates, so their drop cancels in calibration. Near VOUT 0.45 V at ss and cold the gates barely conduct, and VRING takes about 300 ns to fall from 0.8 V to 0.45 V. At 0.78 V a 20 mV step settles to 1 mV in 2 ns at the same corner.

## Results

The figures below are from the sensor testbench on the schematic with estimated wire loads, one run per corner (`signoff sim signoff/vieko.toml sensor --corner CORNER -j 1 --samples 0`). The mismatch figures are from the same bench at tt with the 10 fixed-seed samples of the locked rows.

| Figure | tt | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| ring at VRING 0.45 V (MHz) | 35.8 | 31.4 | 7.03 | 58.3 | |
| ring at VRING 0.80 V (MHz) | 184.1 | 133.1 | 159.4 | 259.4 | |
| ring at VRING 0.84 V, ring_mhz (MHz) | 202.6 | 145.8 | 182.0 | 283.3 | 400 at fast |
| ring at VRING 1.5 V (MHz) | 465.0 | 333.8 | 513.8 | 605.4 | |
| frequency monotonic from 0.45 to 1.5 V | yes | yes | yes | yes | |
| count from VREF per window | 58.9 | 42.4 | 50.6 | 83.3 | |
| one count, lsb_mv (mV) | 6.74 | 9.85 | 5.54 | 5.20 | 15 at slow and slow_cold |
| calibrated error, cal_error_mv (mV) | -0.40 | -0.28 | -0.31 | -0.61 | |
| ring current from VREF (uA) | 4.07 | 2.82 | 3.11 | 6.21 | 30 |
| ring power from VDD and VREF (uW) | 11.9 | 6.68 | 7.86 | 20.7 | |
| ring VDD current, disabled (nA) | 0.18 | 1.05 | 0.004 | 0.22 | |

| Mismatch at tt, 10 samples | Range | Limit |
|---|---|---|
| calibrated error, cal_error_mv | -0.74 to 0.25 mV | -5 to 5 mV |
| error with the fixed typical code, fixed_code_error_mv | -6.0 to 6.2 mV | reported only |
| ring at VRING 0.84 V | 199.4 to 205.3 MHz | |

The calibrated error is about -0.4 mV at tt, and it is systematic. The ring draws about 4 uA from VREF through the 100 ohm source, so VRING sits 0.4 mV below the VREF that the bench sets. The fixed typical code is the tt count from VREF without mismatch (58.85), typed into the testbench. It gives errors of tens of millivolts to over 100 mV at the other corners, which is what calibration removes.

The ring power stays within the 30 uW budget at every corner. Fast is the closest, with 20.7 uW, of which about 16 uW is drawn from VDD by the shifter and the buffer.

## Runs outside signoff

The fast process at 125 C and 1.08 V was run once with a small deck of our own around the same two blocks. The ring ran at 83 MHz at VRING 0.45 V, 198 MHz at 0.80 V and 386 MHz at 1.5 V, and drew 54 nA from VDD while disabled.

The whole-converter benches were not rerun with this ring. Its ports and its disabled state (RING low) are unchanged, and its frequency at tt and VRING 0.80 V moved from 183.2 MHz to 184.1 MHz (58.6 to 58.9 counts per window) with the present sense mux.
