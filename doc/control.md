# Control logic

The logic in rtl/vieko_ctrl.sv calibrates the ring sensor after EN and then regulates VOUT by pulse-density control of single PHASE toggles on the 50 MHz clock. Two identical sensor cores take turns: one senses VOUT for the loop while the other is calibrated on VREF in a background slot, so the regulation point follows the die's temperature after start-up. The logic is one synthesisable module with a sensing submodule per core and a clock-gate wrapper. The co-simulation top wraps it for d_cosim with one input vector (ring_b, ring, en, clk) and one output vector (ready, ring_en_b, sel_b, ring_en, sel, pwr_en, phase), and writes logic.vcd into the run folder for the power estimate.

## Sensing

The ring is counted in its own clock domain by two 4-bit Gray counters, one on falling edges and one on rising edges. Each ring edge therefore moves exactly one of the eight bits that the clock domain samples, and the cycle count is the sum of the two counters' steps. Neither step depends on the ring's level when EN rises, so an edge lost or added by a runt pulse costs one count in one cycle. A first cut used one Gray counter and a toggle on rises, with the edges taken as twice the falls plus a parity, to save four flip-flops on the ring clock. That count relies on the rises never leading the falls by two, and at slow with VRING near 0.4 V in start-up it read 3 and -1 edges in turn (Design failures, "Start-up stalled near 0.35 V at slow, VIN 2.0 V, 4 mA").

The eight bits are sampled once per clock cycle. Each counter's step is the difference from its previous sample, taken modulo 16, and the two steps are added with no hold. A ring faster than 15 edges of either kind per 20 ns cycle (about 750 MHz) therefore wraps and reads low, not high, so the count gives no protection against an overdriven VOUT. Within the operating conditions the ring stays below 600 MHz (Sensor core, "Ring").

The sliding window is the sum of the last eight cycle counts and is refreshed every cycle. Seven past counts are kept in a shift register with a running total of them, and the current cycle's count is added to the total.

Each core has its own Gray counters, samples and sliding window (vieko_sense), on a clock that runs only while its ring runs. The loop reads the active core's window and threshold through one multiplexer on ACTIVE_B.

## Calibration

| Step | Cycles | SEL | PWR_EN |
|---|---|---|---|
| settle on VREF | 18 | 1 | 0 |
| sum four windows into the threshold | 32 | 1 | 0 |
| settle on VOUT | 16 | 0 | 0 |
| regulate | from then on | 0 | 1 |

Start-up calibrates core A alone, so the start-up time and the load on VREF are those of a single core. Core A's ring starts two cycles after EN rises, with the synchronised reset. VRING takes 198 ns to follow VOUT at 0.45 V at slow_cold (sensor bench, mux_settle_ns), so the wait on VOUT is sixteen cycles, in start-up and in every slot. The six cycles more moved the light-load start-up at tt, VIN 3.0 V, 0.1 mA on the fitted model from 2.15 to 4.01 us to the band, with its peak from 0.844 to 0.859 V, because the last start-up packets now land later against a slowly draining output (`make model` at commit 62895d5, against the same case with ten cycles). The threshold is the sum of four windows, so it is held in quarter counts. The states are Gray-ordered, so SEL and PWR_EN are decoded from a single changing state bit and cannot glitch. EN low resets every register at once.

## Background slots

From the cycle READY rises, a slot comes every 2^RECAL_LOG2 cycles (RECAL_LOG2 = 16, 1.31 ms). A slot runs on the idle core while the active core keeps sensing for the loop, so the loop is never blind.

| Slot step | Cycles | Idle core's ring | Idle core's SEL |
|---|---|---|---|
| settle on VREF | 18 | on | 1 |
| sum four windows into its own threshold | 32 | on | 1 |
| settle on VOUT | 16 | on | 0 |
| handover | one edge | stays on | 0 |

At the handover edge ACTIVE_B changes, so the loop's count and threshold both move to the fresh core, and the other core's ring stops. The sliding window never holds one ring's counts against the other ring's threshold, so the error steps only by the difference of the two cores' calibration residuals. The handover bench at tt, VIN 2.4 V, 3 mA reads a step of 0.99 mV between the 1.5 us means on either side (`signoff sim signoff/vieko.toml handover --corner tt` at commit 08c1d64).

