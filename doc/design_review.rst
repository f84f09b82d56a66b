Design review
=============

The plan was read against the requirements alone, and concrete cases were worked through it
by arithmetic; a difference-equation model of the loop checked the first two. The plan was
fixed before any circuit was drawn, and no requirement was eased. A second reading of the plan
later gave the four cases of the second table. Each held for the plan as written, and each was
fixed in the design.

The "covered by" column names the bench row, test or command that shows the case. A row name
alone is a row of ``signoff run signoff/vieko.toml``. Where the covering run does not exist
yet, the case stands on the pending list, and the column says so.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One packet moves VOUT by 14 mV at VIN 2.0 V slow and by 59 mV at VIN 3.0 V fast, so a
       fixed loop gain that holds the droop at slow oscillates at fast.
     - high
     - The error is refreshed every cycle from a sliding eight-cycle window. The gain is set
       for 45° of phase margin at the largest packet on the real-number plant, and forced
       toggles with a hold-off carry the droop at the smallest packet (see the second table,
       case 2, for why no burst measures the gain).
     - ``make plant`` (slow, tt and fast at VIN 2.0, 2.5 and 3.0 V); rows droop, loop_settle
       and vout_mean at every corner
   * - 2
     - The regulation bench applied 4 mA at PWR_EN and measured after 0.5 µs, so it measured
       a 0 to 4 mA step and failed at VIN 2.0 V slow.
     - high
     - The window starts at least 2.5 µs after PWR_EN, holds at least two whole toggle
       periods over at least 1.5 µs, and fails when its halves differ by more than 5 mV.
     - ``test_whole_period_window_is_latest_even_span``, ``test_half_drift_sign_and_size``,
       the regulation_drift case of ``test_bench_fails``; regulation prints drift_mv at every
       corner
   * - 3
     - A soft start ramped by time overshoots to 1.06 to 1.26 V at VIN 3.0 V fast, 0.5 mA,
       and the integral winds up while the ring is stopped below 0.45 V.
     - high
     - The start-up limits the rise of the count per window, not the time. The integral is
       zero until the count first comes near the threshold, then frozen at a rate limit and
       clamped. No toggle is made while the count is more than one above the threshold.
     - rows startup at VIN 2.0 and 3.0 V, 0.5 and 4 mA, with vout_peak_v printed; ``make
       plant``. The case with VIN arriving after EN is on the pending list.
   * - 4
     - With VDD absent and EN low, each cross-coupled shifter keeps any state, so VOUT can
       reach 126 mV, and with both shifters on S1 to S4 short VIN to VSS.
     - high
     - A VDD-absent clamp in the VIN domain holds each latch in its switch-off state until
       VDD passes about 0.8 V.
     - row powerup_off (both supply orders, latches forced on, VDD collapse while toggling)
   * - 5
     - Judged on 160 ns averages, a 59 mV packet sawtooth at VIN 3.0 V fast is never in band.
     - high
     - In band is judged on the 1.5 µs moving mean, as the mean VOUT is.
     - ``test_packet_sawtooth_reads_in_band``, ``test_sawtooth_off_centre_never_settles``;
       rows startup and loop_settle at fast
   * - 6
     - With the count refreshed every eighth cycle, a step early in a window is seen 317 ns
       late, and droop reaches 106 to 124 mV at VIN 2.0 V slow.
     - medium
     - The sliding window of case 1. Two counts low forces toggles.
     - ``make plant`` steps at all eight phases of the window and prints the worst. The
       transistor loadstep runs one phase, and the sweep of phases on transistors is on the
       pending list.
   * - 7
     - The ring is fastest at ff and cold. A counter with one bit of headroom wraps near
       VOUT 1.2 V, reads low, and the loop drives VOUT towards VIN/2.
     - medium
     - Fast is ff at -40 C and slow_cold is added. Each cycle's edge count saturates at 31,
       so the window sum can never wrap.
     - sensor at VRING 0.84, 1.2 and 1.5 V at every corner; ``make plant`` runs the logic
       with the ring at 1 GHz
   * - 8
     - The logic draws no current in co-simulation, so the 1.2 V rail misses about 0.5 mW.
     - medium
     - The logic's power is added to the rail as an OpenSTA estimate from the synthesised
       netlist and the run's own activity, and the figure says so.
     - ``test_efficiency_adds_logic_to_the_rail`` (both files), ``test_estimate_is_sane``;
       regulation and lightload print logic_mw
   * - 9
     - On a series-to-parallel toggle CN goes to -0.5 V with equal switch widths at VIN
       3.0 V, and to -1.4 V if S3 turns on before S4.
     - medium
     - S4 is wider than S3 and its driver is fast, while the S3 driver has a weak last
       pull-up, so S4 is on before S3 conducts.
     - own row startup_cn (cn_min_v at least -0.3 V) at every corner; the start-up
       measurement fails below -0.3 V
   * - 10
     - At 0.1 mA a toggle comes every 6.4 µs, so a fixed 10 µs window reads half or double
       the power.
     - low
     - Light-load power is integrated over whole toggle periods, at least two, with the
       stored energy corrected.
     - ``test_light_load_power_over_whole_periods``, ``test_light_load_fixed_window_is_wrong``,
       ``test_light_load_removes_stored_energy``
   * - 11
     - The overhead list summed to 0.98 mW, not the 0.9 mW it claimed.
     - low
     - The list was restated with gate drive from 1.7 mm of switch width and the logic at
       0.2 mW.
     - row efficiency_stretch at tt; regulation prints pvin_mw, pvdd_mw and logic_mw
   * - 12
     - Fixed 10.1 µs start-up runs alone took half of a 130 CPU-minute CI.
     - low
     - Start-up runs stop 2 µs after READY rises. Every run prints cpu_s.
     - every whole-converter bench prints cpu_s

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At VIN 3.0 V fast and about 1 mA, one 59 mV packet comes every 0.62 µs. READY needed
       the count within two counts for four windows (0.64 µs), which the sawtooth always
       leaves, so READY never rose.
     - high
     - READY is judged on the count summed over ten windows (1.6 µs) and compared with ten
       thresholds, within two counts a window.
     - ``make plant`` prints the READY time at every corner and VIN, and fails if it never
       rises; the start-up measurement fails unless READY rises and stays high; own rows
       startup_ready and startup_ready_1ma (VIN 3.0 V, 1 mA, every corner)
   * - 2
     - The start-up burst that measured counts per toggle also measured the load. At VIN
       2.0 V slow and 4 mA eight toggles read 0.2 counts a toggle for a true 1.2, so the
       gain came out six times too high.
     - high
     - The burst is removed. A fixed proportional and integral gain is used, chosen stable
       at the largest packet, with forced toggles from two counts low for the droop at the
       smallest.
     - ``make plant`` loadstep and startup lines at slow VIN 2.0 V and fast VIN 3.0 V; rows
       droop and loop_settle
   * - 3
     - At VIN 2.0 V slow and 4 mA the integral was held until the first crossing, and the
       proportional term alone could not reach the threshold, so VOUT stalled near 0.775 V
       and the gain was never measured.
     - medium
     - The integral is released when the count first comes within two counts of the
       threshold. The start-up measurement fails unless READY rises, so a stalled sequence
       fails the row.
     - ``make plant`` startup at slow VIN 2.0 V and 4 mA; rows startup and own row
       startup_ready
   * - 4
     - The S4 rule kept CN above -0.3 V only at VOUT 0.8 V. At VOUT 0 V and VIN 3.0 V the
       first toggles can take CN to -0.6 V.
     - high
     - S4 turns on ahead of S3 and S3 turns on slowly (a weak last pull-up in its driver),
       so CN is held near VSS while S3 ramps in, from VOUT 0 V on.
     - own row startup_cn on the start-up bench at every corner, VIN 3.0 V included; the
       start-up measurement fails below -0.3 V

