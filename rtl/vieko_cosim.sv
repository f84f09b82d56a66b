// Co-simulation top of the Vieko logic, with one input and one output vector for d_cosim.
`timescale 1ps/1ps

module vieko_cosim (
  input  logic [2:0] inputs,   // ring, en, clk
  output logic [4:0] outputs   // ready, ring_en, sel, pwr_en, phase
);

  logic phase, pwr_en, sel, ring_en, ready;

  vieko_ctrl ctrl (
    .clk(inputs[0]), .en(inputs[1]), .ring(inputs[2]),
    .phase, .pwr_en, .sel, .ring_en, .ready,
    .threshold_q(), .window_count(), .calibrated()
  );

  assign outputs = {ready, ring_en, sel, pwr_en, phase};

  // ACTIVITY
  initial begin
    $dumpfile("logic.vcd");
    $dumpvars(0, vieko_cosim);
  end

endmodule
