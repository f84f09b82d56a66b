* Vieko regulation: calibration with VOUT precharged, then regulation at a fixed load

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

* load switched on with PWR_EN
Bload_a load_a 0 V = {iload} * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

* The flying capacitor starts at its parallel-state voltage, so PWR_EN adds no packet and the
* light-load loop does not first unwind a 30 to 60 mV step.
.ic v(vout)=0.8 v(xdut.xps.cp)=0.8 v(xdut.xps.cn)=0

* The window holds whole toggle periods over at least 3 us, so each half is a 1.5 us mean. At
* 0.5 mA and VIN 3.0 V one toggle period is up to 2.5 us (fast), and at VIN 2.0 V the light-load
* loop creeps up by about 10 mV over the first 8 us (slow), so light-load runs last 10.5 us. From
* 1 mA up the loop settles within a microsecond and 6.5 us leave dozens of periods.
.csparam tstop={iload < 1m ? 10.5u : 6.5u}

.control
save vout vin vdd ready xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring vin_src vdd_src vvin#branch vvdd#branch
* trtol stays at the XSPICE default of 1: at 3 the ring's count moves by more than a tenth of the
* mean row's margin on the open-loop pieces (Integration tolerance)
tran 0.25n $&tstop 0 1n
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
