# Design failures

Each entry is a failure met while building Vieko, with its cause and the fix that was made.

## Typical-run error read as met when VOUT was low

- Cause: the typical bench printed the worst mean error with its sign, and the locked row bounds it only from above, so a VOUT 60 mV low would have read as met.
- Fix: the bench prints the size of the worst error as `vout_error_mv` and the signed value beside it as `vout_error_signed_mv`.

## Light-load power test lost a quarter of its pulse

- Cause: the known-answer signal for the light-load power was sampled on a coarse time grid, and its narrow current pulse fell between samples.
- Fix: the test signal adds samples at the pulse's corners, so the integral of the record equals the packet energy.

## Droop test step had no repeated time point

- Cause: the first droop test built its step without a repeated time point, so the step became a ramp across one sample and moved the pre-step mean.
- Fix: the test step carries a repeated time point, as ngspice writes one at a breakpoint.

## CPU seconds missing from whole-converter runs

- Cause: ngspice prints its analysis time only when asked after a `tran` in a control block, so the measurement had no `cpu_s` and failed.
- Fix: every whole-converter deck runs `rusage time` after its transient.

## Ring shifter failed at ss and cold

- Cause: at ss and -40 C the ring's tap swings to about 0.45 V, which is below threshold for the shifter's input pair. A cross-coupled latch then cannot flip against its VDD pmos loads.
- Fix: the shifter to VDD is a current mirror, whose input only has to steer a small current. The ring's first stage holds its tap low when disabled, so the mirror draws no current then.

## Ring counted twice and clock ticked twice in co-simulation

- Cause: the analog-to-digital bridge had separate low and high thresholds, and it sends x while an input lies between them. Icarus takes 0 to x and x to 1 as two edges, so a ring edge was sometimes counted twice and CLK sometimes ticked twice. The window sum then jumped by 20 counts from one cycle to the next, and at VIN 3.0 V the loop fired four packets in a row (230 mV of ripple at tt, 4 mA).
- Fix: the bridge has one threshold at half of VDD, so no input is ever x.

## Power stage could not carry 4 mA at ss and 125 C

- Cause: with the first sizes (S2 500 um, S3 400 um) and a three-stage dead-time chain, the stage delivered 2.1 mA at VIN 2.0 V with a toggle every cycle, less than with a toggle every other cycle. The dead time took 6 ns of each 20 ns phase, and S2 and S3 have only VIN - VOUT of gate drive. The regulation run at slow, VIN 2.0 V and 4 mA settled at 0.655 V.
- Fix: one dead-time stage, S2 and S3 at 1500 um, S4 at 2000 um, and final drivers scaled with the gates. A stand-alone stage run with VOUT held at 0.8 V then gave 5.5 mA at ss and 125 C with a toggle every cycle.

## CP above VIN + 0.6 V at the first toggle

- Cause: with every switch open before PWR_EN, the flying capacitor leaked up to about VIN. The first state was series, which lifted CN to VOUT and CP to VIN + VOUT, clamped at 3.68 V by the S1 junction, above the 3.3 V rating.
- Fix: the PHASE buffer is an inverter, so the first state after PWR_EN is parallel, and a charged flying capacitor discharges into VOUT.

## VOUT charged from VREF while VDD was absent

- Cause: without VDD every gate of the sense mux sits at 0 V, so both pmos pass gates conduct and VREF charged VOUT through VRING. The power-up bench read 141 mV at tt and 180 mV at fast, against 100 mV.
- Fix: an inverter powered from VREF turns VDD into NOVDD, which opens a series pass gate in each mux path until VDD is up. Both paths carry one, so the calibration still cancels the drop. The power-up bench then read 54 mV at tt and 59 mV at fast.

## VIN above 3.3 V with the shifter latches forced on

- Cause: with all four switches forced on at the start of the power-up bench, about 176 mA flowed through the 1 nH package, and the VDD-absent clamp cut it within 2 ns. With 100 pF of VIN decoupling, VIN rang to 3.365 V at fast.
- Fix: 300 pF of VIN decoupling in the power stage, which held the highest thick-oxide voltage to 3.22 V in the same run.

## Start-up overshoot to 0.908 V on the plant

- Cause: the window trails VOUT by several packets, and start-up allowed a toggle every cycle down to 16 counts low (fast, VIN 3.0 V, 4 mA).
- Fix: from 32 counts low a start-up toggle needs one idle cycle before it.

## Phase margin of 43° on the plant

