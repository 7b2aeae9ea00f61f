* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 25u
riref vdd iref 1meg
vtune vtune_src 0 {vtune}
rtune vtune_src vtune 1k

* LOGIC INPUTS
ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren en_src en 1k
vcode0 code0_src 0 pulse({code0*vdd} {code0*vdd} 0 100p 100p 1 2)
rcode0 code0_src code0 1k
vcode1 code1_src 0 pulse({code1*vdd} {code1*vdd} 0 100p 100p 1 2)
rcode1 code1_src code1 1k
vcode2 code2_src 0 pulse({code2*vdd} {code2*vdd} 0 100p 100p 1 2)
rcode2 code2_src code2 1k
vband0 band0_src 0 pulse({band0*vdd} {band0*vdd} 0 100p 100p 1 2)
rband0 band0_src band0 1k
vband1 band1_src 0 pulse({band1*vdd} {band1*vdd} 0 100p 100p 1 2)
rband1 band1_src band1 1k

* CORE
xcore tankp tankn cs td vtune band0 band1 code0 code1 code2 en iref nbias vdd 0 core

* Imbalance of about 12 mV differential at the enable edge
ikick tankp tankn pulse(0 0.1m 1n 100p 100p 100p 1)

* TANK LOADS
* The buffer, detector and comparator are the schematic's wherever the configuration does not
* list them, so that a drawn core sees the same loads.
.include build/xschem/buffer.spice
.include build/xschem/detector.spice
.include build/xschem/comparator.spice
* The buffer drives its bias tees, pads and 50 ohm loads, and the detector its comparator.
xbuffer tankp tankn outp outn nbias en vdd 0 buffer
cpadp outp 0 0.3p
lteep vdd outp 100n
cdcp outp loadp 50p
rloadp loadp 0 50
cpadn outn 0 0.3p
lteen vdd outn 100n
cdcn outn loadn 50p
rloadn loadn 0 50
vb vb_src 0 1.0
rvb vb_src vb 1k
vref vref_src 0 1.35
rvref vref_src vref 1k
xdetector tankp tankn vb vref det dref dth nbias vdd 0 detector
* Tap routing and the bottom plates of the schematic blocks' tank MIMs, as in the macro
cwire_tap_p tankp 0 84f
cwire_tap_n tankn 0 84f
xcomparator det dth flag nbias vdd 0 comparator
cflag flag 0 10f