A core's counters keep their state while its ring is stopped. The first cycle after its clock returns sees only the edges of the ring's last cycle, and the 18 settling cycles flush them from the window.

Every threshold is held to 30 to 100 counts per window (120 to 400 quarter counts), the range that the corners allow with margin (40 to 80). A slot whose threshold falls outside it at the end of its sum starts again, and the loop keeps its core. An active threshold outside it, checked from the end of the start-up sum on, restarts calibration through the reset synchroniser, so PWR_EN falls and every switch opens.

The slot's registers and the period's upper twelve bits are on clock gates (sg13g2_lgcp_1 in synthesis, a latch and an AND in simulation). The slot's clock runs from the cycle a slot is due to its handover, and the period's upper bits advance when the four low bits wrap. Each threshold is on its own core's clock.

Benches that start mid-life set the stored state in the co-simulation top, never in the logic. Plusargs +threshold_a and +threshold_b (quarter counts) and +slot_in (cycles from PWR_EN to the first slot) are forced into the registers once, when PWR_EN first rises, and released a picosecond later.

## Start-up

Until the count first comes within two counts of the threshold, the toggle rate is limited by the count and not by time. The rise of the window is measured as the window minus its running average over about eight cycles.

- More than 32 counts low, a toggle is allowed every cycle while the window rises by less than four counts per window.
- Between 16 and 32 counts low the same rise limit applies, with one idle cycle between toggles.
- Closer than 16 counts, the rise limit is two counts per window, with one idle cycle between toggles. The idle cycle is skipped when the last two toggles were two cycles apart and the window is not above its running average.
- No toggle is made while the count is more than one count above the threshold.

The idle cycle in the middle range was added because the window trails VOUT by several packets at VIN 3.0 V, fast. With a toggle every cycle there, start-up at 4 mA reached 0.908 V.

The exception near the band is needed at VIN 2.0 V, slow. One toggle every other cycle delivers about 3.9 mA there, so start-up at 4 mA stalled at 0.756 V, 3.7 counts low, and never approached. A stage that toggles at that pace without the window rising is short of charge, so the next toggle can follow at once. At VIN 3.0 V a packet lifts the window within a few cycles. The largest change in a start-up peak was at tt, VIN 3.0 V, 4 mA (0.824 to 0.857 V).

The integral is held at zero until the count first comes within two counts of the threshold. It is then released, and the start-up average register is reused for the READY sum. Where start-up toggled on 40 % of cycles or more, averaged over about sixteen cycles, the integral is released at that rate instead of zero. Released from zero at VIN 2.0 V, 4 mA, it wound up for about a microsecond with the count some four counts low, and the first READY sum failed: READY came at 8.27 us in the transistor start-up run at fast (signoff run, startup at fast). On the plant the seed moved READY at VIN 2.0 V, 4 mA from 7.83 to 6.23 us at slow, 7.87 to 6.27 us at tt and 7.95 to 6.35 us at fast. A seed at every rate, or half the rate, raised the start-up peaks at 0.1 mA, where the start-up rate is mostly the charging of VOUT, and READY at tt, VIN 3.0 V, 0.1 mA came at 11.65 us. No burst measures the counts per toggle. A fixed set of gains is used, chosen for the largest packet.

## Regulation

The error is the threshold minus four times the window, in quarter counts, positive when VOUT is low. Every cycle the PI law computes

rate = KP · error + integral / 64 (in 1/1024 of a toggle per cycle),

clamped to 0 to 1024. A first-order sigma-delta accumulator of 10 bits adds the rate each cycle and toggles PHASE on its overflow, so there is at most one toggle per cycle. An overflow while the count is more than one count high is held until the count drops. Every cycle in which a held overflow is waiting, the integral is lowered by UNWIND, because the rate that it commands is then not being delivered.

The integral is a 16-bit unsigned register. It is frozen while the rate sits at a limit with the error pushing it further, and clamped to its range. Its gain depends on the error:

| Error | Integral gain |
|---|---|
| within two counts low to one count high | KI |
| two to four counts low, or more than one count high | KI_OUT |
| four counts low and more | KI_FAR |

