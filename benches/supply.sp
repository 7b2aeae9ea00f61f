MBARO-tank supply current at the top tail code

.include spice/coils.spice
.include spice/core.spice
.include spice/mbaro_tank.spice

.param vtune=0.8 vb=1.0 vref=1.35

* SUPPLY AND TESTER SOURCES
* IREF comes from the tester's own source, so that vdd carries only the macro and its output tees.
vdd vdd 0 {vdd}
vtester vtester 0 3.3
iiref vtester iref 25u
riref vtester iref 10meg
vtune_src vtune_src 0 {vtune}
rtune vtune_src vtune 1k
vb_src vb_src 0 {vb}
rvb vb_src vb 1k
vref_src vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC INPUTS: CODE 7, BAND 2, enabled at 10 ns
ven en_s 0 pulse(0 {vdd} 10n 100p 100p 1 2)
ren en_s en 1k
vcode code_s 0 {vdd}
rcode2 code_s code2 1k
rcode1 code_s code1 1k
rcode0 code_s code0 1k
rband1 code_s band1 1k
rband0 band0 0 1k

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

* A 20 fC differential charge at the enable edge starts the tank.
ikick tankn tankp pulse(0 200u 10n 50p 50p 50p 1)

.tran 1n 200n 0 5p
.meas tran idd_avg avg i(vdd) from=150n to=200n
.meas tran idd_ma param='-idd_avg*1000'
* Peak-to-peak of one side equals the differential peak amplitude.
.meas tran tank_amp_v pp v(tankp) from=150n to=200n
.end
