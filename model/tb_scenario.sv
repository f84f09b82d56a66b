`timescale 1ns/1ps

// Logic on the fitted model under a piecewise-linear VIN and load from a stimulus file.
module tb_scenario;

  logic clk = 1'b0;
  logic en;
  logic ring, phase, pwr_en, sel, ring_en, ready, calibrated;
  logic ring_b, sel_b, ring_en_b, active_b;
  logic [9:0] threshold_q;
  logic [7:0] window_count;

  vieko_ctrl ctrl (
    .clk, .en, .ring, .ring_b, .phase, .pwr_en, .sel, .ring_en, .sel_b, .ring_en_b, .ready,
    .threshold_q, .window_count, .calibrated, .active_b
  );

  vieko_model model (.phase, .pwr_en, .sel, .ring_en, .ring, .sel_b, .ring_en_b, .ring_b);

  // STIMULUS TABLE
  // Lines of time (ns after EN), VIN (V) and load (A); values between lines are interpolated
  localparam int MAX_ROWS = 64;
  localparam real EN_NS = 100.0;
  localparam int  SLOT_CYCLES = 66;  // 18 on VREF, four windows summed, 16 on VOUT
  real at_ns [MAX_ROWS], vin_at [MAX_ROWS], load_at [MAX_ROWS];
  int  rows = 0;
  real vout0, stop_ns;
  string stimulus_path, record_path, text;
  int  stimulus, record, fields;

  function automatic real stimulus_value(input real t, input int column);
    real y0, y1;
    if (t <= at_ns[0]) return column == 0 ? vin_at[0] : load_at[0];
    for (int k = 1; k < rows; k++)
      if (t <= at_ns[k]) begin
        y0 = column == 0 ? vin_at[k - 1] : load_at[k - 1];
        y1 = column == 0 ? vin_at[k] : load_at[k];
        return y0 + (y1 - y0) * (t - at_ns[k - 1]) / (at_ns[k] - at_ns[k - 1]);
      end
    return column == 0 ? vin_at[rows - 1] : load_at[rows - 1];
  endfunction

  // CLOCK
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #10;
      clk = 1'b0;
      #10;
    end
  end

  // TEMPERATURE
  // +temp_from=C holds the ring at C, and with +temp_to=C, +ramp_from=NS and +ramp_to=NS (after
  // EN) it moves linearly to the second temperature. Without them the corner's own curve holds.
  real temp_from, temp_to, ramp_from_ns, ramp_to_ns;
  bit  has_temperature, has_ramp;

  function automatic real temperature_at(input real t);
    if (!has_ramp || t <= ramp_from_ns) return temp_from;
    if (t >= ramp_to_ns) return temp_to;
    return temp_from + (temp_to - temp_from) * (t - ramp_from_ns) / (ramp_to_ns - ramp_from_ns);
  endfunction

  initial begin
    has_temperature = $value$plusargs("temp_from=%f", temp_from);
    has_ramp = $value$plusargs("temp_to=%f", temp_to);
    if (has_ramp && !(has_temperature && $value$plusargs("ramp_from=%f", ramp_from_ns)
                      && $value$plusargs("ramp_to=%f", ramp_to_ns) && ramp_to_ns > ramp_from_ns))
      $fatal(1, "tb_scenario: +temp_to needs +temp_from, +ramp_from and a later +ramp_to");
  end

  // STORED STATE
  // Deposits of the bench, never of the logic. +threshold_a=Q and +threshold_b=Q (quarter
  // counts) land just after the first rise of PWR_EN, as in the co-simulation top. With +slot_at=NS
  // no slot comes until NS after EN and one starts at the next clock edge, +slot_period=CYCLES
  // brings each later slot that many cycles after the one before in place of 2^RECAL_LOG2, and
  // +no_slots holds every slot off. The period timer is held off zero to keep a slot away.
  int  stored_a, stored_b, slot_period;
  real slot_at_ns;
  bit  has_a, has_b, has_slot_at, has_period, no_slots;
  logic [1:0] slot_before = 2'b00;

  logic [15:0] period_start;

  initial begin
    has_a = $value$plusargs("threshold_a=%d", stored_a);
    has_b = $value$plusargs("threshold_b=%d", stored_b);
    has_slot_at = $value$plusargs("slot_at=%f", slot_at_ns);
    has_period = $value$plusargs("slot_period=%d", slot_period);
    no_slots = $test$plusargs("no_slots");
    if (has_period && slot_period < 2 * SLOT_CYCLES)
      $fatal(1, "tb_scenario: +slot_period=%0d is shorter than two slots", slot_period);
    // The period counter is two registers, its low four bits and the gated upper bits
    if (no_slots || has_slot_at) begin
      force ctrl.period_low = 1;
      force ctrl.period_high = 0;
    end
    fork
      if (has_a || has_b) begin
        @(posedge pwr_en);
        #1;
        if (has_a) ctrl.threshold_a = 10'(stored_a);
        if (has_b) ctrl.threshold_b = 10'(stored_b);
      end
      if (has_slot_at && !no_slots) begin
        #(EN_NS + slot_at_ns);
        release ctrl.period_low;
        release ctrl.period_high;
        ctrl.period_low = 0;
        ctrl.period_high = 0;
        ctrl.period_on = 1'b1;
      end
      if (has_period && !no_slots)
        forever begin
          @(posedge clk);
          #1;
          if (slot_before == 2'b00 && ctrl.slot == 2'b01) begin
            period_start = 16'(1 - slot_period);
            ctrl.period_low = period_start[3:0];
            ctrl.period_high = period_start[15:4];
          end
          slot_before = ctrl.slot;
        end
    join
  end

  // RECORD AND DRIVE
  // The load follows the table only once PWR_EN is up, as the transistor benches switch it on.
  // VIN, the load and the temperature move at each record, every +record_ns=NS (1 ns unless given).
  real record_ns = 1.0;

  initial begin
    #0;
    if ($value$plusargs("record_ns=%f", record_ns) && !(record_ns >= 1.0))
      $fatal(1, "tb_scenario: +record_ns=%f below 1 ns", record_ns);
    forever begin
      model.vin = stimulus_value($realtime - EN_NS, 0);
      model.iload = pwr_en === 1'b1 ? stimulus_value($realtime - EN_NS, 1) : 0.0;
      if (has_temperature) model.temperature = temperature_at($realtime - EN_NS);
      $fdisplay(record, "%.12e %.9f %0d %0d %0d %.6f %.9e %.9e %.9e %.9e %.9e %0d %0d %.3f", $realtime * 1e-9,
                model.vout, phase === 1'b1, pwr_en === 1'b1, ready === 1'b1, model.vin, model.iload,
                model.energy_vin, model.energy_vdd, model.energy_quiescent, model.energy_out,
                {ctrl.slot[1] === 1'b1, ctrl.slot[0] === 1'b1},
                active_b === 1'b1, model.temperature);
      #(record_ns);
    end
  end

  initial begin
    en = 1'b0;
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "tb_scenario: no +stimulus=PATH");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "tb_scenario: no +record=PATH");
    if (!$value$plusargs("vout0=%f", vout0)) $fatal(1, "tb_scenario: no +vout0=VOLTS");
    if (!$value$plusargs("stop=%f", stop_ns)) $fatal(1, "tb_scenario: no +stop=NS");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "tb_scenario: cannot open %s", stimulus_path);
    while (!$feof(stimulus)) begin
      text = "";
      void'($fgets(text, stimulus));
      if (text.len() > 1 && text[0] != "#") begin
        if (rows == MAX_ROWS) $fatal(1, "tb_scenario: more than %0d rows in %s", MAX_ROWS, stimulus_path);
        fields = $sscanf(text, "%f %f %f", at_ns[rows], vin_at[rows], load_at[rows]);
        if (fields != 3) $fatal(1, "tb_scenario: %s: unreadable line %s", stimulus_path, text);
        if (rows > 0 && at_ns[rows] <= at_ns[rows - 1]) $fatal(1, "tb_scenario: %s: time does not rise", stimulus_path);
        rows++;
      end
    end
    $fclose(stimulus);
    if (rows == 0) $fatal(1, "tb_scenario: %s holds no rows", stimulus_path);
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "tb_scenario: cannot write %s", record_path);
    $fdisplay(record, {"time vout phase pwr_en ready vin iload energy_vin energy_vdd energy_quiescent energy_out ",
                       "slot active_b temperature"});
    model.vin = vin_at[0];
    model.restart(vout0);
    #(EN_NS);
    en = 1'b1;
    #(stop_ns - $realtime);
    $fclose(record);
    $finish;
  end

endmodule
