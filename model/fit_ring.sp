* Vieko model fit: ring frequency and supply currents against VRING through the sense mux

.option method=gear reltol=1e-4

* SUPPLIES
* The swept source takes the mux's VOUT input, so f(VRING) includes the mux path that
* calibration through VREF shares.
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vvring vout 0 0.8

* SEL LOW AND EN AFTER 10 NS
Xsel sel 0 vdd 0 sg13g2_buf_1
Ven en_src 0 PWL(0 0 10n 0 10.1n {vdd})
Xen en en_src vdd 0 sg13g2_buf_1

* SENSOR CORE
Xmux vdd 0 vref vout sel vring sense_mux
Xring vdd 0 vring en ring ring
Xload ring_load ring vdd 0 sg13g2_inv_1

.control
save ring vdd vvring#branch vvdd#branch
let half = 0
let settle = 30n
let periods = 4
let run = 0
let span = 0
let tstep = 0
let freq = 0
let ivring = 0
let ivdd = 0

* LOWEST POINT
* At ss and cold the ring near 0.45 V runs near 7 MHz, so four periods are timed from 200 ns.
alter vvring dc = 0.45
tran 100p 1.2u
let half = mean(v(vdd))/2
meas tran tper trig v(ring) val=$&half td=200n rise=1 targ v(ring) val=$&half td=200n rise=5
meas tran tend when v(ring)=$&half td=200n rise=5
meas tran iring avg vvring#branch from=200n to=$&tend
meas tran isupply avg vvdd#branch from=200n to=$&tend
let freq = 4/tper
let ivring = -iring
let ivdd = -isupply
echo "ring_point 450 $&freq $&ivring $&ivdd"
let span = 1.25*tper/4

* REMAINING POINTS
* Each point runs for 1.25 times the previous, slower point's period.
foreach mv 550 650 720 780 800 820 840 1200 1500
  let run = settle + (periods + 1)*span
  let volts = $mv*1e-3
  alter vvring dc = $&volts
  let tstep = span/100
  tran $&tstep $&run
  meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=5
  meas tran tend when v(ring)=$&half td=$&settle rise=5
  meas tran iring avg vvring#branch from=$&settle to=$&tend
  meas tran isupply avg vvdd#branch from=$&settle to=$&tend
  let freq = periods/tper
  let ivring = -iring
  let ivdd = -isupply
  echo "ring_point $mv $&freq $&ivring $&ivdd"
  let span = 1.25*tper/periods
end

* OTHER TEMPERATURES
* Every point again at -40 C and 125 C, at the corner's process and VDD. The two highest stay,
* because a curve held flat above the band would never give a hot ring the count of a cold
* threshold.
foreach celsius -40 125
  option temp=$celsius
  alter vvring dc = 0.45
  tran 100p 1.2u
  meas tran tper trig v(ring) val=$&half td=200n rise=1 targ v(ring) val=$&half td=200n rise=5
  meas tran tend when v(ring)=$&half td=200n rise=5
  meas tran iring avg vvring#branch from=200n to=$&tend
  meas tran isupply avg vvdd#branch from=200n to=$&tend
  let freq = 4/tper
  let ivring = -iring
  let ivdd = -isupply
  echo "ring_temp_point $celsius 450 $&freq $&ivring $&ivdd"
  let span = 1.25*tper/4
  foreach mv 550 650 720 780 800 820 840 1200 1500
    let run = settle + (periods + 1)*span
    let volts = $mv*1e-3
    alter vvring dc = $&volts
    let tstep = span/100
    tran $&tstep $&run
    meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=5
    meas tran tend when v(ring)=$&half td=$&settle rise=5
    meas tran iring avg vvring#branch from=$&settle to=$&tend
    meas tran isupply avg vvdd#branch from=$&settle to=$&tend
    let freq = periods/tper
    let ivring = -iring
    let ivdd = -isupply
    echo "ring_temp_point $celsius $mv $&freq $&ivring $&ivdd"
    let span = 1.25*tper/periods
  end
end
rusage time
.endc

.end
