current_design vieko_ctrl

# CLOCKS
# RING and RING_B, one a sensor core, at the ring's highest speed, 606 MHz at VRING 1.5 V,
# fast. The rising and falling edges of each clock one Gray counter, and no path runs from
# one edge to the other, so the duty cycle does not enter the timing. The clock gates of the
# cores and of the slot timers are the kit's sg13g2_lgcp_1, whose Liberty carries the gating
# check, so the gated clocks need no constraint of their own.
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name ring -period 1.65 [get_ports ring]
create_clock -name ring_b -period 1.65 [get_ports ring_b]
set_clock_uncertainty 0.05 [all_clocks]

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every port meets a kit buffer in the analog top
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# CLOCK DOMAIN CROSSING
# The Gray counts are sampled on CLK. Each count moves once per ring period, so its bits must
# reach the samples within one ring period of each other. The data path is bounded by that
# period without clock latency, and the hold check is dropped because the edges are unrelated.
# The exceptions name registers, not the clock, because OpenSTA drops the pulse-width checks
# of a clock that an exception starts from.
set clk_registers [all_registers -clock clk]
foreach ring_clock {ring ring_b} {
  set ring_registers [all_registers -clock $ring_clock]
  set_max_delay 1.65 -ignore_clock_latency -from $ring_registers -to $clk_registers
  set_false_path -hold -from $ring_registers -to $clk_registers
}

# RESET
# EN is asynchronous to both clocks. It is released into CLK through the synchroniser, and
# the ring counters may leave reset on any ring edge. The reset tree is bounded by one ring
# period, and removal is not checked.
set_max_delay 1.65 -from [get_ports en]
set_false_path -hold -from [get_ports en]