- Cause: one outer integral gain of 32 put the PI zero too close to the crossover at slow VIN 3.0 V and fast VIN 2.5 V.
- Fix: the outer gain is 12 from two to four counts low and above the band, and 48 from four counts low.

## READY never rose at fast, VIN 3.0 V, 0.5 mA on the plant

- Cause: one packet is about 10.7 counts there. Toggles were forced from two counts low, so the sawtooth's mean sat 2 to 3.5 counts above the threshold, outside READY's two counts, and VOUT was about 15 mV high.
- Fix: the logic learns half a packet from the overshoot after an isolated toggle, and at light load it holds a toggle until the count is half a packet low. The mean then sat within 1.65 counts.

## Second packet after a held toggle

- Cause: while a toggle was held, the integral wound up on the held error, and the next overflow sent a second packet (0.88 V, 105 mV of ripple at 1 mA on the plant).
- Fix: during a quiet spell and up to the next toggle the integral works on the error less the half packet.

## Logic power estimate of 9.98 mW

- Cause: RING fed a data input of a flip-flop on CLK, and OpenSTA propagated the ring's activity through the whole window adder.
- Fix: a toggle flip-flop on ring rises stands in for the ring level, and the window keeps a running total.

## Ring tap stalled at VRING 0.45 V

- Cause: the tap inverters were 0.13 um long, and the kit's short devices have the higher threshold. TAP reached only 0.25 V, so RING did not toggle at 0.45 V, even at tt. The first sensor bench swept only from 0.78 V and did not show it.
- Fix: the tap inverters and the head switch are 0.5 um long, the ring stages went from 0.9 to 0.85 um to keep the frequency, and the sensor bench has a 0.45 V point.

## Mirror shifter drew 22 uW at fast

- Cause: the 0.3 um input pair of the ring's shifter set a large static current while TAP is high.
- Fix: the pair is 0.15 um wide (16 uW). A 1 um length was tried, but it left RING high for only 20 % of the period at 1.5 V, fast.

## Start-up stalled near 0.35 V at slow, VIN 2.0 V, 4 mA

- Cause: the ring counter took the edges as twice the falls plus the parity of a toggle on rises, which holds only while the rises never lead the falls by two. In the transistor start-up run at slow, with VRING at 0.3 to 0.47 V and about one ring edge a cycle, the cycle count read 3 and then -1 in turn. The -1 was held at 31, the window read over 100 counts, the high count blocked every toggle, and READY never rose.
- Fix: a Gray counter on rises beside the one on falls, with the cycle count as the sum of both steps. The plant has a case with the ring at 25 MHz and high when EN rises; the old counter read 136 counts there, the new one 8.

## Integral wound up after the load was switched on at PWR_EN

- Cause: at tt, VIN 2.0 V, 4 mA the regulation bench switches the full load on with the integral at zero. KI_FAR carried the integral to about 73 % while the stage toggled on about 50 % of cycles, and the high count then regulated alone: 67 mV of ripple and window halves 6.5 mV apart in the transistor run.
- Fix: every cycle in which an overflow is held by the high count, the integral is lowered by 256. The plant's regulation case copies the bench and fails when the integral commands more than ten points above the toggled share.

## Start-up stalled 40 mV low at slow, VIN 2.0 V, 4 mA on the plant

- Cause: near the band start-up left one idle cycle between toggles, and one toggle every other cycle carries only about 3.9 mA at slow once the plant takes off the charge lost at close toggles.
- Fix: a start-up toggle may follow the last one at once when the two before it were two cycles apart and the window is not rising.

## READY at 8.27 us at fast, VIN 2.0 V, 4 mA

- Cause: the integral was released from zero when the count approached, and wound up against the whole 4 mA load for about a microsecond. The first 1.6 us READY sum read about four counts low, so READY waited for the second (signoff run, startup at fast).
- Fix: where start-up toggled on 40 % of cycles or more, the integral is released at that rate. READY came at 6.67 us at fast, 5.89 us at tt and 6.23 us at slow in the next sign-off run.

## Regulation halves 5.16 mV apart at tt, VIN 3.0 V, 0.5 mA

- Cause: one toggle period there is about 2.2 us, so the window held a single period, and its halves were one series state against one parallel state.
- Fix: the window holds at least two whole periods, one to each half, and runs at 0.5 mA last 10.5 us instead of 7.5 us. The halves then differed by 0.15 mV (signoff sim, regulation at tt).

## Light-load run with too few toggles

