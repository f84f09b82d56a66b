* Vieko tolerance: the sensor core counting ring edges through its bridge at a held VRING

* The command sets the tolerance, the maximum step and the held level ahead of .control
.param tolerance=1 max_step=1n vring_held=0.8
.csparam tolerance={tolerance}
.csparam max_step={max_step}
.csparam tstop=1.75u

.option rshunt=1e12

* SUPPLIES
* VREF and VDD as in the converter fixture. VOUT is held through 0.1 ohm instead of the decap,
* because the mux draws microamperes and the level must not move between settings.
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Vvout vout_src 0 {vring_held}
Rvout vout_src vout 0.1

* SEL AND RING_EN FROM THE DIGITAL SIDE
* SEL low puts VOUT on VRING; the ring starts at 20 ns
Vsel sel_src 0 0
Vring_en ring_en_src 0 PWL(0 0 20n 0 20.1n {vdd})
abr_in [sel_src ring_en_src] [sel_d ring_en_d] bridge_in
abr_out [sel_d ring_en_d] [sel_o ring_en_o] bridge_out
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10e-12 fall_delay=10e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12
xbse sel sel_o vdd 0 sg13g2_buf_1
xbre ring_en ring_en_o vdd 0 sg13g2_buf_1

* SENSOR CORE AS IN THE CONVERTER
xmux vdd 0 vref vout sel vring sense_mux
xring vdd 0 vring ring_en ring ring

* RING INTO THE COUNTER'S BRIDGE
* The digital ring comes back through a DAC bridge, so its edges can be counted from the record
xrl ringb ring vdd 0 sg13g2_inv_1
abr_ring [ringb] [ring_d] bridge_in
abr_count [ring_d] [ring_count] bridge_out

* WIRE LOADS
xwsl sel 0 cparasitic c=20f
xwrg ring 0 cparasitic c=10f

.control
save ring_count vring vdd
set xtrtol = $&tolerance
tran 0.25n $&tstop 0 $&max_step
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt ring_count vring vdd
.endc

.end