The unwind stops a wind-up after a large load step. In the regulation bench the full load is applied at PWR_EN with the integral at zero. VOUT dips by about 90 mV, and KI_FAR carries the integral past the load's rate. At tt, VIN 2.0 V, 4 mA, the transistor run settled with the integral at about 48000 (a rate of 73 %) while the stage toggled on about 50 % of cycles. The high count then regulated alone in a slow limit cycle, with a ripple of 67 mV and window halves 6.5 mV apart. The integral did not come down, because in that limit cycle its error spent more time four counts low (KI_FAR) than one count high (KI_OUT). With the unwind, the plant gives 21 mV of ripple in the same case, and the integral ends within three points of the toggle rate.

An unwind of 512 per cycle gave 16 mV of ripple, but the phase margin at slow, VIN 2.5 V fell to 42 degrees. Unwinding only from the second held cycle gave 47 to 49 degrees at VIN 2.5 V. An unwind of 256 keeps every margin above 50 degrees.

A change of VIN changes the packet, about C_fly (VIN − 2 VOUT), by up to 3.5 times between 2.0 and 3.0 V, while the integral still holds the toggle rate of the old packet. When VIN rises, the overflows are held by the high count and the integral is unwound. From four counts high the unwind is UNWIND_FAR instead of UNWIND, so the integral reaches the new rate within about half a microsecond. In the transistor line step at 4 mA (2.0 to 3.0 V in 1 us, schematic), the highest 1.5 us mean fell from 0.842 to 0.831 V at slow, from 0.832 to 0.820 V at tt and from 0.831 to 0.816 V at fast. The phase margins on the plant did not change. The same unwind from two counts high left 43 degrees at slow, VIN 2.5 V.

A falling VIN leaves the integral short by the same factor. A higher integral gain from five counts low helped there, but it wound the integral past the load when the load is switched on at PWR_EN, so the falling step relies on the existing gains and forced toggles. Its lowest mean is 0.762 V on transistors at slow (sign-off at commit 449351e), 0.770 V on the fitted model (`make model`) and 0.753 V on the hand-valued plant.

From two counts low a toggle is forced whatever the accumulator holds, after a hold-off that halves as the error doubles: eight cycles from two counts, four from four counts, two from eight counts, and none from 16 counts. Packets that the window has not seen yet then cannot pile up at VIN 3.0 V, where one packet is about ten counts. A forced toggle clears the accumulator.

## Sawtooth centring

At light load each packet shows in the window as a separate step. A toggle made at two counts low then leaves the sawtooth between two counts low and a packet less two counts high. At VIN 3.0 V, fast, one packet is about 10.7 counts, and the mean sat 2 to 3.5 counts (about 20 mV) above the threshold, so READY never rose at 0.5 mA. For the mean to sit on the threshold, the toggle must come half a packet low.

The logic therefore learns the half packet in service:

- A quiet spell is 16 cycles without a toggle. A toggle that ends one is isolated.
- Nine cycles after an isolated toggle the window holds the whole packet. The overshoot (count above the threshold, zero if below) is then averaged with the stored half packet, and the mean becomes the new half packet. If the toggle came at the stored half packet, one update gives half the packet less the load droop over the window.
- While the half packet is two counts or more, a toggle in a quiet spell is held until the error reaches the half packet. Smaller half packets hold nothing, so the law at small packets (VIN 2.0 V, slow, about 1.2 counts) is unchanged and the forced toggle stays at two counts there.
- During a quiet spell, and from the isolated toggle to the next one, the integral takes the error less the half packet. Its gain band and its freeze at the rate limits use the same shifted error. Without the shift the integral wound up on the held error, and the next overflow doubled the packet.

The load droop makes the learned value read low, which is the safe side. Heavy load never has a quiet spell, so the hold and the shifted integral do not act there, and the half packet keeps its last value until the load falls again. The half packet is held in five bits of quarter counts (up to 7.75 counts).

A first version held every toggle after eight quiet cycles. At 2 mA, where a packet comes every 15 cycles at VIN 3.0 V, fast, the plant then gave 32 degrees of phase margin, because the held toggle follows the injected threshold directly. Waiting for 16 quiet cycles restored the margins. It also measured the overshoot eight cycles after the toggle, when the window still missed part of the packet (two cycles of sampling and difference delay), and it learned 3 to 4.25 counts at VIN 3.0 V, fast, 0.5 mA instead of 4.75.