Third reading
-------------

The converter as built was run at cases that no bench ran yet, and its new parts (the fifth
corner, the drawn sensor core, the fitted model, the logic's flow and power) were read against
the requirements. Findings 18 to 21 concerned parts that were built after the reading (the
flow, the logic's power, CI's time and the fitted model), and name what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At ff, 125 C and 1.32 V, VIN 2.0 V and 4 mA the efficiency was 54.7 %. The 10 nF nmos
       decap alone leaked 263 µA there.
     - high
     - The corner fast_hot is added for the efficiency and the off-state level. The decap is
       sg13_lv pmos in inversion, which tunnels about a fifth of the nmos current at the same
       capacitance.
     - row efficiency at fast_hot; ``make losses`` prints the gate drive, the stage's loss,
       the decap's leakage and the idle currents at tt and fast_hot (``doc/losses.md``)
   * - 14
     - The logic's power estimate used the typical Liberty at every corner, about a fifth low
       at 1.32 V.
     - medium
     - The estimate takes the Liberty nearest the run's process (slow 1.08 V 125 C for ss,
       typical for tt, fast 1.32 V -40 C for ff), and each post notes the supply and
       temperature that Liberty leaves out.
     - ``test_liberty_follows_the_process``, ``test_estimate_follows_the_liberty``,
       ``test_conditions_left_out``; logic_mw in every regulation and lightload run
   * - 15
     - The synthesised netlist for the estimate was cached under build/ by the first post
       that needed it.
     - medium
     - ``make rtl`` synthesises it beside the co-simulation model. A post only reads it, and
       fails when it is missing or older than the RTL.
     - ``test_missing_netlist_fails``, ``test_netlist_older_than_rtl_fails``
   * - 16
     - VIN rising from 2.0 to 3.0 V in 1 µs at 4 mA lifted the 1.5 µs mean to 0.838 V at tt,
       and a fall at slow dropped it to 0.765 V, because the integral holds the old packet
       size's rate.
     - medium
     - A line-step bench in both directions, own rows at the worst corners of each, and a
       faster unwind of the integral while the count is high.
     - own rows linestep_rise_high and linestep_rise_low (slow and fast), linestep_fall_high
       and linestep_fall_low (slow); ``make corners`` runs every corner at 0.5 and 4 mA.
       The integral now unwinds four times faster from four counts high. The plant's falling
       case at slow is on the pending list.
   * - 17
     - ``make test`` on a fresh clone stopped with "No module named pytest", because only CI
       put the virtual environment on PATH.
     - medium
     - make creates the environment and builds the logic and the sensor core itself.
     - ``.ci/run`` calls ``make test`` without the environment on PATH
   * - 18
     - RING at 605 MHz, timed with the slow Liberty and a 5 % derate, misses setup by about
       0.12 ns in the 5-bit Gray counter.
     - high
     - Both ring-domain counters are 4-bit Gray, which hold 15 edges a cycle (750 MHz)
       against 589 MHz at VRING 1.5 V, fast. The flow times RING at 1.65 ns on both edges.
     - flow_setup (the flow bench, routed, slow and fast Liberty with the derate); the logic
       bench counts a 606 MHz ring without a lost edge
   * - 19
     - The logic's 0.2 mW budget cannot hold; the register set alone needs about 0.42 mW.
     - high
     - The budget is 0.5 mW at typical. A cheaper window changes the control law and is later
       work. The flow prints the routed netlist's power beside the synthesised estimate.
     - logic_mw in every regulation run; ``make logic``; pending: logic_power_budget
   * - 20
     - With the fifth corner and the new parts, CI would take 105 to 110 minutes.
     - high
     - fast_hot runs only the efficiency and off-state rows. The own start-up rows name the
       four corners of the locked startup row. The model is compared at the four other
       corners, its circuit fault sits on the short fit-only stage bench, and the converter's
       sign-off takes every core. The wall time is recorded with every landing.
     - the closing note of each landing; pending: longest_run
   * - 21
     - The model's ring curve had no point below 0.78 V, so a line through the band reads a
       negative frequency at 0.45 V.
     - medium
     - The fit runs the sensor core at ten points from VRING 0.45 to 1.5 V, and the model
       interpolates between them.
     - the model bench prints the ring fit's residual at every corner; ``make model``
       compares one start-up with its transistor run at tt
   * - 22
     - Dummy inverters at the ring's row ends, and the VRING decap drawn in the ring cell,
       would add or move devices against the schematics.
     - medium
     - Each dummy has its gate, source and drain on one rail, so LVS drops it, and the decap
       is drawn in sense_mux.
     - lvs of both cells in ``signoff run signoff/sensor_core.toml``

