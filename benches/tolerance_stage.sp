* Vieko tolerance: the power path toggling a fixed PHASE pattern from VOUT 0.8 V

* The command sets the tolerance, the maximum step and VIN ahead of .control
.param tolerance=1 max_step=1n
.csparam tolerance={tolerance}
.csparam max_step={max_step}
.csparam tstop=830n

* SOLVER
* As in the converter fixture: CP has no DC path with every switch open
.option rshunt=1e12

* SUPPLIES
* VOUT is held through 0.1 ohm instead of the decap, so every packet starts from 0.8 V and
* the source's current is the packet.
Vvin vin_src 0 {vin}
Rvin vin_src vin_pkg 0.2
Lvin vin_pkg vin 1n
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vvout vout_src 0 0.8
Rvout vout_src vout 0.1

* PHASE AND PWR_EN FROM THE DIGITAL SIDE
* Bridges as in the converter, so the deck holds XSPICE devices and ngspice treats trtol as it
* does there. PHASE starts parallel, then toggles after 20, 20, 40, 40, 80, 80, 150 and 150 ns,
* so each spacing is taken once in each direction.
Vphase phase_src 0 PWL(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd}
+ 180n {vdd} 180.1n 0 220n 0 220.1n {vdd} 300n {vdd} 300.1n 0 380n 0 380.1n {vdd}
+ 530n {vdd} 530.1n 0 680n 0 680.1n {vdd})
Ven en_src 0 {vdd}
abr_in [phase_src en_src] [phase_d pwr_en_d] bridge_in
abr_out [phase_d pwr_en_d] [phase_o pwr_en_o] bridge_out
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10e-12 fall_delay=10e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12
xbph phase phase_o vdd 0 sg13g2_inv_1
xbpe pwr_en pwr_en_o vdd 0 sg13g2_buf_1

* POWER PATH AS IN THE CONVERTER
xnov vdd 0 phase pwr_en p1 p2 nonoverlap
xls1 vdd vin 0 p1 g2 g1 level_shifter wpo=48u wno=24u wpb=32u wnb=24u
xls4 vdd vin 0 p2 g4 nc4 level_shifter wpo=64u wno=32u wpb=2u wnb=1u
xls3 vdd vin 0 p2 g3 nc3 level_shifter wpo=10u wno=24u wpb=2u wnb=1u
xps vin vout 0 g1 g2 g3 g4 power_stage

* WIRE LOADS
xwph phase 0 cparasitic c=20f
xwp1 p1 0 cparasitic c=50f
xwp2 p2 0 cparasitic c=50f
xwg1 g1 0 cparasitic c=100f
xwg2 g2 0 cparasitic c=100f
xwg3 g3 0 cparasitic c=100f
xwg4 g4 0 cparasitic c=100f

.control
save phase vin vdd xps.cp xps.cn vvout#branch vvin#branch vvdd#branch
set xtrtol = $&tolerance
tran 0.25n $&tstop 0 $&max_step
rusage all
let cp = v(xps.cp)
let cn = v(xps.cn)
let iout = vvout#branch
let ivin = -vvin#branch
let ivdd = -vvdd#branch
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt phase vin vdd cp cn iout ivin ivdd
.endc

.end
