// Co-simulation top of the Vieko logic, with one input and one output vector for d_cosim.
`timescale 1ps/1ps

module vieko_cosim (
  input  logic [3:0] inputs,   // ring_b, ring, en, clk
  output logic [6:0] outputs   // ready, ring_en_b, sel_b, ring_en, sel, pwr_en, phase
);

  logic phase, pwr_en, sel, ring_en, sel_b, ring_en_b, ready;

  vieko_ctrl ctrl (
    .clk(inputs[0]), .en(inputs[1]), .ring(inputs[2]), .ring_b(inputs[3]),
    .phase, .pwr_en, .sel, .ring_en, .sel_b, .ring_en_b, .ready,
    .threshold_q(), .window_count(), .calibrated(), .active_b()
  );

  assign outputs = {ready, ring_en_b, sel_b, ring_en, sel, pwr_en, phase};

  // STORED STATE
  // Benches that start mid-life give, by plusarg, the thresholds of both cores in quarter
  // counts (+threshold_a=, +threshold_b=) and the cycles from PWR_EN to the first slot
  // (+slot_in=). They are deposited once, when the first calibration ends. A deposit holds
  // until the logic next assigns the register.
  int stored_a, stored_b, slot_in;
  bit has_a, has_b, has_slot;
  logic [15:0] period_start;

  initial begin
    has_a = $value$plusargs("threshold_a=%d", stored_a);
    has_b = $value$plusargs("threshold_b=%d", stored_b);
    has_slot = $value$plusargs("slot_in=%d", slot_in);
    if (has_a || has_b || has_slot) begin
      @(posedge pwr_en);
      if (has_a) force ctrl.threshold_a = 10'(stored_a);
      if (has_b) force ctrl.threshold_b = 10'(stored_b);
      if (has_slot) begin
        period_start = 16'(-slot_in);
        force ctrl.period_low = period_start[3:0];
        force ctrl.period_high = period_start[15:4];
        force ctrl.period_on = 1'b1;
      end
      #1;
      release ctrl.threshold_a;
      release ctrl.threshold_b;
      release ctrl.period_low;
      release ctrl.period_high;
      release ctrl.period_on;
    end
  end

  // STORED THRESHOLD AT START-UP
  // With +skip_reference and +threshold_a= a bench that holds a stored code skips the start-up
  // sum on VREF: one cycle after the reset is released, core A's threshold takes the code and
  // the sequence jumps to its sixteen cycles of settling on VOUT.
  initial begin
    if ($test$plusargs("skip_reference")) begin
      if (!$value$plusargs("threshold_a=%d", stored_a)) $fatal(1, "vieko_cosim: +skip_reference needs +threshold_a=");
      @(posedge ctrl.rst_n);
      @(negedge inputs[0]);
      force ctrl.threshold_a = 10'(stored_a);
      force ctrl.state = 2'b11;
      force ctrl.timer = '0;
      #1;
      release ctrl.threshold_a;
      release ctrl.state;
      release ctrl.timer;
    end
  end

  // ACTIVITY
  initial begin
    $dumpfile("logic.vcd");
    $dumpvars(0, vieko_cosim);
  end

endmodule