## READY

READY is judged on the cycle counts summed over 80 cycles (1.6 us, ten windows), starting when the count first comes within two counts of the threshold. It is set at the end of a period whose sum lies within two counts per window of the threshold, and it stays set until EN falls.

## Gains

| Parameter | Value | Unit |
|---|---|---|
| KP | 3 | 1/1024 toggle per cycle per quarter count |
| KI | 1 | 1/65536 toggle per cycle, per quarter count and cycle |
| KI_OUT | 12 | as KI |
| KI_FAR | 48 | as KI |
| UNWIND | 256 | integral LSB per cycle with an overflow held high |
| UNWIND_FAR | 1024 | integral LSB per cycle with an overflow held four counts high or more |
| FAR_Q, FULL_Q | 64, 128 | quarter counts |
| RISE_FAR, RISE_NEAR | 4, 2 | counts per window |
| quiet spell | 16 | cycles without a toggle |
| overshoot sample | 9 | cycles after an isolated toggle |
| smallest half packet that holds | 8 | quarter counts |

The first cut used a single outer integral gain of 32. The plant gave 43 degrees of phase margin at slow, VIN 3.0 V and at fast, VIN 2.5 V. A gain of 16 raised every margin above 50 degrees, but the 0.5 to 4 mA step at slow, VIN 2.0 V then took 2.4 us to settle. Splitting the outer gain into 12 and 48 met both. A larger KP moved the crossover into the window delay and lowered the margin.

## Gains on the hand-valued plant

The gains were set on a real-number plant with hand values per corner (slow, tt, fast) for the flying capacitor, packet settling, driver delay, ring count and count step, before any block was fitted. The plant and its target `make plant` have since given way to the model fitted from block simulations (`make model`, records in doc/model.md), and the figures in this section are the plant's last prints. Every start-up case starts from VOUT = 0 at four loads (0.1, 0.5, 1 and 4 mA). The load step goes from 0.5 to 4 mA and back in 10 ns, placed at eight phases of the toggle period, with the worst kept. "In band" means that the 1.5 us moving mean lies within 0.76 to 0.84 V.

A packet that follows the last one closely is smaller than C_fly (VIN − 2 VOUT), because the flying capacitor has not settled. The plant takes off a share that decays exponentially with the toggle spacing. It is fitted to the transistor stage at VIN 2.0 V with VOUT held at 0.8 V:

| Corner | Transistor stage | Share lost at one cycle | Decay (ns) |
|---|---|---|---|
| slow | 5.5 mA at one toggle a cycle | 0.24 | 24 |
| tt | 145 pC at one toggle a cycle, 155 pC at one every other cycle | 0.094 | 18 |
| fast | no figure, scaled from tt by the switch time | 0.06 | 12 |

Without it the plant gave 160 pC at tt and 7.2 mA at slow, which was optimistic. The tt ring was also set to the transistor figures (57.75 counts at VREF, 6.8 mV a count).

The regulation case copies the transistor regulation bench. VOUT starts at 0.8 V, the load is switched on at PWR_EN, and the run ends 7.4 us after EN. The window is the last whole toggle periods of at least 1.5 us that start 2.5 us or more after PWR_EN, and its halves are split at the middle toggle. A case fails if the halves differ by more than 5 mV, the mean lies outside 0.76 to 0.84 V, or the ripple at 4 mA exceeds 80 mV. It runs at every corner at VIN 2.0 and 3.0 V and at 0.5 and 4 mA.

With the controller before the unwind, the plant reproduced the wind-up at tt, VIN 2.0 V, 4 mA (integral at 65 % against 52 % of cycles toggled, ripple 50 mV), but its limit cycle was more regular than the transistors' and its halves differed by only 0.7 mV. The case therefore also fails when the mean rate that the integral commands over the window exceeds the share of cycles toggled by more than 10 points. That check failed at tt and fast, VIN 2.0 V, 4 mA (13 and 15 points) before the unwind.

