* vieko
* The benches define the logic's model, vieko_logic (d_cosim), because its path is the run's.
.subckt vieko VIN VDD VSS VREF CLK EN VOUT READY

* LOGIC
abr_in [CLK EN RINGB RINGB_B] [clk_d en_d ring_d ring_b_d] bridge_in
* d_cosim maps its lists most significant bit first: inputs = {ring_b, ring, en, clk}
acosim [ring_b_d ring_d en_d clk_d] [ready_d ring_en_b_d sel_b_d ring_en_d sel_d pwr_en_d phase_d] vieko_logic
abr_out [phase_d pwr_en_d sel_d ring_en_d sel_b_d ring_en_b_d ready_d]
+ [phase_o pwr_en_o sel_o ring_en_o sel_b_o ring_en_b_o ready_o] bridge_out
* One threshold and no dead band. Between two thresholds the bridge sends x, and Icarus takes
* 0 to x and x to 1 as two edges, so the ring was counted twice and CLK ticked twice.
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10e-12 fall_delay=10e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12

* logic outputs enter the analog netlist through kit buffers
* PHASE is inverted, so the first state after PWR_EN is parallel. A flying capacitor that leaked
* up to VIN while idle then discharges into VOUT, instead of lifting CP to VIN + VOUT.
xbph PHASE phase_o VDD VSS sg13g2_inv_1
xbpe PWR_EN pwr_en_o VDD VSS sg13g2_buf_1
xbse SEL sel_o VDD VSS sg13g2_buf_1
xbre RING_EN ring_en_o VDD VSS sg13g2_buf_1
xbsb SEL_B sel_b_o VDD VSS sg13g2_buf_1
xbrb RING_EN_B ring_en_b_o VDD VSS sg13g2_buf_1
xbrd READY ready_o VDD VSS sg13g2_buf_1
* RING of each core into the counters through its standard-cell load
xrl RINGB RING VDD VSS sg13g2_inv_1
xrlb RINGB_B RING_B VDD VSS sg13g2_inv_1

* POWER PATH
xnov VDD VSS PHASE PWR_EN P1 P2 nonoverlap
* Final drivers scale with the switch gates, so every switch edge takes about 1 ns.
* S3 has a weak final pull-up, so it turns on after S4 and slowly. That holds CN above -0.3 V
* from VOUT 0 V at VIN 3.0 V, while a stronger one costs no capability at ss and 125 C.
xls1 VDD VIN VSS P1 G2 G1 level_shifter wpo=48u wno=24u wpb=32u wnb=24u
xls4 VDD VIN VSS P2 G4 NC4 level_shifter wpo=64u wno=32u wpb=2u wnb=1u
xls3 VDD VIN VSS P2 G3 NC3 level_shifter wpo=10u wno=24u wpb=2u wnb=1u
xps VIN VOUT VSS G1 G2 G3 G4 power_stage
xdec VOUT VSS vout_decap

* SENSOR CORES
* Two drawn cores take turns: one senses VOUT for the loop while the other is calibrated on VREF
xmux VDD VSS VREF VOUT SEL VRING sense_mux
xring VDD VSS VRING RING_EN RING ring
xmuxb VDD VSS VREF VOUT SEL_B VRING_B sense_mux
xringb VDD VSS VRING_B RING_EN_B RING_B ring

* WIRE LOADS
xwph PHASE VSS cparasitic c=20f
xwp1 P1 VSS cparasitic c=50f
xwp2 P2 VSS cparasitic c=50f
xwg1 G1 VSS cparasitic c=100f
xwg2 G2 VSS cparasitic c=100f
xwg3 G3 VSS cparasitic c=100f
xwg4 G4 VSS cparasitic c=100f
xwsl SEL VSS cparasitic c=20f
xwrg RING VSS cparasitic c=10f
xwslb SEL_B VSS cparasitic c=20f
xwrgb RING_B VSS cparasitic c=10f
.ends vieko
