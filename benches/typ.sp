* Vieko at typical: enable, calibration, start-up at LOAD, then 0.5 mA, 4 mA and LOAD

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
* The product sequence, core B's first slot at READY included
.model vieko_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vieko_cosim.vvp"]

* LOAD PROFILE
* LOAD from the start, then 0.5 mA at 4.5 us, 4 mA at 9.5 us and LOAD at 12.5 us, 10 ns edges.
* The 0.5 mA segment is 5 us long, because one toggle comes only every 0.65 to 0.8 us there,
* and its window needs whole periods over 1.5 us, starting 1 us into the segment. With 4 us
* the last four toggles held only one whole period of 1.34 us.
Vload_a load_a 0 PWL(0 {iload} 4.5u {iload} 4.51u 0.5m 9.5u 0.5m 9.51u 4m 12.5u 4m 12.51u {iload})

.ic v(vout)=0

.control
save vout vin vdd ready xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring xdut.ring vin_src vdd_src vvin#branch vvdd#branch
* trtol stays at 1: at 3 the count's change exceeds a tenth of the row's margin
tran 0.25n 15.5u 0 1n
rusage time

let phase = v(xdut.phase)
let pwr_en = v(xdut.pwr_en)
let sel = v(xdut.sel)
let ring = v(xdut.ring)
let cp = v(xdut.xps.cp)
let cn = v(xdut.xps.cn)
let vring = v(xdut.vring)
let pvin = -v(vin_src) * vvin#branch
let pvdd = -v(vdd_src) * vvdd#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vout phase pwr_en ready sel iload pvin pvdd vin vdd cp cn vring ring
.endc
.end
