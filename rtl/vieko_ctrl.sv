// Calibration, ring-count sensing and pulse-density regulation for the Vieko converter.
module vieko_ctrl #(
  parameter int KP = 3,         // rate LSB (1/1024) per quarter count of error
  parameter int KI = 1,         // integral LSB (1/65536) per quarter count and cycle
  parameter int KI_OUT = 12,    // integral gain outside the band
  parameter int KI_FAR = 48,    // integral gain from four counts low
  parameter int UNWIND = 256,   // integral taken off per cycle of a toggle held high
  parameter int UNWIND_FAR = 1024,  // the same from four counts high
  parameter int FAR_Q = 64,     // start-up error above which the count may rise fast
  parameter int FULL_Q = 128,   // start-up error above which every cycle may toggle
  parameter int RISE_FAR = 4,   // counts of rise allowed per window while far
  parameter int RISE_NEAR = 2,  // counts of rise allowed per window near the band
  parameter int RECAL_LOG2 = 16,  // cycles between background slots, as a power of two
  parameter int SANE_LOW_Q = 120,   // thresholds outside 30 to 100 counts per window are never used
  parameter int SANE_HIGH_Q = 400
) (
  input  logic       clk,
  input  logic       en,
  input  logic       ring,          // core A
  input  logic       ring_b,
  output logic       phase,
  output logic       pwr_en,
  output logic       sel,           // core A on VREF
  output logic       ring_en,       // core A ring on
  output logic       sel_b,
  output logic       ring_en_b,
  output logic       ready,
  output logic [9:0] threshold_q,   // quarter counts, the loop's core
  output logic [7:0] window_count,
  output logic       calibrated,
  output logic       active_b       // core B senses VOUT for the loop
);

  // RESET
  // An active threshold outside the sane range restarts calibration through the same
  // synchroniser as EN, so every switch opens and every register starts again.
  logic rst_meta, rst_n, insane;

  always_ff @(posedge clk or negedge en)
    if (!en)         {rst_n, rst_meta} <= 2'b00;
    else if (insane) {rst_n, rst_meta} <= 2'b00;
    else             {rst_n, rst_meta} <= {rst_meta, 1'b1};

  // SENSOR CORES
  // Each core has its own counters and sliding window on a gated clock, which runs only
  // while that core senses VOUT for the loop or is calibrated in a slot.
  logic       clk_a, clk_b, run_a, run_b;
  logic [4:0] cycle_count_a, cycle_count_b, cycle_count;
  logic [7:0] window_a, window_b, window_next;
  logic [9:0] threshold_a, threshold_b;

  vieko_clock_gate gate_a (.clk, .enable(run_a), .gated_clk(clk_a));
  vieko_clock_gate gate_b (.clk, .enable(run_b), .gated_clk(clk_b));

  vieko_sense sense_a (.clk(clk_a), .rst_n, .en, .ring(ring),
                       .cycle_count(cycle_count_a), .window_next(window_a));
  vieko_sense sense_b (.clk(clk_b), .rst_n, .en, .ring(ring_b),
                       .cycle_count(cycle_count_b), .window_next(window_b));

  // The loop reads one core's count against the same core's threshold
  assign cycle_count  = active_b ? cycle_count_b : cycle_count_a;
  assign window_next  = active_b ? window_b : window_a;
  assign threshold_q  = active_b ? threshold_b : threshold_a;
  assign window_count = window_next;

  // SEQUENCE
  // Gray-ordered states, so SEL and PWR_EN decode from one changing bit and cannot glitch.
  localparam logic [1:0] SETTLE_REF = 2'b00, SUM_REF = 2'b01, SETTLE_OUT = 2'b11, RUN = 2'b10;
  logic [1:0] state;
  logic [6:0] timer;
  logic       window_end, ready_end, approach;

  assign window_end = (timer[2:0] == 3'd7);
  assign ready_end  = (timer == 7'd79);

  // START-UP CLOCK
  // The sequence, its timer, the start-up rate and the READY sum stop for good once READY
  // is set, so their clock is gated off from then until the next reset.
  logic clk_start;

  vieko_clock_gate gate_start (.clk, .enable(!ready), .gated_clk(clk_start));

  // START-UP CALIBRATION
  // Core A alone. VRING takes up to 198 ns to follow VOUT at 0.45 V at slow_cold, so
  // SETTLE_OUT waits sixteen cycles.
  always_ff @(posedge clk_start or negedge rst_n)
    if (!rst_n) begin
      state       <= SETTLE_REF;
      timer       <= '0;
    end else begin
      timer <= timer + 7'd1;
      case (state)
        SETTLE_REF:
          if (timer == 7'd17) begin
            state <= SUM_REF;
            timer <= '0;
          end
        SUM_REF: begin
          if (timer == 7'd31) begin
            state <= SETTLE_OUT;
            timer <= '0;
          end
        end
        SETTLE_OUT:
          if (timer == 7'd15) begin
            state <= RUN;
            timer <= '0;
          end
        default:
          if (approach || ready_end)
            timer <= '0;
      endcase
    end

  assign pwr_en     = (state == RUN);
  assign calibrated = pwr_en;

  // BACKGROUND SLOTS
  // From READY on, every 2^RECAL_LOG2 cycles the idle core runs a slot: its ring on, SEL
  // to VREF, two windows to settle, four windows summed into its own threshold, SEL to
  // VOUT and sixteen cycles to settle. At the last edge the loop's count and threshold both
  // move to it, so the sliding window never holds one ring's counts against the other's
  // threshold. A slot whose threshold falls outside the sane range starts again and the
  // loop keeps its core.
  localparam logic [1:0] IDLE = 2'b00, SLOT_REF = 2'b01, SLOT_SUM = 2'b11, SLOT_OUT = 2'b10;
  localparam int PERIOD_LOW = 4;
  logic [1:0]            slot;
  logic [5:0]            slot_timer;
  logic [PERIOD_LOW-1:0] period_low;
  logic [RECAL_LOG2-1:PERIOD_LOW] period_high;
  logic [RECAL_LOG2-1:0] period_timer;
  logic                  period_on;      // the period runs from READY on
  logic                  counting, slot_due, slot_window_end, slot_sane, active_sane, handover;
  logic                  clk_slot, clk_period, run_slot, run_period;
  logic                  idle_b;         // the core in the slot, or next to have one
  logic [9:0]            idle_threshold;

  assign idle_b          = !active_b;
  assign idle_threshold  = idle_b ? threshold_b : threshold_a;
  assign period_timer    = {period_high, period_low};
  assign counting        = pwr_en && (ready || period_on);
  assign slot_due        = counting && period_timer == '0 && slot == IDLE;
  assign slot_window_end = (slot_timer[2:0] == 3'd7);
  assign slot_sane       = idle_threshold >= 10'(SANE_LOW_Q) && idle_threshold <= 10'(SANE_HIGH_Q);
  assign active_sane     = threshold_q >= 10'(SANE_LOW_Q) && threshold_q <= 10'(SANE_HIGH_Q);
  assign handover        = slot == SLOT_OUT && slot_timer == 6'd15;

  // SANITY
  // The active threshold is checked from the end of its calibration sum on, the idle one
  // at the end of its slot's sum.
  assign insane = (state == SETTLE_OUT || state == RUN) && !active_sane;

  // CLOCK GATES
  // The slot's registers are clocked only from the cycle a slot is due to its handover, and
  // the period's upper bits only when its low bits wrap. Each register still sees exactly the
  // edges on which it would change, so the sequence is that of ungated registers.
  assign run_slot   = slot != IDLE || slot_due;
  assign run_period = counting && period_low == '1;

  vieko_clock_gate gate_slot (.clk, .enable(run_slot), .gated_clk(clk_slot));
  vieko_clock_gate gate_period (.clk, .enable(run_period), .gated_clk(clk_period));

  // PERIOD
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      period_low <= '0;
      period_on  <= 1'b0;
    end else if (counting) begin
      period_low <= period_low + 1'b1;
      period_on  <= 1'b1;
    end

  always_ff @(posedge clk_period or negedge rst_n)
    if (!rst_n) period_high <= '0;
    else        period_high <= period_high + 1'b1;

  // THRESHOLDS
  // Each on its own core's clock, which runs whenever the threshold can change: core A's
  // through start-up, and either core's through its slot.
  always_ff @(posedge clk_a or negedge rst_n)
    if (!rst_n)
      threshold_a <= '0;
    else if (state == SUM_REF && window_end)
      threshold_a <= threshold_a + 10'(window_a);
    else if (!idle_b && slot == SLOT_REF && slot_timer == 6'd17)
      threshold_a <= '0;
    else if (!idle_b && slot == SLOT_SUM && slot_window_end)
      threshold_a <= threshold_a + 10'(window_a);

  always_ff @(posedge clk_b or negedge rst_n)
    if (!rst_n)
      threshold_b <= '0;
    else if (idle_b && slot == SLOT_REF && slot_timer == 6'd17)
      threshold_b <= '0;
    else if (idle_b && slot == SLOT_SUM && slot_window_end)
      threshold_b <= threshold_b + 10'(window_b);

  // SLOTS
  always_ff @(posedge clk_slot or negedge rst_n)
    if (!rst_n) begin
      slot       <= IDLE;
      slot_timer <= '0;
      active_b   <= 1'b0;
    end else begin
      slot_timer <= slot_timer + 6'd1;
      case (slot)
        IDLE:
          if (slot_due) begin
            slot       <= SLOT_REF;
            slot_timer <= '0;
          end
        SLOT_REF:
          if (slot_timer == 6'd17) begin
            slot       <= SLOT_SUM;
            slot_timer <= '0;
          end
        SLOT_SUM:
          if (slot_timer == 6'd31) begin
            slot       <= SLOT_OUT;
            slot_timer <= '0;
          end
        default:
          if (!slot_sane) begin
            slot       <= SLOT_REF;
            slot_timer <= '0;
          end else if (handover) begin
            // active_b first, so neither ring enable glitches in co-simulation
            active_b <= idle_b;
            slot     <= IDLE;
          end
      endcase
    end

  // Core A calibrates at start-up; a core in its slot's first two phases sees VREF, which
  // decode from slot[0] alone
  assign sel       = rst_n && (active_b ? slot[0] : !state[1]);
  assign sel_b     = rst_n && idle_b && slot[0];
  assign ring_en   = rst_n && (!active_b || slot != IDLE);
  assign ring_en_b = rst_n && (active_b || slot != IDLE);
  assign run_a     = ring_en;
  assign run_b     = ring_en_b;

  // ERROR
  logic [3:0] gap;   // cycles since the last toggle less one, saturating at 15
  // Quarter counts, positive when VOUT is low.
  logic signed [11:0] error_q;
  logic               near, high;

  assign error_q = $signed({2'b00, threshold_q}) - $signed({2'b00, window_next, 2'b00});
  assign near    = error_q < 12'sd8;
  assign high    = error_q < -12'sd4;

  // START-UP
  // Until the count first comes within two counts, a toggle needs the window to be rising
  // by less than the allowed counts per window. The rise is the window minus its running
  // average over about eight cycles. Within FULL_Q one cycle is left between toggles, so
  // each packet reaches the count before the next is decided. The window trails VOUT by
  // several packets at VIN 3.0 V, fast, and toggling every cycle there overshot 0.9 V.
  // Near the band a toggle may still follow the last one at once if the two before it were
  // paced two cycles apart and the window is not rising. At VIN 2.0 V, slow, one toggle
  // every other cycle carries less than 4 mA, and start-up stalled 40 mV low.
  logic        approached;
  logic [11:0] mean_sum;       // window average in eighth counts, then the READY sum
  logic signed [12:0] rise;    // eighth counts
  logic        startup_toggle;
  logic        paced;          // the last toggle came two cycles after the one before
  logic [7:0]  startup_rate;   // start-up toggles over about sixteen cycles, 1/256 a cycle

  assign approach = pwr_en && near && !approached;
  assign rise = $signed({2'b00, window_next, 3'b000}) - $signed({1'b0, mean_sum});
  assign startup_toggle = (error_q >= 12'(FULL_Q)) ? rise < 13'(8 * RISE_FAR)
                        : (error_q >= 12'(FAR_Q)) ? rise < 13'(8 * RISE_FAR) && gap >= 4'd1
                        : rise < 13'(8 * RISE_NEAR) && (gap >= 4'd1 || (paced && rise <= 0));

  // FORCED TOGGLES
  // From two counts low a toggle is forced, but only after a hold-off that halves as the
  // error doubles. Packets that the window has not seen yet then cannot pile up at
  // VIN 3.0 V, where one packet is about ten counts.
  logic       force_toggle;

  always_comb
    if      (error_q >= 12'sd64) force_toggle = 1'b1;
    else if (error_q >= 12'sd32) force_toggle = gap >= 4'd1;
    else if (error_q >= 12'sd16) force_toggle = gap >= 4'd3;
    else if (error_q >= 12'sd8)  force_toggle = gap >= 4'd7;
    else                         force_toggle = 1'b0;

  // SAWTOOTH CENTRE
  // At light load one packet moves the window by up to eleven counts, and a toggle made at
  // two counts low leaves the mean count well above the threshold. After sixteen cycles
  // without a toggle, a toggle is therefore held until the error reaches half a packet. The
  // half packet is learned nine cycles after each toggle that ended such a quiet spell, when
  // the window holds the whole packet, as the mean of the overshoot and the old value. The
  // overshoot above the threshold then converges to the trigger below it, and load droop
  // makes it read low. Below two counts the hold is off and the law is unchanged. A hold
  // after eight quiet cycles instead cut the 2 mA margin at VIN 3.0 V, fast to 32 degrees.
  logic [4:0] half_packet;    // quarter counts
  logic       isolated;       // the last toggle ended a quiet spell
  logic       quiet, big_packet, gated, learn;
  logic signed [11:0] overshoot_q;
  logic [5:0] centre_sum;

  assign quiet       = (gap == 4'd15);
  assign big_packet  = half_packet >= 5'd8;
  assign gated       = big_packet && quiet && error_q < $signed({7'd0, half_packet});
  assign overshoot_q = -error_q;
  assign centre_sum  = (overshoot_q <= 0) ? 6'(half_packet)
                     : (overshoot_q >= 12'sd31) ? 6'd31 + 6'(half_packet)
                     : 6'(overshoot_q) + 6'(half_packet);

  // PI LAW
  logic        [15:0] integral;
  logic signed [19:0] rate_raw, integral_next;
  logic        [10:0] rate;
  logic        [10:0] accumulator_next;
  logic        [9:0]  accumulator;
  logic               overflow, at_limit, toggle;

  // During a quiet spell, and from the toggle that ends it to the next one, the integral
  // sees the error less the half packet. It then settles where the law toggles at the centre and
  // does not wind up while a toggle is held.
  logic signed [11:0] integral_error;

  assign integral_error = (big_packet && (quiet || isolated)) ? error_q - $signed({7'd0, half_packet})
                                                              : error_q;

  assign rate_raw = 20'(error_q) * 20'(KP) + $signed({4'b0000, integral[15:6]});
  assign rate     = (rate_raw < 0) ? 11'd0 : (rate_raw > 20'sd1024) ? 11'd1024 : 11'(rate_raw);
  assign at_limit = (rate_raw >= 20'sd1024 && integral_error > 0) || (rate_raw <= 0 && integral_error < 0);
  assign accumulator_next = {1'b0, accumulator} + rate;
  assign overflow = accumulator_next[10];

  // Outside the band of two counts low to one count high the integral runs at a higher
  // gain, so it learns a new load within a few packets at any packet size. A single gain
  // high enough for the 0.5 to 4 mA step at VIN 2.0 V, slow left under 45 degrees of phase
  // margin at VIN 3.0 V, so the highest gain is kept for four counts low and more.
  logic [6:0] integral_gain;

  always_comb
    if      (integral_error >= 12'sd16)                            integral_gain = 7'(KI_FAR);
    else if (integral_error >= 12'sd8 || integral_error < -12'sd4) integral_gain = 7'(KI_OUT);
    else                                                           integral_gain = 7'(KI);

  // Where start-up toggled on 40 % of cycles or more, the integral starts from that rate, so
  // it need not wind up from zero against the whole load. Started from zero, it left the
  // count about four counts low for the first READY sum at VIN 2.0 V, 4 mA, and READY came
  // at 8.27 us at fast. At light load the start-up rate is mostly the charging of VOUT, and
  // a seed from it lifted the start-up peaks and delayed READY on the plant, so a lower
  // rate seeds nothing.
  logic signed [19:0] integral_seed;

  assign integral_seed = (startup_rate >= 8'd96) ? $signed({4'b0000, startup_rate, 8'd0}) : '0;

  // A toggle that the accumulator asks for but the high count withholds means the integral
  // commands more than the stage is given, so it is unwound. Without this the integral
  // kept the rate it reached in the dip after a 0 to 4 mA step, and the high count
  // regulated alone in a slow limit cycle of 50 to 67 mV. From four counts high the unwind
  // is four times faster, because a packet grown 3.5 times by VIN rising from 2.0 to 3.0 V
  // otherwise kept the 1.5 us mean near 0.84 V for about two microseconds. The same rate
  // from two counts high cut the 2 mA phase margin at VIN 2.5 V to 43 degrees.
  always_comb begin
    integral_next = $signed({4'b0000, integral});
    if (!approached)
      integral_next = approach ? integral_seed : '0;
    else if (overflow && high)
      integral_next = integral_next - (error_q < -12'sd16 ? 20'(UNWIND_FAR) : 20'(UNWIND));
    else if (!at_limit)
      integral_next = integral_next + 20'(integral_error) * $signed({13'd0, integral_gain});
  end

  always_comb
    if (!approached) toggle = !high && startup_toggle;
    else             toggle = !high && !gated && (force_toggle || overflow);

  assign learn = isolated && gap == 4'd9;

  // HALF PACKET
  // Written only on the learning cycle, so its clock is gated to that cycle
  logic clk_learn;

  vieko_clock_gate gate_learn (.clk, .enable(pwr_en && learn), .gated_clk(clk_learn));

  always_ff @(posedge clk_learn or negedge rst_n)
    if (!rst_n) half_packet <= '0;
    else        half_packet <= centre_sum[5:1];

  // START-UP RATE
  // The start-up toggles averaged over about sixteen cycles, 240 at a toggle every cycle.
  // It is frozen once the count approaches.
  always_ff @(posedge clk_start or negedge rst_n)
    if (!rst_n)
      startup_rate <= '0;
    else if (pwr_en && !approached)
      startup_rate <= startup_rate - (startup_rate >> 4) + (toggle ? 8'd15 : 8'd0);

  // TOGGLES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= 1'b0;
      gap         <= 4'd15;
      approached  <= 1'b0;
      accumulator <= '0;
      integral    <= '0;
      isolated    <= 1'b0;
      paced       <= 1'b0;
    end else if (pwr_en) begin
      if (near)
        approached <= 1'b1;
      if (toggle) begin
        phase    <= !phase;
        gap      <= 4'd0;
        isolated <= quiet;
        paced    <= (gap == 4'd1);
      end else if (gap != 4'd15)
        gap <= gap + 4'd1;

      // An overflow withheld by a high count stays pending until the count drops. A forced
      // toggle empties the accumulator, so the toggle that it was building up to is not
      // added two cycles later.
      if (!approached || (toggle && !overflow))
        accumulator <= '0;
      else if (overflow && !toggle)
        accumulator <= 10'd1023;
      else
        accumulator <= accumulator_next[9:0];

      integral <= (integral_next < 0) ? 16'd0
                : (integral_next > 20'sd65535) ? 16'hffff : integral_next[15:0];
    end

  // READY
  // The count is summed over ten windows (1.6 us), because a single packet at VIN 3.0 V
  // moves one window by several counts. The first sum starts when the count approaches,
  // in the register that held the start-up average.
  logic signed [14:0] ready_error;

  assign ready_error = $signed({1'b0, mean_sum + 12'(cycle_count), 2'b00})
                     - $signed({2'b00, threshold_q, 3'b000}) - $signed({4'b0000, threshold_q, 1'b0});

  always_ff @(posedge clk_start or negedge rst_n)
    if (!rst_n) begin
      mean_sum <= '0;
      ready    <= 1'b0;
    end else if (pwr_en) begin
      if (!approached)
        mean_sum <= approach ? 12'd0 : mean_sum - 12'(mean_sum[11:3]) + 12'(window_next);
      else if (ready_end) begin
        mean_sum <= '0;
        if (ready_error <= 15'sd80 && ready_error >= -15'sd80)
          ready <= 1'b1;
      end else
        mean_sum <= mean_sum + 12'(cycle_count);
    end

endmodule

// One sensor core's ring counters and sliding window.
module vieko_sense (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       ring,
  output logic [4:0] cycle_count,
  output logic [7:0] window_next
);

  // RING COUNTERS
  // Two 4-bit Gray counters, one on rises and one on falls, so each ring edge moves exactly
  // one sampled bit and the edge count is the sum of both steps. Neither step depends on the
  // ring's level at reset, so a lost or extra edge costs one count in one cycle only. The
  // earlier toggle on rises, with the edges taken as twice the falls plus a parity, relied
  // on the rises never leading the falls by two; at slow, with VRING near 0.4 V, it read 3
  // and then -1 edges in turn, and the held -1 stalled start-up. Four bits hold 15 steps a
  // cycle, the ring at 750 MHz, against 589 MHz at VRING 1.5 V, fast. A fifth bit would not
  // close its next-state path at the slow Liberty with the ring clock at that speed.
  logic [3:0] gray_fall, gray_rise;

  function automatic logic [3:0] gray_to_bin(input logic [3:0] g);
    for (int i = 3; i >= 0; i--)
      gray_to_bin[i] = (i == 3) ? g[3] : gray_to_bin[i + 1] ^ g[i];
  endfunction

  function automatic logic [3:0] gray_next(input logic [3:0] g);
    logic [3:0] b;
    b = gray_to_bin(g) + 4'd1;
    return b ^ (b >> 1);
  endfunction

  always_ff @(negedge ring or negedge en)
    if (!en) gray_fall <= '0;
    else     gray_fall <= gray_next(gray_fall);

  always_ff @(posedge ring or negedge en)
    if (!en) gray_rise <= '0;
    else     gray_rise <= gray_next(gray_rise);

  // CLOCK DOMAIN CROSSING
  // One sampling stage. Only a short difference path follows, so a metastable sample has
  // most of the 20 ns cycle to resolve before the history takes it. A stopped ring keeps
  // its counters, and the first step after the clock returns holds only the edges of its
  // last cycle, which the settling windows of every slot flush.
  logic [3:0] fall_sample, fall_last, rise_sample, rise_last;
  logic [3:0] fall_step, rise_step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fall_sample <= '0;
      fall_last   <= '0;
      rise_sample <= '0;
      rise_last   <= '0;
    end else begin
      fall_sample <= gray_fall;
      fall_last   <= fall_sample;
      rise_sample <= gray_rise;
      rise_last   <= rise_sample;
    end

  assign fall_step   = gray_to_bin(fall_sample) - gray_to_bin(fall_last);
  assign rise_step   = gray_to_bin(rise_sample) - gray_to_bin(rise_last);
  assign cycle_count = 5'(fall_step) + 5'(rise_step);

  // SLIDING WINDOW
  // The window is this cycle's count plus a running total of the seven before it. An adder
  // over all eight entries would save the total's register, but the activity that OpenSTA
  // propagates through such a tree raised the logic power estimate about sixfold.
  logic [4:0] history [7];
  logic [7:0] earlier_sum;

  assign window_next = earlier_sum + 8'(cycle_count);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 7; i++) history[i] <= '0;
      earlier_sum <= '0;
    end else begin
      history[0] <= cycle_count;
      for (int i = 1; i < 7; i++) history[i] <= history[i - 1];
      earlier_sum <= window_next - 8'(history[6]);
    end

endmodule

// Latch-based clock gate; the kit's sg13g2_lgcp_1 in synthesis.
module vieko_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.GCLK(gated_clk), .CLK(clk), .GATE(enable));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
