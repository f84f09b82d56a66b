`timescale 1ns/1ps

// Real-number model of the Vieko analog part with parameters fitted from block simulations.
module vieko_model #(
  parameter real STEP_NS = 0.1,
  parameter real WINDOW_NS = 160.0,  // eight clock cycles
  parameter int  MAX_POINTS = 16
) (
  input  logic phase,
  input  logic pwr_en,
  input  logic sel,
  input  logic ring_en,
  output logic ring,
  input  logic sel_b,
  input  logic ring_en_b,
  output logic ring_b
);

  // FITTED PARAMETERS
  real c_eff_nf, tau_ns, delay_ns, c_out_nf;
  real vin_share, drive_pf, vdd_pj;
  real vref, vdd;
  int  ring_points, quiescent_points;
  real ring_volts [MAX_POINTS], ring_mhz [MAX_POINTS];
  real ring_vring_ua [MAX_POINTS], ring_vdd_ua [MAX_POINTS];
  real quiescent_vin [MAX_POINTS], quiescent_uw [MAX_POINTS], quiescent_vout_ua [MAX_POINTS];

  // RING AT OTHER TEMPERATURES
  // Curves fitted at -40 C (COLD) and 125 C (HOT) at the corner's process and VDD, read
  // when the fit wrote them
  localparam int COLD = 0, HOT = 1;
  bit  has_temperatures = 1'b0;
  real temp_c;  // C, of the corner's own curve
  real curve_c [2];
  int  curve_points [2];
  real curve_volts [2][MAX_POINTS], curve_mhz [2][MAX_POINTS];

  // OPERATING POINT
  real vin = 2.4;
  real iload = 0.0;
  real vout = 0.0;
  real ring_forced_hz = 0.0;  // overrides f(VRING) when above zero
  real temperature;           // C, the corner's own until a bench sets it

  // STATE
  real pending = 0.0;  // packet charge still to settle into VOUT
  real ring_phase = 0.0, ring_phase_b = 0.0;
  real vring, ring_hz, vring_b, ring_hz_b;
  real last_toggle_ns = -1.0e9;
  logic phase_seen = 1'b0;
  int  toggles = 0;

  // ENERGY SINCE TIME 0
  real energy_vin = 0.0;   // J
  real energy_vdd = 0.0;   // J
  real energy_quiescent = 0.0;  // J from VIN and VDD with no toggles
  real energy_out = 0.0;   // J into the load

  // PARAMETER FILE
  string params_path, line, name;
  real value;
  int  file, count;

  function automatic real lookup(input string key, input string path);
    int  fd, fields;
    string text, found_name;
    real found_value;
    bit  found;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "vieko_model: cannot open %s", path);
    found = 1'b0;
    while (!$feof(fd) && !found) begin
      text = "";
      void'($fgets(text, fd));
      if (text.len() > 0 && text[0] != "#") begin
        fields = $sscanf(text, "%s %f", found_name, found_value);
        if (fields == 2 && found_name == key) found = 1'b1;
      end
    end
    $fclose(fd);
    if (!found) $fatal(1, "vieko_model: %s has no value for %s", path, key);
    return found_value;
  endfunction

  function automatic real indexed(input string key, input int index, input string path);
    return lookup($sformatf("%s_%0d", key, index), path);
  endfunction

  function automatic bit present(input string key, input string path);
    int  fd;
    string text, found_name;
    bit  found;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "vieko_model: cannot open %s", path);
    found = 1'b0;
    while (!$feof(fd) && !found) begin
      text = "";
      void'($fgets(text, fd));
      if (text.len() > 0 && text[0] != "#" && $sscanf(text, "%s", found_name) == 1 && found_name == key)
        found = 1'b1;
    end
    $fclose(fd);
    return found;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "vieko_model: no +params=PATH");
    c_eff_nf  = lookup("c_eff_nf", params_path);
    tau_ns    = lookup("tau_ns", params_path);
    delay_ns  = lookup("delay_ns", params_path);
    c_out_nf  = lookup("c_out_nf", params_path);
    vin_share = lookup("vin_share", params_path);
    drive_pf  = lookup("drive_pf", params_path);
    vdd_pj    = lookup("vdd_pj", params_path);
    vref      = lookup("vref_v", params_path);
    vdd       = lookup("vdd_v", params_path);
    ring_points = $rtoi(lookup("ring_points", params_path));
    quiescent_points = $rtoi(lookup("quiescent_points", params_path));
    if (ring_points < 2 || ring_points > MAX_POINTS || quiescent_points < 1 || quiescent_points > MAX_POINTS)
      $fatal(1, "vieko_model: %0d ring or %0d quiescent points out of range", ring_points, quiescent_points);
    for (int k = 0; k < ring_points; k++) begin
      ring_volts[k]    = indexed("ring_volts", k, params_path);
      ring_mhz[k]      = indexed("ring_mhz", k, params_path);
      ring_vring_ua[k] = indexed("ring_vring_ua", k, params_path);
      ring_vdd_ua[k]   = indexed("ring_vdd_ua", k, params_path);
      if (k > 0 && (ring_volts[k] <= ring_volts[k - 1] || ring_mhz[k] <= ring_mhz[k - 1]))
        $fatal(1, "vieko_model: ring point %0d does not rise", k);
    end
    for (int k = 0; k < quiescent_points; k++) begin
      quiescent_vin[k]     = indexed("quiescent_vin", k, params_path);
      quiescent_uw[k]      = indexed("quiescent_uw", k, params_path);
      quiescent_vout_ua[k] = indexed("quiescent_vout_ua", k, params_path);
    end
    if (c_eff_nf <= 0.0 || tau_ns <= 0.0 || delay_ns < 0.0 || c_out_nf <= 0.0)
      $fatal(1, "vieko_model: C_eff, tau, delay or C_out out of range in %s", params_path);

    // other temperatures
    has_temperatures = present("temp_c", params_path);
    if (has_temperatures) begin
      temp_c = lookup("temp_c", params_path);
      foreach (curve_c[c]) begin
        string prefix;
        prefix = c == COLD ? "ring_cold" : "ring_hot";
        curve_c[c] = lookup({prefix, "_c"}, params_path);
        curve_points[c] = $rtoi(lookup({prefix, "_points"}, params_path));
        if (curve_points[c] < 2 || curve_points[c] > MAX_POINTS)
          $fatal(1, "vieko_model: %0d %s points out of range", curve_points[c], prefix);
        for (int k = 0; k < curve_points[c]; k++) begin
          curve_volts[c][k] = indexed({prefix, "_volts"}, k, params_path);
          curve_mhz[c][k]   = indexed({prefix, "_mhz"}, k, params_path);
          if (k > 0 && (curve_volts[c][k] <= curve_volts[c][k - 1] || curve_mhz[c][k] <= curve_mhz[c][k - 1]))
            $fatal(1, "vieko_model: %s point %0d does not rise", prefix, k);
        end
      end
      if (!(curve_c[COLD] <= temp_c && temp_c <= curve_c[HOT] && curve_c[COLD] < curve_c[HOT]))
        $fatal(1, "vieko_model: corner at %.1f C outside its curves at %.1f and %.1f C", temp_c,
               curve_c[COLD], curve_c[HOT]);
    end else
      temp_c = 0.0;
    temperature = temp_c;
  end

  // PIECEWISE-LINEAR TABLES
  localparam int RING_MHZ = 0, RING_VRING_UA = 1, RING_VDD_UA = 2;
  localparam int QUIESCENT_UW = 0, QUIESCENT_VOUT_UA = 1;

  // Held flat outside the points, except that the ring stops below its lowest point
  function automatic real ring_table(input real v, input int column);
    real x0, x1, y0, y1;
    if (v < ring_volts[0]) return 0.0;
    for (int k = 1; k < ring_points; k++)
      if (v <= ring_volts[k] || k == ring_points - 1) begin
        x0 = ring_volts[k - 1];
        x1 = ring_volts[k];
        y0 = column == RING_MHZ ? ring_mhz[k - 1] : column == RING_VRING_UA ? ring_vring_ua[k - 1] : ring_vdd_ua[k - 1];
        y1 = column == RING_MHZ ? ring_mhz[k] : column == RING_VRING_UA ? ring_vring_ua[k] : ring_vdd_ua[k];
        if (v > x1) return y1;
        return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
      end
    return 0.0;
  endfunction

  function automatic real quiescent_table(input real v, input int column);
    real x0, x1, y0, y1;
    if (quiescent_points == 1 || v <= quiescent_vin[0])
      return column == QUIESCENT_UW ? quiescent_uw[0] : quiescent_vout_ua[0];
    for (int k = 1; k < quiescent_points; k++)
      if (v <= quiescent_vin[k] || k == quiescent_points - 1) begin
        x0 = quiescent_vin[k - 1];
        x1 = quiescent_vin[k];
        y0 = column == QUIESCENT_UW ? quiescent_uw[k - 1] : quiescent_vout_ua[k - 1];
        y1 = column == QUIESCENT_UW ? quiescent_uw[k] : quiescent_vout_ua[k];
        if (v > x1) return y1;
        return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
      end
    return 0.0;
  endfunction

  function automatic real curve_table(input real v, input int c);
    int k;
    if (v < curve_volts[c][0]) return 0.0;
    for (k = 1; k < curve_points[c] - 1 && v > curve_volts[c][k]; k++);
    if (v > curve_volts[c][k]) return curve_mhz[c][k];
    return curve_mhz[c][k - 1] + (curve_mhz[c][k] - curve_mhz[c][k - 1]) * (v - curve_volts[c][k - 1])
           / (curve_volts[c][k] - curve_volts[c][k - 1]);
  endfunction

  // count per window = 2 * WINDOW_NS * f(VRING)
  // Away from the corner's own temperature f is linear in temperature between the own curve
  // and the cold or the hot one, and held at the end curves outside -40 to 125 C. The ring's
  // supply currents stay the corner's own.
  function automatic real ring_frequency(input real v);
    real own, other, weight;
    own = ring_table(v, RING_MHZ);
    if (temperature == temp_c) return 1e6 * own;
    if (!has_temperatures) $fatal(1, "vieko_model: temperature %.1f C asked of a fit with one curve", temperature);
    if (temperature < temp_c) begin
      other  = curve_table(v, COLD);
      weight = temperature <= curve_c[COLD] ? 1.0 : (temp_c - temperature) / (temp_c - curve_c[COLD]);
    end else begin
      other  = curve_table(v, HOT);
      weight = temperature >= curve_c[HOT] ? 1.0 : (temperature - temp_c) / (curve_c[HOT] - temp_c);
    end
    return 1e6 * (own + weight * (other - own));
  endfunction

  task automatic restart(input real v0);
    vout = v0;
    pending = 0.0;
    ring_phase = 0.0;
    ring_phase_b = 0.0;
    phase_seen = phase;
    last_toggle_ns = -1.0e9;
    ring = 1'b0;
    ring_b = 1'b0;
  endtask

  // PACKETS
  // dQ = C_eff (VIN - 2 VOUT)(1 - exp(-t / tau)), t the spacing from the toggle before,
  // taken after the path's delay and settling into VOUT with tau
  always @(phase) begin
    real spacing, packet;
    #(delay_ns);
    if (pwr_en && phase != phase_seen) begin
      spacing = $realtime - last_toggle_ns;
      packet  = c_eff_nf * 1e-9 * (vin - 2.0 * vout) * (1.0 - $exp(-spacing / tau_ns));
      pending = pending + packet;
      energy_vin = energy_vin + vin * (vin_share * packet + drive_pf * 1e-12 * vin);
      energy_vdd = energy_vdd + vdd_pj * 1e-12;
      last_toggle_ns = $realtime;
      toggles++;
    end
    phase_seen = phase;
  end

  // NODE AND RINGS
  // dVOUT/dt = (I_packet - I_load) / C_out, the load falling linearly to zero below 0.5 V.
  // The two cores are drawn alike and share one fitted curve.
  initial begin
    real settle;
    ring = 1'b0;
    ring_b = 1'b0;
    #0;
    settle = 1.0 - $exp(-STEP_NS / tau_ns);
    forever begin
      #(STEP_NS);
      begin : node
        real moved, load, sink, ring_sink, dt;
        dt = STEP_NS * 1e-9;
        vring = sel ? vref : vout;
        vring_b = sel_b ? vref : vout;
        ring_hz = !ring_en ? 0.0 : ring_forced_hz > 0.0 ? ring_forced_hz : ring_frequency(vring);
        ring_hz_b = !ring_en_b ? 0.0 : ring_forced_hz > 0.0 ? ring_forced_hz : ring_frequency(vring_b);
        ring_sink = (ring_en && !sel && ring_hz > 0.0 ? 1e-6 * ring_table(vout, RING_VRING_UA) : 0.0)
                  + (ring_en_b && !sel_b && ring_hz_b > 0.0 ? 1e-6 * ring_table(vout, RING_VRING_UA) : 0.0);
        moved   = pending * settle;
        pending = pending - moved;
        load    = iload * (vout >= 0.5 ? 1.0 : (vout > 0.0 ? vout / 0.5 : 0.0));
        sink    = load + ring_sink + 1e-6 * quiescent_table(vin, QUIESCENT_VOUT_UA);
        energy_out = energy_out + vout * load * dt;
        if (pwr_en) energy_quiescent = energy_quiescent + 1e-6 * quiescent_table(vin, QUIESCENT_UW) * dt;
        if (ring_en && ring_hz > 0.0) energy_vdd = energy_vdd + vdd * 1e-6 * ring_table(vring, RING_VDD_UA) * dt;
        if (ring_en_b && ring_hz_b > 0.0) energy_vdd = energy_vdd + vdd * 1e-6 * ring_table(vring_b, RING_VDD_UA) * dt;
        vout    = vout + (moved - sink * dt) / (c_out_nf * 1e-9);
      end
      ring_phase = ring_phase + 2.0 * ring_hz * STEP_NS * 1e-9;
      if (ring_phase >= 1.0) begin
        ring_phase = ring_phase - 1.0;
        ring = !ring;
      end
      ring_phase_b = ring_phase_b + 2.0 * ring_hz_b * STEP_NS * 1e-9;
      if (ring_phase_b >= 1.0) begin
        ring_phase_b = ring_phase_b - 1.0;
        ring_b = !ring_b;
      end
    end
  end

endmodule
