* Vieko drift: the sensor core's count from VREF, and against VOUT through the mux

* The command sets the temperature ahead of .control, and sweep = 0 for the cold run,
* which needs the VREF point only.
.param vout_mv=800 selref=1 sweep=1
.csparam sweep={sweep}
.option method=gear reltol=1e-4

* SUPPLIES
* VREF through the converter fixture's 100 ohm
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Vvout vout_src 0 {vout_mv*1e-3}
Rvout vout_src vout 1

* SEL AND EN
Vsel sel_src 0 {selref*vdd}
Xsel sel sel_src vdd 0 sg13g2_buf_1
Ven en_src 0 PWL(0 0 10n 0 10.1n {vdd})
Xen en en_src vdd 0 sg13g2_buf_1

* SENSOR CORE
Xmux vdd 0 vref vout sel vring sense_mux
Xring vdd 0 vring en ring ring
Xload ring_load ring vdd 0 sg13g2_inv_1

.control
save ring vdd
let window = 160e-9
let periods = 10
let settle = 30e-9
let half = 0
let count = 0

* VREF
alterparam selref = 1
reset
tran 20p 150n
let half = mean(v(vdd))/2
meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=11
let count = 2*window*periods/tper
echo "core_point vref $&count"

* VOUT SWEEP
* At 125 C and ss the ring near 0.78 V runs above 100 MHz, so ten periods fit in 150 ns.
if sweep > 0
  alterparam selref = 0
  foreach mv 780 820 860 900 940 980 1020 1060 1100
    alterparam vout_mv = $mv
    reset
    tran 20p 150n
    meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=11
    let count = 2*window*periods/tper
    echo "core_point $mv $&count"
  end
end
rusage time
.endc

.end