The phase margin is measured with the RTL in the loop at 2 mA. A sine of two counts is added to the stored threshold at nine frequencies from 0.125 to 2 MHz. At each frequency the loop gain is the ratio of the fed-back window to the error that the PI law sees, both taken at the injected frequency over at least 1200 cycles of whole periods after one period of settling. The crossover and the margin are interpolated between the two frequencies around unit gain. The loop is not linear (forced toggles, error-dependent integral gain, whole toggles), so the figure holds for this amplitude and load. The bench fails below 45 degrees.

The table was printed by `make plant` with the controller of this page (ring counted by two Gray counters, integral seeded from the start-up rate). Start-up and READY are the latest of the four loads, measured from EN. A settling time of 0 means that the moving mean never left the band. The sweep also fails a case at 0.5 mA or more whose READY comes later than 8 us.

| Corner | VIN (V) | Crossover (MHz) | Phase margin (deg) | Droop (mV) | Settle after step up (us) | In band (us) | READY (us) |
|---|---|---|---|---|---|---|---|
| slow | 2.0 | 0.23 | 83 | 123 | 1.80 | 3.45 | 6.23 |
| slow | 2.5 | 0.44 | 52 | 68 | 0 | 2.76 | 4.89 |
| slow | 3.0 | 0.53 | 55 | 74 | 0 | 2.24 | 5.79 |
| tt | 2.0 | 0.52 | 66 | 90 | 0 | 3.43 | 6.29 |
| tt | 2.5 | 0.65 | 52 | 61 | 0 | 2.06 | 7.21 |
| tt | 3.0 | 0.90 | 59 | 77 | 0 | 1.62 | 6.85 |
| fast | 2.0 | 0.50 | 73 | 70 | 0 | 3.27 | 6.35 |
| fast | 2.5 | 0.83 | 51 | 64 | 0 | 2.08 | 6.23 |
| fast | 3.0 | 1.37 | 60 | 78 | 0 | 8.70 | 6.95 |

| Corner | VIN (V) | Load (mA) | Mean (V) | Ripple (mV) | Halves (mV) | Toggled cycles | Integral rate |
|---|---|---|---|---|---|---|---|
| slow | 2.0 | 0.5 | 0.792 | 16 | 1.3 | 7 % | 6 % |
| slow | 2.0 | 4 | 0.805 | 16 | 0.8 | 68 % | 71 % |
| slow | 3.0 | 0.5 | 0.798 | 50 | -1.1 | 2 % | 2 % |
| slow | 3.0 | 4 | 0.797 | 44 | 0.6 | 15 % | 16 % |
| tt | 2.0 | 0.5 | 0.797 | 17 | 1.5 | 6 % | 6 % |
| tt | 2.0 | 4 | 0.802 | 21 | -0.6 | 51 % | 54 % |
| tt | 3.0 | 0.5 | 0.800 | 55 | 1.2 | 2 % | 0 % |
| tt | 3.0 | 4 | 0.798 | 54 | 0.4 | 14 % | 13 % |
| fast | 2.0 | 0.5 | 0.799 | 20 | 0.8 | 6 % | 5 % |
| fast | 2.0 | 4 | 0.804 | 22 | 1.1 | 45 % | 47 % |
| fast | 3.0 | 0.5 | 0.803 | 68 | 2.2 | 2 % | 0 % |
| fast | 3.0 | 4 | 0.800 | 54 | 0.5 | 12 % | 12 % |

`make plant` ends with failures = 1. The failing case is start-up at fast, VIN 3.0 V, 0.1 mA, whose moving mean enters the band at 8.70 us (limit 8 us). It fails in the same way with the controller before the unwind, so it follows from the packet correction and not from the control law. A single packet there is about 60 mV and comes every 6 us, the toggle after start-up came at 0.792 V, and the peak of 0.852 V keeps the 1.5 us mean above 0.84 V until the load has drained it. The light-load sawtooth centring does not act on that toggle. The fitted model (`make model`) puts the same case in band at 2.17 us, and the transistor start-up bench at 2.13 us (fast, VIN 3.0 V, 0.1 mA, commit 4442e89, a single run outside the sign-off, whose start-up rows stop at 0.5 mA).

The longest settling after the step down is 0 us, and after the step up 1.80 us (slow, VIN 2.0 V). The largest droop is 123 mV (slow, VIN 2.0 V), against 101 mV before the packet correction. The highest start-up peak is 0.869 V (fast, VIN 3.0 V, 0.5 mA). With the ring forced to 25 MHz and left high when EN rose, every window after calibration read 8 counts; the earlier parity count read 136 there.