Fourth reading
--------------

The signed-off converter was run at cases that no bench ran, and the plan's background
recalibration was read against the requirements by arithmetic. The findings below that this
part of the work answers name what covers them; finding 26 belongs to the protection work that
follows and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The ring slows by 16 to 20 % from -40 to 125 C at 0.8 V, so a code stored at one
       temperature holds VOUT far from 0.80 V at the other (a cold code at ff held at 125 C
       reads about 0.96 V).
     - high
     - Twin sensor cores take turns. The idle core is calibrated on VREF in a background slot
       every 65,536 cycles, and the loop moves to it at one clock edge.
     - drift_after at slow and fast (drift bench); the model's temperature ramp with and
       without slots in ``make model``
   * - 24
     - A single ring moved to VREF for a recalibration leaves the loop blind, about 70 mV of
       extra droop if the load steps then.
     - medium
     - The active core keeps sensing through the idle core's slot, and the handover moves the
       count and the threshold together.
     - handover_step at tt (handover bench); the model's load step at each phase of a slot in
       ``make model``; the logic bench's slot and handover checks
   * - 25
     - VRING takes 198 ns to follow VOUT at 0.45 V at slow_cold, against a 200 ns wait.
     - medium
     - Sixteen cycles of settling on VOUT in the start-up calibration and in every slot.
     - the sensor bench's mux_settle_ns against the 320 ns wait; the logic bench's slot
       timing
   * - 26
     - A VDD dip can corrupt a register; a threshold above about 190 counts is never reached
       and VOUT climbs towards VIN/2 with READY high.
     - high
     - The range check of both thresholds is built with the slots (30 to 100 counts per
       window, a bad slot repeats, a bad active threshold recalibrates). The over-voltage guard
       and the reset from VDD are the protection work.
     - the logic bench's slot_rejected and active_rejected checks; pending: the guard, the
       reset from VDD and their benches
   * - 27
     - The efficiency and light-load figures left out the clock trees, 0.11 mW of the routed
       0.57 mW.
     - medium
     - logic_mw adds an estimate of sg13g2_buf_1 trees at eight sinks each, with the
       buffers behind a clock gate switched at the gate's enable duty.
     - efficiency and light_load_power; the flow prints the routed power beside it
   * - 28
     - The second core adds about 50 flip-flops, about 0.1 mW if clocked every cycle.
     - medium
     - Each core's registers, the slot's registers and the period's upper bits are on
       sg13g2_lgcp_1 clock gates, and so are the start-up registers once READY is set.
     - logic_mw of every regulation run; efficiency at fast_hot
   * - 29
     - The drift bench as first planned ran 10 to 14 us of converter, 870 to 2900 CPU s.
     - medium
     - A stored code that skips the start-up sum on VREF, VOUT precharged to the code's level,
       the first slot at PWR_EN, and the mean taken 0.8 to 2.3 us after the handover.
     - the drift bench's cpu_s
   * - 33
     - The ring draws 5.5 to 11.4 uA from VREF while calibrating; 1 kohm of source would add
       6 to 11 mV.
     - low
     - The datasheet gives the VREF source impedance that the calibration assumes, 100 ohm.
     - the datasheet's pin table
   * - 34
     - The whole converter's operating point failed at tt and -40 C.
     - medium
     - With every switch open CP has no DC path but leakage; the converter's fixture gives the
       solver 1 Tohm from every node.
     - ``make starts`` (every process, both VDD ends, three temperatures); tt at -40 C and
       125 C in ``make crossings``