- Cause: the flying capacitor started empty, so PWR_EN itself moved a 60 mV packet into VOUT, and the 10 us run held only two toggles after it, where two whole periods need three.
- Fix: the flying capacitor starts at its parallel-state voltage and the run lasts 12 us, which held two whole periods (0.708 mW, signoff run, lightload at tt).

## Typical run without a window at 0.5 mA

- Cause: one toggle comes every 0.65 to 0.8 us at 0.5 mA, and the 3 us segment, less its first microsecond, held only one whole period of 1.34 us.
- Fix: the 0.5 mA segment is 5 us long; with 4 us the last four toggles still held one period only.

## Start-up peak of 0.893 V at slow, VIN 3.0 V, 0.5 mA

- Cause: after the first start-up burst VOUT drifted down to 0.743 V, and the paced start-up made three toggles, about 50 mV each, before the window saw the first of them; VOUT peaked at 0.893 V at 2.03 us (signoff run of `.ci/run` at commit 595d51e, startup at slow). The moving mean stayed in band.
- Fix: not made yet. The plan's aim of no overshoot is open on the pending list as startup_overshoot.

## Efficiency below 55 % at ff, 125 C and 1.32 V

- Cause: the 10 nF decap was sg13_lv nmos in inversion, whose gate tunnelling grows steeply with temperature and the fast process. It drew 263 uA at 0.8 V at fast_hot, which took the efficiency at VIN 2.0 V and 4 mA to 54.7 % in a regulation run at that corner.
- Fix: the decap is sg13_lv pmos in inversion, gate on VSS, 84 copies of 1000 um x 10 um for 10.1 nF at 0.8 V. It leaks 12.7 uA at tt and 56 uA at fast_hot (losses bench), and the efficiency at fast_hot went to 56.8 % with the fast Liberty's logic estimate (`signoff sim signoff/vieko.toml regulation --corner fast_hot`, VIN 2.0 V, 4 mA, schematic).

## Ring 25 % slower once drawn

- Cause: the estimated wire loads of the ring (1 fF on each stage node, 3 fF on VRING) were about a third of the drawn wiring (1.9 to 3.5 fF on the stage nodes, 6.3 fF on VRING, 34.9 fF in all). The extracted ring ran at 151.5 MHz at tt and VRING 0.84 V against 202.6 MHz on the schematic, and one count grew from 6.74 to 8.46 mV.
- Fix: see the entry on the ring's stage length below.

## Drawn cells failed the kit's DRC deck

- Cause: coordinates computed in floating point fell off the 5 nm grid; two vias of one net 0.06 um apart merged into one oversized via (V1.a); an n-well over 3 um tall grew a buried n-layer that met the ntap's own with a notch under 1 um (NBL.a); the ntap stood closer than 0.5 um of its buried layer to P+ diffusion (NBL.f, Magic only); the Metal1 tie of each dummy was drawn to the wrong side and left slivers (M1.b, M1.d).
- Fix: every box, device and label snaps to the grid; the second via became a Metal1 bridge; each well stays under 3 um tall with its ntaps at the row ends; the ntap keeps 0.8 um to the pmos; the dummy ties were turned round.

## Own wide-line check found no spacing at all

- Cause: the first version of layout/kit_rules.py took the separation between a metal layer and its own wide part. KLayout reports nothing where the two inputs overlap, so every wide line read as clear. Its known-answer test (two Metal1 lines, 0.5 um wide, 0.2 um apart over 2 um) failed.
- Fix: the script takes every space of the layer over the rule's run and keeps those with an edge on a wide part.

## Line step lifted the mean to 0.842 V at slow

- Cause: VIN rising from 2.0 to 3.0 V in 1 us at 4 mA grows the packet about 3.5 times while the integral still commands the old toggle rate. The overflows were held by the high count, and an unwind of 256 per held cycle took about two microseconds to bring the integral down, so the high count regulated alone (line step at slow, schematic).
- Fix: from four counts high the unwind is 1024 per cycle, which gave a mean of 0.831 V at slow, 0.820 V at tt and 0.816 V at fast.

## Phase margin of 43 degrees with the far unwind from two counts high

- Cause: in the plant's 2 mA margin case the injected sine reaches two counts high, so a faster unwind from there acted in normal regulation (slow, VIN 2.5 V).
- Fix: the far unwind starts at four counts high.

## Integral wound up with a deeper gain for the falling line step

- Cause: an integral gain of 192 from five counts low lifted the falling line step at slow from 0.752 to 0.768 V on the plant, but it also acted when the whole 4 mA is switched on at PWR_EN. The integral then commanded 71 % of cycles against 51 % toggled at tt, VIN 2.0 V, with 62 mV of ripple.
- Fix: the gain was not used. The falling step keeps its 0.765 V on transistors at slow, and its plant case (0.753 V) is open on the pending list.

