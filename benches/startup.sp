* Vieko start-up: VOUT from 0 V with the load on, EN at 0.1 us

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc
.include $ROOT/benches/startup.inc
.end
