`timescale 1ns/1ps

module tb_reset;

  logic clk = 1'b0;
  logic en;                     // x until the first reset, as at power-up
  logic ring, phase, pwr_en, sel, ring_en, ready, calibrated;
  logic [9:0] threshold_q;
  logic [7:0] window_count;

  always #10 clk = !clk;

  vieko_ctrl ctrl (
    .clk, .en, .ring, .phase, .pwr_en, .sel, .ring_en, .ready,
    .threshold_q, .window_count, .calibrated
  );

  vieko_model model (.phase, .pwr_en, .sel, .ring_en, .ring);

  // CHECK
  // Every output bit is sampled each nanosecond while checking is on. The logic starts from
  // Icarus' own x, since neither the RTL nor this bench gives a register an initial value.
  localparam real AFTER_PWR_EN_NS = 3000.0, EN_LOW_NS = 200.0;
  localparam int  ENABLES = 2;
  logic checking = 1'b0;
  int   unknowns = 0, samples = 0, x_before_reset = 0;
  logic [24:0] outputs;

  assign outputs = {phase, pwr_en, sel, ring_en, ready, threshold_q, window_count, calibrated};

  always #1 begin
    if (checking) begin
      samples++;
      if ($isunknown(outputs)) begin
        if (unknowns < 10)
          $display("unknown at %0.0f ns: phase %b pwr_en %b sel %b ring_en %b ready %b threshold_q %b window_count %b calibrated %b",
                   $realtime, phase, pwr_en, sel, ring_en, ready, threshold_q, window_count, calibrated);
        unknowns++;
      end
    end else if (en === 1'bx && $isunknown(outputs))
      x_before_reset++;
  end

  // Checking starts at the first CLK edge after EN rises and ends 3 us after PWR_EN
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
    #(AFTER_PWR_EN_NS);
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