## Plant line case never ended

- Cause: a delay to 0.75 us after the step, written after the 1 us ramp, was negative, and Icarus waited indefinitely.
- Fix: one loop of 1 ns steps drives the ramp and tracks the mean from 0.75 us.

## Ring output lost at VRING 0.45 V, slow_cold, once drawn

- Cause: the extracted wiring (3.7 fF on N3, 4.2 fF on TAP, 4.5 fF on TAPB) slowed the tap's pmos pull-ups, the weak devices at ss and -40 C. TAPB peaked near 0.35 V through the 0.3 um XMtap1p, TAP swung only 0.17 to 0.53 V, and the mirror shifter kept LS high, so the sensor bench found no period at 0.45 V and the slow_cold run was void. Widening XMtap1n and XMtap2p instead made it worse, because XMtap1n loads TAPB.
- Fix: XMtap1p is 0.45 um and XMtap2p 1 um wide, both 0.5 um long. The extracted ring runs at 6.43 MHz at 0.45 V, slow_cold, and the tt count moved from 56.9 to 56.1.

## Ring's stage length on the extracted cell

- Cause: the drawn ring ran 25 % slower than the schematic (entry "Ring 25 % slower once drawn"). Shortening the stages alone to 0.66 um restored the tt count, but the fast ring reached 690 MHz at VRING 1.5 V, and at slow and slow_cold the mirror shifter could not follow above about 450 MHz at VDD 1.08 V, so no RING edge came at 1.5 V.
- Fix: the stage pmos is 1 um wide and the stages 0.68 um long. A fixed wiring capacitance makes the frequency rise more steeply with VRING, and the wide pmos flattens it again: 588 MHz at 1.5 V, fast, and 56.1 counts from VREF at tt.

## Sense mux pads below the minimum metal area

- Cause: each gate contact pad was a via-sized square (0.061 um2 against 0.09 um2 on Metal1), and a Metal2 pad that only passed a Metal1-to-Metal3 stack was 0.058 um2 against 0.144 um2. Magic reported 36 errors (M1.d, M2.d).
- Fix: gate pads of 0.29 um x 0.34 um, and a 0.4 um x 0.4 um Metal2 patch in each such stack.

## Start-up run stopped on a collapsed time step at fast, VIN 2.0 V, 4 mA

- Cause: the start-up bench stopped the transient when READY crossed 0.6 V, in the middle of the bridge's 50 ps edge, and resumed it to run 2 us more. In the CI run at commit bb75850 the resumed run at fast, VIN 2.0 V, 4 mA failed at 6.91 us ("Timestep too small", node of the PWR_EN buffer), so the row had no value. gear with reltol=1e-4 failed the same way at 6.29 us.
- Fix: the stop condition watches READY through a 3 kohm, 1 pF filter, so the run stops about 2 ns after the clock edge, once every bridge edge of that cycle has settled. The same point then read 4.45 us to the band and READY at 6.73 us, and every other start-up point was run again with all rows met.

## Fit deck singular with one MIM square left open

- Cause: the planted fault leaves one square's bottom plate on a net that nothing else reaches, and the packet fit at fast then stopped on a singular matrix at its operating point instead of reporting a smaller flying capacitance.
- Fix: the fit decks set `rshunt=1e12`, which gives such a net a path to ground. The healthy fit at fast read 0.43835 nF with and without it.

## Routed logic with a dense first routing pass

- Cause: the detailed router's first pass on the logic left about 450 Metal2 shorts and spacing violations, and took 308 CPU s to clear them.
- Fix: the global router keeps 60 % of Metal2 and 45 % of Metal3 free (30 % on the others), and the router now needs 143 CPU s with no violation left.

## Routed logic draws more than the estimate

- Cause: the benches add the logic's power from the synthesised netlist, which has no clock tree. The routed netlist drew 0.80 mW at typical against 0.46 mW from the same activity (the logic bench's regulation run at tt, VIN 2.4 V, 3 mA), because the tree builder made both clock trees of sg13g2_buf_8 and sg13g2_buf_16.
- Fix: the trees are built of sg13g2_buf_1 only, without dummy loads, which brought the routed logic to 0.57 mW with the slack still positive at both corners. The 0.11 mW left is the clock wire and buffers, which the estimate leaves out; it stands on the pending list.

## Sensor figure missing after the first settling run

