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
let settle = 30e-9
let periods = 5
let half = 0
let count = 0
let span = 0
let run = 0

* VREF
* ss at 125 C is the slowest ring here, near 125 MHz, so five periods end by 70 ns.
alterparam selref = 1
reset
tran 20p 80n
let half = mean(v(vdd))/2
meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=6
let count = 2*window*periods/tper
echo "core_point vref $&count"

* VOUT SWEEP
* Each run is 1.25 times the previous, slower point's period long. The count is nearly straight
* in VOUT and only places the precharge, so three points 150 mV apart and 50 ps steps, which
* read about 0.1 % low, place the held level within about 2 mV.
if sweep > 0
  let span = 1.25*tper/periods
  alterparam selref = 0
  foreach mv 800 950 1100
    let run = settle + (periods + 1)*span
    alterparam vout_mv = $mv
    reset
    tran 50p $&run
    meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=6
    let count = 2*window*periods/tper
    echo "core_point $mv $&count"
    let span = 1.25*tper/periods
  end
end
.endc

.end
