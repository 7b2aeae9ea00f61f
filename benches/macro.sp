MBARO-tank macro with its sequencer: output power, second harmonic, flag code search

.include spice/coils.spice
.include spice/core.spice
.include spice/mbaro_tank.spice

.param vtune=0.8 vtune_low=0.2 vb=1.0
* The tester's VREF source spans VB + 0.15 V to VB + 0.45 V in 256 steps, set by its own search.
.param threshold_low=0.15 threshold_span=0.3

* SUPPLY AND TESTER SOURCES
vdd vdd 0 {vdd}
iiref vdd iref 25u
riref vdd iref 10meg
* VTUNE steps to the bottom of its range for a second power window at CODE 0, BAND 3,
* the smallest tank amplitude, and is back at {vtune} at the band change. The window opens
* 100 ns after the step, because VTUNE settles through the varactor bias with a 13 ns time constant.
vtune_src vtune_src 0 pwl(0 {vtune} 160n {vtune} 161n {vtune_low} 359n {vtune_low} 360n {vtune})
rtune vtune_src vtune 1k
vb_src vb_src 0 {vb}
rvb vb_src vb 1k
bvref vref_src 0 v = {vb + threshold_low} + {threshold_span/256}*(128*v(th7) + 64*v(th6) + 32*v(th5)
+ + 16*v(th4) + 8*v(th3) + 4*v(th2) + 2*v(th1) + v(th0))
rvref vref_src vref 1k

* MACRO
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

* START-UP KICK
* A 20 fC differential charge at the enable edge breaks the symmetry of the tank.
ikick tankn tankp pulse(0 200u 20n 50p 50p 50p 1)

* SEQUENCER AND TESTER IN ICARUS
aflag [flag] [flag_d] flagadc
.model flagadc adc_bridge(in_low={vdd/2 - 0.1} in_high={vdd/2 + 0.1} rise_delay=100p fall_delay=100p)
atester [flag_d] [th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d en_d band1_d band0_d code2_d code1_d code0_d sdo_d done_d
+ fc2_d fc1_d fc0_d fseen_d r2_d r1_d r0_d found_d early_d fin_d] tester
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_tester.vvp"]

* Logic drivers into the macro: 100 ps edges and 1 kohm of source resistance.
adrive [en_d band1_d band0_d code2_d code1_d code0_d] [en_s band1_s band0_s code2_s code1_s code0_s] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
ren en_s en 1k
rband1 band1_s band1 1k
rband0 band0_s band0 1k
rcode2 code2_s code2 1k
rcode1 code1_s code1 1k
rcode0 code0_s code0 1k

* Tester threshold code and observations as 0/1 V levels.
athreshold [th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d] [th7 th6 th5 th4 th3 th2 th1 th0] observe
rth7 th7 0 1meg
rth6 th6 0 1meg
rth5 th5 0 1meg
rth4 th4 0 1meg
rth3 th3 0 1meg
rth2 th2 0 1meg
rth1 th1 0 1meg
rth0 th0 0 1meg
aobserve [sdo_d done_d fc2_d fc1_d fc0_d fseen_d r2_d r1_d r0_d found_d early_d fin_d]
+ [sdo done fc2 fc1 fc0 fseen r2 r1 r0 found early fin] observe
.model observe dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
robs_sdo sdo 0 1meg
robs_done done 0 1meg
robs_fc2 fc2 0 1meg
robs_fc1 fc1 0 1meg
robs_fc0 fc0 0 1meg
robs_fseen fseen 0 1meg
robs_r2 r2 0 1meg
robs_r1 r1 0 1meg
robs_r0 r0 0 1meg
robs_found found 0 1meg
robs_early early 0 1meg
robs_fin fin 0 1meg

