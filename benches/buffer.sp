MBARO-tank buffer output power at CODE 0, BAND 3 and second harmonic at CODE 7, BAND 0
.include spice/core.spice
.include spice/coils.spice

.param band0=1 band1=1 code0=0 code1=0 code2=0 vtune=0.8

.include benches/core_fixture.spice

.control
set num_threads=1
save v(tankp) v(tankn) v(loadp) v(loadn)

* OUTPUT POWER, CODE 0, BAND 3
tran 5p 150n 100n 5p
let tank = v(tankp) - v(tankn)
wrdata buffer_power.txt v(loadp) v(loadn) tank

* SECOND HARMONIC, CODE 7, BAND 0
alterparam band0 = 0
alterparam band1 = 0
alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 1
reset
tran 5p 150n 100n 5p
let tank = v(tankp) - v(tankn)
wrdata buffer_harmonic.txt v(loadp) v(loadn) tank
.endc
.end
