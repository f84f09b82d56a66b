`timescale 1ns/1ps

module tb_plant;

  logic clk = 1'b0;
  logic en;
  logic ring, phase, pwr_en, sel, ring_en, ready, calibrated;
  logic [9:0] threshold_q;
  logic [7:0] window_count;

  always #10 clk = !clk;

  vieko_ctrl ctrl (
    .clk, .en, .ring, .phase, .pwr_en, .sel, .ring_en, .ready,
    .threshold_q, .window_count, .calibrated
  );

  vieko_plant plant (.phase, .pwr_en, .sel, .ring_en, .ring);

  // LIMITS
  localparam real BAND_LO = 0.76, BAND_HI = 0.84;
  localparam real MEAN_LO = 0.775, MEAN_HI = 0.825;
  localparam real STARTUP_MAX_US = 8.0, READY_MAX_US = 8.0, SETTLE_MAX_US = 2.0;
  localparam real PEAK_MAX = 0.90, RIPPLE_MAX_MV = 80.0, DROOP_MAX_MV = 150.0;

  // TRAILING MEAN
  localparam int SPAN = 1500;  // 1.5 us at 1 ns
  real samples [SPAN];
  real mean_sum, trailing;
  int  sample_index, sample_total;
  logic inband;
  real t_entry;                // last time the trailing mean entered the band

  // RECORD
  real vout_max, vout_min;
  int  toggles;
  logic ready_fell;

  task automatic clear_record();
    for (int i = 0; i < SPAN; i++) samples[i] = 0.0;
    mean_sum = 0.0;
    sample_index = 0;
    sample_total = 0;
    trailing = 0.0;
    inband = 1'b0;
    t_entry = -1.0;
    vout_max = -1.0;
    vout_min = 10.0;
    toggles = 0;
    ready_fell = 1'b0;
  endtask

  // REGULATION RECORD
  localparam int RECORD_NS = 8000, RECORD_TOGGLES = 4096;
  real  record_v [RECORD_NS];        // VOUT every 1 ns from EN
  real  toggle_times [RECORD_TOGGLES];
  int   sample_count = 0, toggle_total = 0;
  logic recording = 1'b0;
  real  record_rate [RECORD_NS / 20];  // rate that the integral commands, every cycle from EN
  int   cycle_total = 0;

  always @(posedge clk)
    if (recording && cycle_total < RECORD_NS / 20) begin
      record_rate[cycle_total] = ctrl.integral / 65536.0;
      cycle_total++;
    end

  always #1 begin
    mean_sum = mean_sum - samples[sample_index] + plant.vout;
    samples[sample_index] = plant.vout;
    sample_index = (sample_index + 1) % SPAN;
    if (sample_total < SPAN) sample_total++;
    trailing = mean_sum / SPAN;
    if (sample_total == SPAN) begin
      if (trailing >= BAND_LO && trailing <= BAND_HI) begin
        if (!inband) t_entry = $realtime;
        inband = 1'b1;
      end else
        inband = 1'b0;
    end
    if (plant.vout > vout_max) vout_max = plant.vout;
    if (plant.vout < vout_min) vout_min = plant.vout;
    if (recording && sample_count < RECORD_NS) begin
      record_v[sample_count] = plant.vout;
      sample_count++;
    end
  end

  always @(phase) begin
    toggles++;
    if (recording && toggle_total < RECORD_TOGGLES) begin
      toggle_times[toggle_total] = $realtime;
      toggle_total++;
    end
  end
  always @(negedge ready) if (en) ready_fell = 1'b1;

  // STIMULUS
  real t_en, t_ready;

  always @(posedge ready) t_ready = $realtime;

  task automatic start(input int corner, input real vin, input real iload, input real vout);
    en = 1'b0;
    #100;
    plant.set_corner(corner);
    plant.vin = vin;
    plant.iload = iload;
    plant.ring_forced_hz = 0.0;
    plant.restart(vout);
    clear_record();
    t_ready = -1.0;
    #100;
    t_en = $realtime;
    en = 1'b1;
  endtask

  task automatic load_ramp(input real from, input real to);
    for (int i = 1; i <= 10; i++) begin
      #1;
      plant.iload = from + (to - from) * i / 10.0;
    end
  endtask

  function automatic string corner_name(input int corner);
    return corner == 0 ? "slow" : corner == 1 ? "tt" : "fast";
  endfunction

  // ACTIVITY
  string vcd_path;

  initial
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(0, ctrl);
    end

  // CASES
  real vin_list [3] = '{2.0, 2.5, 3.0};
  real load_list [4] = '{0.1e-3, 0.5e-3, 1.0e-3, 4.0e-3};
  int  failures = 0;
  int  corner_only = -1;
  int  vin_only = -1;
  int  load_only = -1;

  // A case runs unless +corner, +vin or +load names another; load -1 is a case without a load index
  function automatic bit selected(int corner, int v, int l);
    return (corner_only < 0 || corner == corner_only) && (vin_only < 0 || v == vin_only)
           && (load_only < 0 || l < 0 || l == load_only);
  endfunction

  // TRACE
  always @(posedge clk)
    if ($test$plusargs("trace") && calibrated)
      $display("%8.1f %6.4f w %3d e %4d rate %4d int %5d acc %4d tog %b ap %b", $realtime, plant.vout,
               ctrl.window_next, ctrl.error_q, ctrl.rate, ctrl.integral, ctrl.accumulator, ctrl.toggle, ctrl.approached);

  task automatic startup_case(input int corner, input int v, input int l);
    real startup_us, ready_us, peak, mean_out, ripple_mv;
    logic fail;
    start(corner, vin_list[v], load_list[l], 0.0);
    #8500;
    peak = vout_max;
    #2000;
    vout_max = -1.0;
    vout_min = 10.0;
    #1500;
    mean_out = trailing;
    ripple_mv = (vout_max - vout_min) * 1000.0;
    startup_us = inband ? (t_entry - 1500.0 - t_en) / 1000.0 : -1.0;
    ready_us = t_ready < 0.0 ? -1.0 : (t_ready - t_en) / 1000.0;
    fail = startup_us < 0.0 || startup_us > STARTUP_MAX_US || peak > PEAK_MAX
        || ready_us < 0.0 || ready_fell || (l > 0 && (mean_out < MEAN_LO || mean_out > MEAN_HI))
        || (l > 0 && ready_us > READY_MAX_US)
        || (l == 3 && ripple_mv > RIPPLE_MAX_MV);
    if (fail) failures++;
    $display("startup  %-4s VIN %.1f V %3.1f mA: threshold %6.2f  in band %5.2f us  peak %.3f V  READY %5.2f us%s  mean %.3f V  ripple %3.0f mV  %s",
             corner_name(corner), vin_list[v], load_list[l] * 1e3, threshold_q / 4.0, startup_us,
             peak, ready_us, ready_fell ? " (fell)" : "", mean_out, ripple_mv, fail ? "FAIL" : "pass");
  endtask

  // The step is placed at eight fractions of the last toggle period, so one of them
  // meets VOUT at the bottom of its sawtooth.
  task automatic loadstep_case(input int corner, input int v);
    real droop_worst, up_worst, down_worst, pre_mean, droop, settle_up, settle_down, t_step, period, t_last;
    int  worst_phase;
    logic fail;
    start(corner, vin_list[v], 0.5e-3, 0.0);
    #6000;
    droop_worst = 0.0;
    up_worst = 0.0;
    down_worst = 0.0;
    worst_phase = 0;
    for (int step = 0; step < 8; step++) begin
      @(phase);
      t_last = $realtime;
      @(phase);
      period = $realtime - t_last;
      #(period * step / 8.0);
      pre_mean = trailing;
      vout_min = 10.0;
      t_step = $realtime;
      load_ramp(0.5e-3, 4e-3);
      #2990;
      droop = (pre_mean - vout_min) * 1000.0;
      settle_up = !inband ? -1.0 : t_entry > t_step ? (t_entry - t_step) / 1000.0 : 0.0;
      t_step = $realtime;
      load_ramp(4e-3, 0.5e-3);
      #2990;
      settle_down = !inband ? -1.0 : t_entry > t_step ? (t_entry - t_step) / 1000.0 : 0.0;
      if (droop > droop_worst) begin
        droop_worst = droop;
        worst_phase = step;
      end
      if (settle_up < 0.0 || settle_up > up_worst) up_worst = settle_up < 0.0 ? 99.0 : settle_up;
      if (settle_down < 0.0 || settle_down > down_worst) down_worst = settle_down < 0.0 ? 99.0 : settle_down;
    end
    fail = droop_worst > DROOP_MAX_MV || up_worst > SETTLE_MAX_US || down_worst > SETTLE_MAX_US;
    if (fail) failures++;
    $display("loadstep %-4s VIN %.1f V: droop %3.0f mV (phase %0d/8)  settle up %4.2f us  down %4.2f us  %s",
             corner_name(corner), vin_list[v], droop_worst, worst_phase, up_worst, down_worst,
             fail ? "FAIL" : "pass");
  endtask

  // REGULATION
  // As the transistor bench: VOUT precharged to 0.8 V, the full load switched on with
  // PWR_EN, so the integral starts from zero against the whole load. The window is the
  // last whole toggle periods spanning at least 1.5 us, starting no earlier than 2.5 us
  // after PWR_EN, in a run that ends 7.4 us after EN. Its halves are split at the middle
  // toggle.
  localparam real REGULATION_END_NS = 7400.0, REGULATION_DELAY_NS = 2500.0;
  localparam real WINDOW_MIN_NS = 1500.0, DRIFT_MAX_MV = 5.0, WINDUP_MAX = 0.10;
  real regulation_loads [2] = '{0.5e-3, 4.0e-3};

  function automatic real record_mean(input real t_from, input real t_to);
    real sum;
    int  first, last;
    first = $rtoi($ceil(t_from - t_en));
    last = $rtoi($floor(t_to - t_en));
    sum = 0.0;
    for (int i = first; i <= last; i++) sum += record_v[i];
    return sum / (last - first + 1);
  endfunction

  task automatic regulation_case(input int corner, input int v, input int l);
    real t_pwr, t0, t1, t_middle, mean_out, drift_mv, ripple_mv, low, high, share, command;
    int  first, last, middle, cycle_first, cycle_last;
    logic found, fail;
    sample_count = 0;
    toggle_total = 0;
    cycle_total = 0;
    start(corner, vin_list[v], 0.0, 0.8);
    recording = 1'b1;
    @(posedge pwr_en);
    t_pwr = $realtime;
    plant.iload = regulation_loads[l];
    #(t_en + REGULATION_END_NS - $realtime);
    recording = 1'b0;

    found = 1'b0;
    last = toggle_total - 1;
    for (int s = toggle_total - 3; s >= 0 && !found; s -= 2)
      if (toggle_times[last] - toggle_times[s] >= WINDOW_MIN_NS
          && toggle_times[s] >= t_pwr + REGULATION_DELAY_NS) begin
        found = 1'b1;
        first = s;
      end
    if (!found) begin
      failures++;
      $display("regulation %-4s VIN %.1f V %3.1f mA: no whole toggle periods of 1.5 us in the window (%0d toggles)  FAIL",
               corner_name(corner), vin_list[v], regulation_loads[l] * 1e3, toggle_total);
      return;
    end
    t0 = toggle_times[first];
    t1 = toggle_times[last];
    middle = first + (last - first + 1) / 2;
    t_middle = toggle_times[middle];
    mean_out = record_mean(t0, t1);
    drift_mv = (record_mean(t_middle, t1) - record_mean(t0, t_middle)) * 1000.0;
    low = 10.0;
    high = -1.0;
    for (int i = $rtoi($ceil(t0 - t_en)); i <= $rtoi($floor(t1 - t_en)); i++) begin
      if (record_v[i] < low) low = record_v[i];
      if (record_v[i] > high) high = record_v[i];
    end
    ripple_mv = (high - low) * 1000.0;
    share = (last - first) / ((t1 - t0) / 20.0);

    // The transistor bench failed on its halves at tt, VIN 2.0 V, 4 mA, where the plant's
    // limit cycle is more regular and passes. The cause is checked here directly: the
    // integral must not command a rate well above the toggles actually made.
    cycle_first = $rtoi($ceil((t0 - t_en) / 20.0));
    cycle_last = $rtoi($floor((t1 - t_en) / 20.0));
    command = 0.0;
    for (int i = cycle_first; i <= cycle_last; i++) command += record_rate[i];
    command = command / (cycle_last - cycle_first + 1);
    fail = drift_mv > DRIFT_MAX_MV || drift_mv < -DRIFT_MAX_MV || mean_out < BAND_LO || mean_out > BAND_HI
        || (l == 1 && ripple_mv > RIPPLE_MAX_MV) || command - share > WINDUP_MAX;
    if (fail) failures++;
    $display("regulation %-4s VIN %.1f V %3.1f mA: mean %.3f V  ripple %3.0f mV  halves %5.1f mV  toggles %3.0f %% of cycles, integral %3.0f %%  %s",
             corner_name(corner), vin_list[v], regulation_loads[l] * 1e3, mean_out, ripple_mv, drift_mv,
             100.0 * share, 100.0 * command, fail ? "FAIL" : "pass");
  endtask

  // LINE STEP
  // As the transistor bench: VOUT precharged to 0.8 V, the load switched on with PWR_EN,
  // and VIN ramped between 2.0 and 3.0 V over 1 us from 3.9 us after EN. The centred
  // 1.5 us mean after the step is the trailing mean from 0.75 us after it.
  localparam real LINE_STEP_NS = 3900.0, LINE_RAMP_NS = 1000.0, LINE_AFTER_NS = 3000.0;
  real line_loads [2] = '{0.5e-3, 4.0e-3};

  task automatic linestep_case(input int corner, input int direction, input int l);
    real vin_from, vin_to, mean_max, mean_min;
    logic fail;
    vin_from = direction > 0 ? 2.0 : 3.0;
    vin_to = direction > 0 ? 3.0 : 2.0;
    start(corner, vin_from, 0.0, 0.8);
    @(posedge pwr_en);
    plant.iload = line_loads[l];
    #(t_en + LINE_STEP_NS - $realtime);
    vout_max = -1.0;
    vout_min = 10.0;
    mean_max = -1.0;
    mean_min = 10.0;
    for (int n = 1; n <= $rtoi(LINE_RAMP_NS + LINE_AFTER_NS); n++) begin
      #1;
      if (n <= LINE_RAMP_NS)
        plant.vin = vin_from + (vin_to - vin_from) * n / LINE_RAMP_NS;
      if (n >= 750) begin
        if (trailing > mean_max) mean_max = trailing;
        if (trailing < mean_min) mean_min = trailing;
      end
    end
    fail = mean_max > BAND_HI || mean_min < BAND_LO || !inband;
    if (fail) failures++;
    $display("linestep %-4s VIN %.1f to %.1f V %3.1f mA: mean %.3f to %.3f V  VOUT %.3f to %.3f V  end %.3f V  %s",
             corner_name(corner), vin_from, vin_to, line_loads[l] * 1e3, mean_min, mean_max, vout_min,
             vout_max, trailing, fail ? "FAIL" : "pass");
  endtask

  // PHASE MARGIN
  // A sine of MARGIN_AMPLITUDE_Q quarter counts is added to the stored threshold at 2 mA
  // and the loop gain is taken as the ratio of the fed-back window to the error that the
  // law sees, both at the injected frequency over whole periods.
  int margin_periods [9] = '{400, 280, 200, 140, 100, 70, 50, 36, 25};  // cycles per period
  localparam int MARGIN_AMPLITUDE_Q = 8;
  localparam real MARGIN_LOAD = 2.0e-3, MARGIN_MIN_DEG = 45.0;
  localparam real PI = 3.14159265358979;
  logic [9:0] margin_threshold;

  task automatic margin_case(input int corner, input int v);
    real gain [9], angle [9];
    real x_cos, x_sin, y_cos, y_sin, theta, x, y, lag;
    real crossover_mhz, margin_deg, fraction;
    int  threshold0, cycles, found;
    logic fail;
    start(corner, vin_list[v], MARGIN_LOAD, 0.0);
    #6000;
    @(negedge clk);
    threshold0 = threshold_q;
    margin_threshold = threshold_q;
    force ctrl.threshold_q = margin_threshold;
    for (int k = 0; k < 9; k++) begin
      cycles = margin_periods[k] * ((1200 + margin_periods[k] - 1) / margin_periods[k] + 1);
      x_cos = 0.0;
      x_sin = 0.0;
      y_cos = 0.0;
      y_sin = 0.0;
      for (int n = 0; n < cycles; n++) begin
        theta = 2.0 * PI * n / margin_periods[k];
        margin_threshold = 10'(threshold0 + $rtoi($floor(MARGIN_AMPLITUDE_Q * $sin(theta) + 0.5)));
        #1;

        // the first period settles the loop to the sine
        if (n >= margin_periods[k]) begin
          x = ctrl.error_q;
          y = -4.0 * ctrl.window_next;
          x_cos += x * $cos(theta);
          x_sin += x * $sin(theta);
          y_cos += y * $cos(theta);
          y_sin += y * $sin(theta);
        end
        @(negedge clk);
      end
      gain[k] = $sqrt((y_cos * y_cos + y_sin * y_sin) / (x_cos * x_cos + x_sin * x_sin));
      lag = ($atan2(-y_sin, y_cos) - $atan2(-x_sin, x_cos)) * 180.0 / PI + 180.0;
      while (lag > 0.0) lag -= 360.0;
      while (lag <= -360.0) lag += 360.0;
      angle[k] = lag;
    end
    margin_threshold = 10'(threshold0);
    #1;
    release ctrl.threshold_q;

    found = 0;
    for (int k = 0; k < 8; k++)
      if (!found && gain[k] >= 1.0 && gain[k + 1] < 1.0) begin
        found = 1;
        fraction = $ln(gain[k]) / ($ln(gain[k]) - $ln(gain[k + 1]));
        crossover_mhz = 50.0 / margin_periods[k]
                      * $pow(real'(margin_periods[k]) / margin_periods[k + 1], fraction);
        margin_deg = 180.0 + angle[k] + fraction * (angle[k + 1] - angle[k]);
      end
    fail = !found || margin_deg < MARGIN_MIN_DEG;
    if (fail) failures++;
    if (found)
      $display("margin   %-4s VIN %.1f V %3.1f mA: crossover %4.2f MHz  phase margin %3.0f deg  %s",
               corner_name(corner), vin_list[v], MARGIN_LOAD * 1e3, crossover_mhz, margin_deg,
               fail ? "FAIL" : "pass");
    else
      $display("margin   %-4s VIN %.1f V %3.1f mA: no crossover between %4.2f and %4.2f MHz (gain %.2f to %.2f)  FAIL",
               corner_name(corner), vin_list[v], MARGIN_LOAD * 1e3, 50.0 / margin_periods[0],
               50.0 / margin_periods[8], gain[0], gain[8]);
    if ($test$plusargs("margin_points"))
      for (int k = 0; k < 9; k++)
        $display("         %5.3f MHz  gain %6.3f  phase %6.1f deg", 50.0 / margin_periods[k], gain[k], angle[k]);
  endtask

  // With the ring at 606 MHz, the speed that the flow times, every cycle holds about 24
  // edges. The window must read them all within one and the logic must stop toggling.
  task automatic fast_ring_case();
    int toggles_before;
    logic fail;
    start(1, 2.5, 0.5e-3, 0.0);
    #5000;
    plant.ring_forced_hz = 606e6;
    #300;
    toggles_before = toggles;
    #1000;
    fail = window_count < 8'd193 || window_count > 8'd195 || toggles != toggles_before;
    if (fail) failures++;
    $display("ring     tt   606 MHz: window %0d counts, %0d toggles in 1 us  %s",
             window_count, toggles - toggles_before, fail ? "FAIL" : "pass");
    plant.ring_forced_hz = 0.0;
  endtask

  // With the ring at 25 MHz each cycle holds one edge, as at slow with VRING near 0.4 V in
  // start-up, and the ring is left high when EN rises. Every window after calibration must
  // read the eight edges within one.
  task automatic slow_ring_case();
    int low, high;
    logic fail;
    en = 1'b0;
    #100;
    plant.set_corner(1);
    plant.vin = 2.0;
    plant.iload = 0.0;
    plant.restart(0.0);
    plant.ring = 1'b1;
    plant.ring_forced_hz = 25e6;
    #100;
    en = 1'b1;
    @(posedge pwr_en);
    low = 255;
    high = 0;
    repeat (100) begin
      @(posedge clk);
      #1;
      if (window_count < low) low = window_count;
      if (window_count > high) high = window_count;
    end
    fail = low < 7 || high > 9;
    if (fail) failures++;
    $display("ring     tt   25 MHz, high at EN: window %0d to %0d counts  %s", low, high, fail ? "FAIL" : "pass");
    plant.ring_forced_hz = 0.0;
  endtask

  initial begin
    en = 1'b0;
    void'($value$plusargs("corner=%d", corner_only));
    void'($value$plusargs("vin=%d", vin_only));
    void'($value$plusargs("load=%d", load_only));
    if (!$test$plusargs("nostartup"))
      for (int corner = 0; corner < 3; corner++)
        for (int v = 0; v < 3; v++)
          for (int l = 0; l < 4; l++)
            if (selected(corner, v, l))
              startup_case(corner, v, l);
    if (!$test$plusargs("noregulation"))
      for (int corner = 0; corner < 3; corner++)
        for (int v = 0; v < 3; v += 2)
          for (int l = 0; l < 2; l++)
            if (selected(corner, v, l))
              regulation_case(corner, v, l);
    if (!$test$plusargs("nostep"))
      for (int corner = 0; corner < 3; corner++)
        for (int v = 0; v < 3; v++)
          if (selected(corner, v, -1))
            loadstep_case(corner, v);
    // +load names 0.5 mA as 1 and 4 mA as 3, as in the start-up sweep
    if (!$test$plusargs("noline"))
      for (int corner = 0; corner < 3; corner++)
        for (int direction = 1; direction >= -1; direction -= 2)
          for (int l = 1; l >= 0; l--)
            if (selected(corner, -1, 2 * l + 1))
              linestep_case(corner, direction, l);
    if (!$test$plusargs("nomargin"))
      for (int corner = 0; corner < 3; corner++)
        for (int v = 0; v < 3; v++)
          if (selected(corner, v, -1))
            margin_case(corner, v);
    if (!$test$plusargs("noring")) begin
      fast_ring_case();
      slow_ring_case();
    end
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "plant sweep failed");
    $finish;
  end

endmodule
