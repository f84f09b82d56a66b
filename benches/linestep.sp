* Vieko line step: VIN 2.0 to 3.0 V in 1 us or back while regulating, VOUT precharged

.param ten=0.1u
* vin_dir comes from the row, 1 for a rising VIN and -1 for a falling one
.param vin_low=2.0 vin_high=3.0
.param vin_start={vin_dir > 0 ? vin_low : vin_high}
.param vin_stop={vin_dir > 0 ? vin_high : vin_low}
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

* load switched on with PWR_EN
Bload_a load_a 0 V = {iload} * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

.ic v(vout)=0.8

.csparam vin_start={vin_start}
.csparam vin_stop={vin_stop}

.control
save vout vin vdd ready xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring vin_src vdd_src vvin#branch vvdd#branch

* VIN RAMP
* The corner's own VIN is overridden, so the row holds the same step at every corner. The
* ramp starts 2.6 us after PWR_EN, once the dip of the load switching on has left the
* moving mean, and the run ends 3 us after the ramp, by when the mean has settled.
alter @vvin[pwl] = [ 0 $&vin_start 4u $&vin_start 5u $&vin_stop ]

* trtol stays at 1: the falling step's lowest mean lies 1.3 mV from its limit
tran 0.25n 8u 0 1n
rusage time

let phase = v(xdut.phase)
let pwr_en = v(xdut.pwr_en)
let sel = v(xdut.sel)
let cp = v(xdut.xps.cp)
let cn = v(xdut.xps.cn)
let vring = v(xdut.vring)
let pvin = -v(vin_src) * vvin#branch
let pvdd = -v(vdd_src) * vvdd#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vout phase pwr_en ready sel iload pvin pvdd vin vdd cp cn vring
.endc
.end
