`timescale 1ns/1ps

module tb_reset;

  logic clk = 1'b0;
  logic en;                     // x until the first reset, as at power-up
  logic ring, phase, pwr_en, sel, ring_en, ready, calibrated;
  logic ring_b, sel_b, ring_en_b, active_b;
  logic [9:0] threshold_q;
  logic [7:0] window_count;

  always #10 clk = !clk;

  vieko_ctrl ctrl (
    .clk, .en, .ring, .ring_b, .phase, .pwr_en, .sel, .ring_en, .sel_b, .ring_en_b, .ready,
    .threshold_q, .window_count, .calibrated, .active_b
  );

  vieko_model model (.phase, .pwr_en, .sel, .ring_en, .ring, .sel_b, .ring_en_b, .ring_b);

  // CHECK
  // Every output bit is sampled each nanosecond while checking is on. The logic starts from
  // Icarus' own x, since neither the RTL nor this bench gives a register an initial value.
  // Checking runs through the first slot and its handover to core B.
  localparam real AFTER_PWR_EN_NS = 3000.0, AFTER_HANDOVER_NS = 500.0, EN_LOW_NS = 200.0;
  localparam int  ENABLES = 2;
  logic checking = 1'b0;
  int   unknowns = 0, samples = 0, x_before_reset = 0;
  logic [26:0] outputs;

  assign outputs = {phase, pwr_en, sel, ring_en, sel_b, ring_en_b, ready, threshold_q, window_count,
                    calibrated, active_b};

  always #1 begin
    if (checking) begin
      samples++;
      if ($isunknown(outputs)) begin
        if (unknowns < 10)
          $display("unknown at %0.0f ns: phase %b pwr_en %b sel %b ring_en %b sel_b %b ring_en_b %b ready %b threshold_q %b window_count %b calibrated %b active_b %b",
                   $realtime, phase, pwr_en, sel, ring_en, sel_b, ring_en_b, ready, threshold_q, window_count,
                   calibrated, active_b);
        unknowns++;
      end
    end else if (en === 1'bx && $isunknown(outputs))
      x_before_reset++;
  end

  // Checking starts at the first CLK edge after EN rises and ends 3 us after PWR_EN or 0.5 us
  // after the first handover, whichever is later
  task automatic enable();
    real t_pwr_en;
    en = 1'b0;
    #(EN_LOW_NS);
    en = 1'b1;
    @(clk);
    checking = 1'b1;
    fork
      @(posedge pwr_en);
      #20000;
    join_any
    disable fork;
    if (pwr_en !== 1'b1) begin
      $display("PWR_EN did not rise within 20 us of EN");
      $fatal(1, "reset test could not reach regulation");
    end
    t_pwr_en = $realtime;
    fork
      @(posedge active_b);
      #20000;
    join_any
    disable fork;
    if (active_b !== 1'b1) begin
      $display("no handover to core B within 20 us of PWR_EN");
      $fatal(1, "reset test could not reach the first slot");
    end
    #(AFTER_HANDOVER_NS);
    if ($realtime < t_pwr_en + AFTER_PWR_EN_NS)
      #(t_pwr_en + AFTER_PWR_EN_NS - $realtime);
    checking = 1'b0;
  endtask

  initial begin
    model.vin = 2.4;
    model.iload = 3e-3;
    model.restart(0.0);
    #95;
    for (int i = 0; i < ENABLES; i++)
      enable();
    $display("unknown before the first reset: %0d samples", x_before_reset);
    $display("checked %0d samples over %0d enables", samples, ENABLES);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
