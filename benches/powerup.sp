* Vieko power-up: both supply orders with EN low and the shifter latches forced on

.param ten=20u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

Vload_a load_a 0 0

* A failed operating point leaves the latches anywhere, so each one starts in the state
* that closes its switch. VIN is up and VDD absent at that point.
.ic v(vout)=0
.ic v(xdut.xls1.x)=0 v(xdut.xls1.y)={vin}
.ic v(xdut.xls3.x)=0 v(xdut.xls3.y)={vin}
.ic v(xdut.xls4.x)=0 v(xdut.xls4.y)={vin}

.control
save vout vin vdd ready xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring vin_src vdd_src vvin#branch vvdd#branch

* SUPPLY SEQUENCE
* 0 to 1.5 us     VIN first, VDD ramps in at 0.5 us
* 1.5 to 3 us     VDD lost under VIN, then VIN lost
* 3 to 4.5 us     VIN ramps with VDD absent, then VDD
* 4.5 to 6 us     VIN lost and back under VDD, the second order
let vin_level = @vvin[dc]
let vdd_level = @vvdd[dc]
alter @vvin[pwl] = [ 0 $&vin_level 1.8u $&vin_level 2u 0 3u 0 3.3u $&vin_level 4.6u $&vin_level 4.8u 0 5u 0 5.5u $&vin_level ]
alter @vvdd[pwl] = [ 0 0 0.5u 0 1u $&vdd_level 1.5u $&vdd_level 1.6u 0 3.5u 0 3.8u $&vdd_level ]

* trtol stays at 1 for the sub-nanosecond extremes of the supply edges
tran 0.25n 6u 0 1n
rusage time

* SHUTDOWN
* Both supplies up and EN low from 1 us until VDD is lost at 1.5 us
meas tran ivin_off avg vvin#branch from=1.3u to=1.5u
meas tran ivdd_off avg vvdd#branch from=1.3u to=1.5u
let shutdown_vin_ua = -1e6 * ivin_off
let shutdown_vdd_ua = -1e6 * ivdd_off
print shutdown_vin_ua shutdown_vdd_ua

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