- Cause: the sensor bench keeps its figures in the constants plot, and the new settling figure was first created in the transient's plot, which the next transient replaced, so the run stopped on a missing vector.
- Fix: the figure is declared in the constants plot with the others before the first transient.

## Operating point failed at tt and -40 C

- Cause: with every switch open the flying capacitor's top plate CP has no DC path but the off switches' leakage. At tt and -40 C that leakage was too small for the solver, and gmin stepping, source stepping and the transient operating point all failed in the regulation run at VIN 2.4 V, 3 mA, while ss and ff at -40 C started. A deck with a 1 Gohm resistor from CP to ground started at the first gmin step, and one from CN did not (ngspice on the single-core converter at commit 449351e).
- Fix: the converter's fixture sets `rshunt=1e12`, 1 Tohm from every node to ground. The silicon needs no path, because the first toggle after PWR_EN is parallel and takes CP to VOUT whatever it holds. `make starts` runs the operating point and the first 0.4 us at every process, both VDD ends and three temperatures, and `make crossings` has tt at -40 C and 125 C.

## Efficiency below 55 % at fast_hot with the second core and the clock trees

- Cause: with the clock trees counted and the second core's registers, the logic's estimate at fast_hot, VIN 2.0 V, 4 mA read 0.778 mW, and the efficiency 52.7 % (regulation, `signoff sim` at commit 1329230). Part of it was the measurement: VOUT ended the window of whole toggle periods 23 mV above where it began, and the 0.12 mW that went into the output capacitance counted as loss.
- Fix: the start-up sequence, its rate and the READY sum are clocked only until READY, and the half packet only on its learning cycle; the clock-tree estimate switches the buffers behind a gate at that gate's enable duty. The logic then reads 0.605 mW there. The regulation measurement counts the energy stored in the 10.4 nF output over the window as output, as the light-load measurement already did. The same run reads 56.4 %.

## Regulation window halves apart at slow_cold, VIN 3.0 V, 0.5 mA

- Cause: with the twin cores every converter run held core B's first slot at READY, so the regulation window of whole toggle periods came after the first handover, and at 0.5 mA and VIN 3.0 V each half held one toggle period. The halves read -5.06 mV apart against the 5 mV limit of the window's own check, and the locked mean row had no value there (sign-off in .ci/run at commit 4af375c, mean 0.7991 V).
- Fix: every bench that does not judge a handover gives the logic the slot timer by plusarg, so core B's first slot comes a whole recalibration period after PWR_EN, past the end of the run. The same point then read halves 0.32 mV apart and a mean of 0.7988 V (`signoff sim ... regulation --corner slow_cold` at commit 701c512). Runs at other points showed that the window of at least 1.5 us was still too short: at tt, VIN 2.0 V, 4 mA three runs with EN 3 ns apart read halves -0.46, -4.46 and +4.11 mV apart (`make tolerance_spread` at commit 701c512), and at slow, VIN 2.0 V, 0.5 mA the light-load loop still crept up at 7.5 us. The window now spans at least 3 us, so each half is a 1.5 us mean, and light-load runs last 10.5 us; the 5 mV check is unchanged. On the same three runs the longer window reads -0.37, +1.60 and +0.69 mV.

## Regulation at trtol 7 stopped on a time step too small

- Cause: the regulation run at fast, VIN 3.0 V, 0.5 mA with `set xtrtol=7` stopped at 6.586 us with "Timestep too small; timestep = 1.25e-21: cause unrecorded" after 238 CPU s (`signoff sim` at commit cef85d8 with the setting added). The same deck stopped at the same time with `itl4=100`, so more Newton iterations do not reach the cause; with EN 3 ns later, or with trtol 6, it ran to the end (404 and 452 CPU s). The cause was not found.
- Fix: none needed, because the open-loop pieces keep the regulation bench at trtol 1 (Integration tolerance). A bench that adopts a looser setting later must be run at every point of its rows first.

## Stored code for the line and load steps saved 3 %

- Cause: the plan expected a stored code to save about an eighth of the line and load steps. The step benches were built once on the code that a calibration run of core A and the logic summed in the same command (every code matched the full run's), but nothing toggles before PWR_EN, so the microsecond they skipped held few time points: four runs took 2144 CPU s against 2218 s, and the calibration deck itself 22 to 44 s (`signoff sim` at tt, VIN 2.0 and 3.0 V, fast, VIN 3.0 V, and the rising line step at slow, commits b3ac38e and cef85d8).
- Fix: the benches keep their full start-up calibration; the step bench was not merged.