Fifth reading
-------------

The twin-core converter as landed was run at the points of its own sign-off, and the cost of
each run was counted. The findings below name what covers them; those that this work leaves
open say so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The mean row had no value at slow_cold, VIN 3.0 V, 0.5 mA: every run held core B's
       first slot at READY, the window of whole toggle periods lay behind the handover, and
       its halves read 5.06 mV apart against 5 mV.
     - high
     - Every bench that does not judge a handover gives the logic a slot timer one whole
       recalibration period after PWR_EN, past the end of its run. The regulation run also
       starts the flying capacitor at its parallel-state voltage, so no packet lands at
       PWR_EN, and its window of whole toggle periods spans at least 3 us, so each half is a
       1.5 us mean. The 5 mV check is unchanged.
     - vout_mean at all sixteen points in ``signoff run``; off the pending list
   * - 41
     - CI took 5454 s on 8 cores and the longest run 1113 CPU s.
     - high
     - Slots only where a bench judges them, the start-up run ending 1 us after READY (READY
       is held once set), the light-load run at trtol 7, and a table of every run's CPU from
       the sign-off (``make cpu``). CI prints its wall time and the CPU of what it started.
       The other benches keep trtol 1 (finding 42), so the 60-minute aim and the 8-minute run
       are not reached; both stand on the pending list with their figures.
     - the CPU by bench page; ``.ci/run``'s last lines (4854 s and 34,792 CPU s on a clean
       clone of commit 150c7a6); pending longest_run
   * - 42
     - Every converter run integrates at trtol 1 because of the XSPICE devices.
     - medium
     - The open-loop pieces (the power path toggled by a fixed PHASE pattern, the drawn
       sensor core counted through its bridge) were run at trtol 1, 3 and 7 against trtol 1
       with a 0.1 ns step at tt and fast. The ring's count moves by 2.1, 4.1 and 11 mV of
       VOUT, and the closed-loop regulation at trtol 7 sits 8.3 mV above trtol 1, so
       calibration does not cancel it. Only the light-load bench moves by less than a tenth of
       its margin and takes trtol 7.
     - the Integration tolerance page (``make tolerance``, ``make tolerance_spread``)
   * - 45
     - The light-load mean at slow, VIN 2.0 V sits near 0.777 V for the first microseconds
       after PWR_EN, below its later level.
     - low
     - The window is the last whole toggle periods of the run over at least 3 us, so each
       half is a 1.5 us mean, and every light-load run lasts 10.5 us. A 15 us run at slow,
       VIN 2.0 V, 0.5 mA (trtol 7) read 0.5 us means rising from 0.780 V at 4 us to
       0.791 V at 7.5 us and 0.794 V from 10 us on; its halves read 5.14 mV apart on a
       3 us window ending at 7.5 us and 1.28 mV on one ending at 11 us.
     - vout_mean at 0.5 mA with its halves check
   * - 46
     - Stored codes save about an eighth of three benches, too little for 45 minutes.
     - high
     - The load and line steps were built once on a stored code summed by a calibration run
       of core A and the logic in the same command. Nothing toggles before PWR_EN, so the
       skipped microsecond held few time points, and four runs took 2144 CPU s against
       2218 s, 3 % less. The benches keep their full calibration.
     - the CPU by bench page
   * - 47
     - A stored code in the regulation bench would take the row off its path.
     - medium
     - The regulation bench and the model's transistor run keep the real start-up
       calibration.
     - vout_mean; model_agreement
   * - 48
     - A single pair of closed-loop runs cannot validate a looser trtol.
     - medium
     - The setting is judged on the open-loop pieces, and the closed loop is compared as the
       spread of three runs per setting with EN 3 ns apart (regulation at tt, VIN 2.0 V,
       4 mA). Start-up and power-up keep trtol 1.
     - the Integration tolerance page
   * - 49
     - VREF at 0.80 V ahead of a 100 us VDD ramp charged VOUT to 133 mV with EN low
       (fast_hot, VIN 3.0 V).
     - medium
     - None in the circuit. The datasheet requires that VREF not lead VDD.
     - one run of a copy of the power-up bench at commit 4442e89, not kept as a bench
