* Vieko start-up with VIN arriving 2 us after EN, VOUT from 0 V with the load on

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

* VIN ramps in from 2.1 to 2.6 us, after calibration, once PWR_EN has released the toggles
.csparam vin_level={vin}
.control
alter @vvin[dc] = 0
alter @vvin[pwl] = [ 0 0 2.1u 0 2.6u $&vin_level ]
.endc

.include $ROOT/benches/startup.inc
.end