.save v(vref) v(vb) v(tankp) v(tankn) v(cs) v(xdut.xactive.xcore.xvaractor.vgp) v(xdut.xactive.xcore.xvaractor.vgn) v(loadp) v(loadn) v(det) v(dref) v(flag) v(code2) v(code1) v(code0)
+ v(sdo) v(done) v(fc2) v(fc1) v(fc0) v(fseen) v(r2) v(r1) v(r0) v(found) v(early) v(fin)

.control
tran 1n 4.65u 0 6p

* RF windows: output power at CODE 0 BAND 3 at both VTUNE levels, second harmonic at CODE 7 BAND 0
let index = vector(length(time))
meas tran ipa find index at=60n
meas tran ipb find index at=159n
meas tran ila find index at=260n
meas tran ilb find index at=359n
meas tran iha find index at=460n
meas tran ihb find index at=559n
let power_first = floor(ipa)
let power_last = floor(ipb)
let low_first = floor(ila)
let low_last = floor(ilb)
let harmonic_first = floor(iha)
let harmonic_last = floor(ihb)
setplot new
let t = tran1.time[tran1.power_first,tran1.power_last]
let loadp = tran1.v(loadp)[tran1.power_first,tran1.power_last]
let loadn = tran1.v(loadn)[tran1.power_first,tran1.power_last]
let tank = tran1.v(tankp)[tran1.power_first,tran1.power_last] - tran1.v(tankn)[tran1.power_first,tran1.power_last]
setscale t
wrdata macro_power.txt loadp loadn tank
setplot new
let t = tran1.time[tran1.low_first,tran1.low_last]
let loadp = tran1.v(loadp)[tran1.low_first,tran1.low_last]
let loadn = tran1.v(loadn)[tran1.low_first,tran1.low_last]
let tank = tran1.v(tankp)[tran1.low_first,tran1.low_last] - tran1.v(tankn)[tran1.low_first,tran1.low_last]
setscale t
wrdata macro_power_low.txt loadp loadn tank
setplot new
let t = tran1.time[tran1.harmonic_first,tran1.harmonic_last]
let loadp = tran1.v(loadp)[tran1.harmonic_first,tran1.harmonic_last]
let loadn = tran1.v(loadn)[tran1.harmonic_first,tran1.harmonic_last]
let tank = tran1.v(tankp)[tran1.harmonic_first,tran1.harmonic_last] - tran1.v(tankn)[tran1.harmonic_first,tran1.harmonic_last]
setscale t
wrdata macro_harmonic.txt loadp loadn tank

* Device stress at CODE 7, BAND 0: tank nodes, common source and varactor gates
setplot new
let t = tran1.time[tran1.harmonic_first,tran1.harmonic_last]
let tankp = tran1.v(tankp)[tran1.harmonic_first,tran1.harmonic_last]
let tankn = tran1.v(tankn)[tran1.harmonic_first,tran1.harmonic_last]
let cs = tran1.v(cs)[tran1.harmonic_first,tran1.harmonic_last]
let vgp = tran1.v(xdut.xactive.xcore.xvaractor.vgp)[tran1.harmonic_first,tran1.harmonic_last]
let vgn = tran1.v(xdut.xactive.xcore.xvaractor.vgn)[tran1.harmonic_first,tran1.harmonic_last]
setscale t
wrdata macro_stress.txt tankp tankn cs vgp vgn

* Slow record of the search, 1 ns a point
setplot tran1
linearize v(det) v(dref) v(flag) v(code2) v(code1) v(code0) v(sdo) v(done) v(fc2) v(fc1) v(fc0) v(fseen) v(r2) v(r1) v(r0) v(found) v(early) v(fin)
wrdata macro_search.txt v(det) v(dref) v(flag) v(code2) v(code1) v(code0) v(sdo) v(done) v(fc2) v(fc1) v(fc0) v(fseen) v(r2) v(r1) v(r0) v(found) v(early) v(fin)
setplot tran1
let threshold = v(vref) - v(vb)
meas tran threshold_v find threshold at=4.64u
.endc

.end
