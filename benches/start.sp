* Vieko start: the operating point and the first 0.4 us after EN, from a given VOUT

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

Vload_a load_a 0 {iload}
.ic v(vout)={v0}

.control
save vout vin vdd xdut.sel xdut.xps.cp xdut.xps.cn xdut.vring xdut.ring
tran 0.25n 0.5u 0 1n
rusage time
let sel = v(xdut.sel)
let ring = v(xdut.ring)
let cp = v(xdut.xps.cp)
let cn = v(xdut.xps.cn)
let vring = v(xdut.vring)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vout sel ring vin vdd cp cn vring
.endc
.end
