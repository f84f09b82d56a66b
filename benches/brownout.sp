* Vieko VDD collapse while regulating at 4 mA from VIN 3.0 V

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

* load on at PWR_EN, as in the regulation bench
Bload_a load_a 0 V = {iload} * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

.ic v(vout)=0.8

.control
save vout vin vdd ready xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring vin_src vdd_src vvin#branch vvdd#branch
save xdut.g1 xdut.g2 xdut.g3 xdut.g4

* VDD falls at 3.5 us, after calibration and 2 us of regulation, and is back at 4.4 us
let vdd_level = @vvdd[dc]
alter @vvdd[pwl] = [ 0 $&vdd_level 3.5u $&vdd_level 3.8u 0 4.1u 0 4.4u $&vdd_level ]

* trtol stays at 1 for the sub-nanosecond extremes of the supply edges
tran 0.25n 5u 0 1n
rusage time

* OVERLAP
* The gate drive that the series and the parallel pair have at the same time,
* min(VIN - G1, G2 - VOUT, G3 - VOUT, G4). Below the sg13_hv threshold the two pairs
* never conduct together.
let ivin_ma = -1e3 * vvin#branch
let series = (v(vin) - v(xdut.g1) + v(xdut.g2) - v(vout) - abs(v(vin) - v(xdut.g1) - v(xdut.g2) + v(vout))) / 2
let parallel = (v(xdut.g3) - v(vout) + v(xdut.g4) - abs(v(xdut.g3) - v(vout) - v(xdut.g4))) / 2
let overlap_mv = 1e3 * (series + parallel - abs(series - parallel)) / 2
meas tran regulating_ivin_max_ma max ivin_ma from=2.6u to=3.5u
meas tran collapse_ivin_max_ma max ivin_ma from=3.5u to=4.4u
meas tran collapse_overlap_mv max overlap_mv from=3.5u to=4.4u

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
