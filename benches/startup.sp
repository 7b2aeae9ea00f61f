MBARO-tank start-up from enable at CODE 0, BAND 3

.include spice/coils.spice
.include spice/core.spice
.include spice/mbaro_tank.spice

.param vtune=0.8 vb=1.0 vref=1.35 t_enable=20n
* The kick is sized for a 10 mV differential step of the BAND 3 tank at the slow corner.
.param kick_charge=39f

* SUPPLY AND TESTER SOURCES
vdd vdd 0 {vdd}
iiref vdd iref 25u
riref vdd iref 10meg
vtune_src vtune_src 0 {vtune}
rtune vtune_src vtune 1k
vb_src vb_src 0 {vb}
rvb vb_src vb 1k
vref_src vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC INPUTS: CODE 0, BAND 3, EN from a 100 ps edge through 1 kohm
ven en_s 0 pulse(0 {vdd} {t_enable} 100p 100p 1 2)
ren en_s en 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
vband band_s 0 {vdd}
rband1 band_s band1 1k
rband0 band_s band0 1k

xdut vdd 0 vtune band0 band1 code0 code1 code2 en iref vb vref
+ outp outn det dref flag tankp tankn cs td mbaro_tank

* OUTPUT LOADS: BIAS TEES, PADS, 50 OHM
cpadp outp 0 0.3p
lteep vdd outp 100n
cdcp outp loadp 50p
rloadp loadp 0 50
cpadn outn 0 0.3p
lteen vdd outn 100n
cdcn outn loadn 50p
rloadn loadn 0 50

* IMBALANCE AT THE ENABLE EDGE
* A 100 ps square of differential current, centred on the 50% point of EN.
ikick tankn tankp pulse(0 {kick_charge/100p} {t_enable} 1p 1p 100p 1)

.save v(tankp) v(tankn) v(en)
.control
tran 1n 400n 0 5p
let diff = v(tankp) - v(tankn)
meas tran imbalance_v max diff from=20n to=20.4n
let imbalance_mv = imbalance_v*1000
print imbalance_mv
wrdata startup.txt diff v(en)
.endc
.end