Before the packet correction and the unwind, the mean output at fast, VIN 3.0 V was 0.802 V at 0.5 mA and 0.801 V at 1 mA, against 0.815 and 0.809 V before the centring. In a longer run of 50 us at that corner, the 1.6 us READY sums after the first stayed within 1.65 counts per window of the threshold at 0.5 mA and within 0.95 counts at 1 mA. The learned half packet was 4 to 5.5 counts at 0.5 mA and 3 to 4.25 counts at 1 mA. The mean is now 0.797 V at 0.5 mA and 0.800 V at 1 mA. The 50 us run was not repeated.

The latest READY at 0.5, 1 and 4 mA is 6.35 us (fast, VIN 2.0 V, 4 mA), with the integral seeded from the start-up rate; before the seed it was 7.95 us there and 7.83 us at slow.

## Size and power

Synthesis with Yosys (read_slang) gives 154 flip-flops and no latches. The start-up rate that seeds the integral added eight, the second Gray counter on the ring twelve (five on the ring, ten sampled, less the toggle and its two samples), the pacing flag of start-up one, and the unwind none. The sawtooth centring added seven: the half packet (5), the isolated flag (1), and a fourth bit of the toggle gap (1). The logic power estimate is made by OpenSTA from the VCD of a plant start-up case, over 6 to 12 us after the start. It was not rerun for 154 flip-flops. The transistor regulation run at tt, VIN 2.0 V, 4 mA with 146 flip-flops (signoff run, regulation at tt) estimated 0.484 mW.

| Case | 160 flip-flops | 126 flip-flops | Now (133 flip-flops) |
|---|---|---|---|
| slow, VIN 2.0 V, 4 mA | 0.490 mW | 0.377 mW | 0.396 mW |
| tt, VIN 2.0 V, 4 mA | 0.545 mW | 0.411 mW | 0.430 mW |
| tt, VIN 2.5 V, 0.1 mA | 0.546 mW | 0.411 mW | 0.430 mW |
| fast, VIN 3.0 V, 1 mA | 0.623 mW | 0.458 mW | 0.474 mW |

The budget of 0.2 mW is not met. The reductions to 126 flip-flops were:

- one Gray counter and a toggle on the ring instead of two counters (10 to 6 flip-flops on the ring clock; since restored to two counters, which count correctly from any ring level),
- a seven-entry history with a running total instead of eight entries and a window register,
- SEL, PWR_EN and RING_EN decoded from the state and the reset instead of registered,
- one register shared by the start-up average and the READY sum,
- a 3-bit toggle gap instead of 4 bits (the centring has since restored the fourth bit).

The estimate annotates only the ports from the VCD and propagates activity inside. Nearly all of it is clock-pin power of sg13g2_dfrbpq_1, about 2.7 uW per flip-flop on the 50 MHz clock and about 12 uW on the ring at tt, whatever the data does. Enables and gated clocks therefore do not lower the figure. A test design with an AND-gated clock still showed full clock power on every gated flip-flop. The six ring flip-flops cost about 70 uW at tt, so 0.2 mW would leave room for about 47 flip-flops on the clock. The sliding window alone needs 43. Reaching the budget would need a cheaper window or fewer bits of state, which changes the control law.

With the second core the logic has four clock gates. Its OpenSTA estimate at tt, over 6.06 to 7.6 us of the logic bench's regulation run (VIN 2.4 V, 3 mA, after the handover, one core sensing), is 0.505 mW against 0.46 mW for the single core, and 0.585 mW before the slot's registers and the period's upper bits were gated. During a slot both cores run and the estimate is 0.83 mW, but a slot takes 66 cycles in 65,536. `read_vcd` annotates only the ports, so the estimate sets each gate's enable activity from the VCD. The clock trees add 0.119 mW by an estimate of sg13g2_buf_1 buffers at eight sinks each with 3.3 fF of wire a sink, which keeps the ungated figure for the buffers behind a gate. The routed logic from the same activity draws 0.616 mW (flow/run.sh with that VCD). The benches' logic_mw now includes the trees.
