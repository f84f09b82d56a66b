`timescale 1ns/1ps

// Real-number plant with hand values, to be replaced by the fitted model.
module vieko_plant #(
  parameter real C_OUT = 10.4e-9,   // decap plus the flying capacitor's share
  parameter real STEP_NS = 0.1,
  parameter real WINDOW_NS = 160.0  // eight clock cycles
) (
  input  logic phase,
  input  logic pwr_en,
  input  logic sel,
  input  logic ring_en,
  output logic ring
);

  // CORNER VALUES
  real c_fly     = 0.40e-9;
  real tau_ns    = 7.5;    // packet settling through the switches
  real delay_ns  = 3.0;    // non-overlap, shifter and driver
  real count_ref = 70.4;   // ring counts per window at 0.80 V, both edges
  real lsb_v     = 8.0e-3; // VRING change for one count
  real vref      = 0.800;
  real loss_near = 0.094;  // packet share lost with the previous toggle one cycle back
  real loss_ns   = 18.0;   // decay of that loss with the toggle spacing

  // OPERATING POINT
  real vin   = 2.4;
  real iload = 0.5e-3;
  real vout  = 0.0;
  real ring_forced_hz = 0.0;  // overrides f(VRING) when above zero

  // STATE
  real pending = 0.0;  // charge still to settle into VOUT
  real ring_phase = 0.0;
  real ring_supply, ring_hz;
  real last_toggle_ns = -1.0e9;
  logic phase_seen = 1'b0;

  task automatic set_corner(input int corner);
    case (corner)
      0: begin
        c_fly = 0.36e-9; tau_ns = 10.0; count_ref = 41.6; lsb_v = 12.0e-3; vref = 0.798;
        loss_near = 0.24; loss_ns = 24.0;
      end
      1: begin
        c_fly = 0.40e-9; tau_ns = 7.5; count_ref = 57.75; lsb_v = 6.8e-3; vref = 0.800;
        loss_near = 0.094; loss_ns = 18.0;
      end
      default: begin
        c_fly = 0.44e-9; tau_ns = 5.0; count_ref = 108.0; lsb_v = 5.5e-3; vref = 0.802;
        loss_near = 0.06; loss_ns = 12.0;
      end
    endcase
  endtask

  task automatic restart(input real v0);
    vout = v0;
    pending = 0.0;
    ring_phase = 0.0;
    phase_seen = phase;
    last_toggle_ns = -1.0e9;
    ring = 1'b0;
  endtask

  // Counts per window rise linearly with VRING. The ring stops below 0.45 V.
  function automatic real ring_frequency(input real v);
    real count;
    if (v < 0.45) return 0.0;
    count = count_ref + ((v > 1.5 ? 1.5 : v) - 0.8) / lsb_v;
    return count / (2.0 * WINDOW_NS * 1e-9);
  endfunction

  // PACKETS
  // Each toggle is taken at the driver delay with the charge set by the voltages then.
  // Close toggles leave the flying capacitor short of its settled charge. The lost share
  // is fitted to the transistor stage with VOUT held at 0.8 V, VIN 2.0 V: 145 pC a toggle
  // at one toggle a cycle and 155 pC at one every other cycle at tt, and 5.5 mA at one a
  // cycle at slow. Fast has no transistor figure and is scaled from tt by the switch time.
  always @(phase) begin
    real spacing;
    #(delay_ns);
    if (pwr_en && phase != phase_seen) begin
      spacing = $realtime - last_toggle_ns;
      pending = pending + c_fly * (vin - 2.0 * vout)
                        * (1.0 - loss_near * $exp(-(spacing - 20.0) / loss_ns));
      last_toggle_ns = $realtime;
    end
    phase_seen = phase;
  end

  // NODE AND RING
  initial begin
    ring = 1'b0;
    forever begin
      #(STEP_NS);
      begin : node
        real moved, sink;
        moved   = pending * (STEP_NS / tau_ns);
        pending = pending - moved;
        sink    = iload * (vout >= 0.5 ? 1.0 : (vout > 0.0 ? vout / 0.5 : 0.0));
        vout    = vout + (moved - sink * STEP_NS * 1e-9) / C_OUT;
      end
      ring_supply = sel ? vref : vout;
      ring_hz = !ring_en ? 0.0 : ring_forced_hz > 0.0 ? ring_forced_hz : ring_frequency(ring_supply);
      ring_phase = ring_phase + 2.0 * ring_hz * STEP_NS * 1e-9;
      if (ring_phase >= 1.0) begin
        ring_phase = ring_phase - 1.0;
        ring = !ring;
      end
    end
  end

endmodule
