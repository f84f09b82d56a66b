// Drives the Vieko logic with a 50 MHz clock and free-running rings, and dumps its activity.
`timescale 1ps/1ps

module logic_power_tb;

  logic clk = 1'b0, en = 1'b0, ring = 1'b0, ring_b = 1'b0;
  logic phase, pwr_en, sel, ring_en, sel_b, ring_en_b, ready;

  vieko_ctrl ctrl (
    .clk, .en, .ring, .ring_b,
    .phase, .pwr_en, .sel, .ring_en, .sel_b, .ring_en_b, .ready,
    .threshold_q(), .window_count(), .calibrated(), .active_b()
  );

  always #10000 clk = !clk;
  always #2500 ring = ring_en && !ring;
  always #2500 ring_b = ring_en_b && !ring_b;

  initial begin
    $dumpfile("logic.vcd");
    $dumpvars(0, logic_power_tb);
    #100000 en = 1'b1;
    #14900000 $finish;
  end

endmodule
