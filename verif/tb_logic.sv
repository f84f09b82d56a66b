`timescale 1ns/1ps

module tb_logic;

  localparam real WINDOW_NS = 160.0;  // eight clock cycles

  logic clk = 1'b0;
  logic en;                     // x until the test first drives it low, so that is a reset edge
  logic ring, phase, pwr_en, sel, ring_en, ready, calibrated;
  logic ring_b, sel_b, ring_en_b, active_b;
  logic [9:0] threshold_q;
  logic [7:0] window_count;

  always #10 clk = !clk;

  vieko_ctrl ctrl (
    .clk, .en, .ring, .ring_b, .phase, .pwr_en, .sel, .ring_en, .sel_b, .ring_en_b, .ready,
    .threshold_q, .window_count, .calibrated, .active_b
  );

  // MODEL
  // Fitted from block simulations; it reads +params=PATH
  vieko_model model (.phase, .pwr_en, .sel, .ring_en, .ring, .sel_b, .ring_en_b, .ring_b);

  // Count per window that the model's ring gives from VREF, both edges
  real vref_count;

  always @(posedge clk) vref_count = 2.0 * WINDOW_NS * 1e-9 * model.ring_frequency(model.vref);

  // RESTART
  // The test sets restart_vout and raises restart, since it cannot call the model's task
  logic restart = 1'b0;
  real  restart_vout = 0.0;

  // VOUT RECORD
  // Sampled every 1 ns: the trailing 1.5 us mean, the running area for means over whole
  // toggle periods, and the extremes since the test last cleared them.
  localparam int SPAN = 1500;
  real samples [SPAN];
  real vout_sum = 0.0, vout_mean = 0.0, vout_area = 0.0;
  real vout_low = 10.0, vout_high = -10.0;
  int  sample_index = 0;

  always @(posedge restart) begin
    model.restart(restart_vout);
    for (int i = 0; i < SPAN; i++) samples[i] = restart_vout;
    vout_sum = restart_vout * SPAN;
    vout_mean = restart_vout;
    vout_low = restart_vout;
    vout_high = restart_vout;
  end

  always #1 begin
    vout_sum = vout_sum - samples[sample_index] + model.vout;
    samples[sample_index] = model.vout;
    sample_index = (sample_index + 1) % SPAN;
    vout_mean = vout_sum / SPAN;
    vout_area = vout_area + model.vout;
    if (model.vout < vout_low) vout_low = model.vout;
    if (model.vout > vout_high) vout_high = model.vout;
  end

  // ACTIVITY
  // Dumped only from dump_start on, so the file holds the case that the test names
  string vcd_path;
  logic  dump_start = 1'b0;

  always @(posedge dump_start)
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(0, ctrl);
    end

endmodule
