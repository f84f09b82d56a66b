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

  // RECORD AND DRIVE
  // The load follows the table only once PWR_EN is up, as the transistor benches switch it on
  initial begin
    #0;
    forever begin
      model.vin = stimulus_value($realtime - EN_NS, 0);
      model.iload = pwr_en === 1'b1 ? stimulus_value($realtime - EN_NS, 1) : 0.0;
      $fdisplay(record, "%.12e %.9f %0d %0d %0d %.6f %.9e %.9e %.9e %.9e %.9e", $realtime * 1e-9, model.vout,
                phase === 1'b1, pwr_en === 1'b1, ready === 1'b1, model.vin, model.iload, model.energy_vin,
                model.energy_vdd, model.energy_quiescent, model.energy_out);
      #1;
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
    $fdisplay(record, "time vout phase pwr_en ready vin iload energy_vin energy_vdd energy_quiescent energy_out");
    model.vin = vin_at[0];
    model.restart(vout0);
    #(EN_NS);
    en = 1'b1;
    #(stop_ns - $realtime);
    $fclose(record);
    $finish;
  end

endmodule
