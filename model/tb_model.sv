`timescale 1ns/1ps

// Regulation run of the logic on the fitted model, as the transistor regulation bench.
module tb_model;

  logic clk = 1'b0;
  logic en;
  logic ring, phase, pwr_en, sel, ring_en, ready, calibrated;
  logic [9:0] threshold_q;
  logic [7:0] window_count;

  vieko_ctrl ctrl (
    .clk, .en, .ring, .phase, .pwr_en, .sel, .ring_en, .ready,
    .threshold_q, .window_count, .calibrated
  );

  vieko_model model (.phase, .pwr_en, .sel, .ring_en, .ring);

  // BENCH CONDITIONS
  localparam real EN_NS = 100.0;
  real vin, iload, stop_ns;
  string record_path;
  int record;

  // CLOCK
  // First rise at 10 ns, 50 MHz, as the transistor bench
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #10;
      clk = 1'b0;
      #10;
    end
  end

  // RECORD
  // VOUT, PHASE and energies every nanosecond, times in seconds
  initial begin
    #0;
    forever begin
      $fdisplay(record, "%.12e %.9f %0d %0d %0d %.9e %.9e %.9e %.9e", $realtime * 1e-9, model.vout, phase === 1'b1,
                pwr_en === 1'b1, ready === 1'b1, model.energy_vin, model.energy_vdd, model.energy_quiescent, model.energy_out);
      #1;
    end
  end

  // STIMULUS
  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "tb_model: no +vin=VOLTS");
    if (!$value$plusargs("iload=%f", iload)) $fatal(1, "tb_model: no +iload=AMPERES");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "tb_model: no +record=PATH");
    en = 1'b0;
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "tb_model: cannot write %s", record_path);
    $fdisplay(record, "time vout phase pwr_en ready energy_vin energy_vdd energy_quiescent energy_out");

    // light-load runs above VIN 2.5 V are 3 us longer, as on transistors
    stop_ns = (iload < 1e-3 && vin > 2.5) ? 10500.0 : 7500.0;
    model.vin = vin;
    model.iload = 0.0;
    model.restart(0.8);
    #(EN_NS);
    en = 1'b1;
    @(posedge pwr_en);
    model.iload = iload;
    #(stop_ns - $realtime);
    $fclose(record);
    $finish;
  end

endmodule
