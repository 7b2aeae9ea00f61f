MBARO-tank frequency pushing at 0.8 V tune over the supply range

.include spice/coils.spice
.include spice/core.spice
.include spice/mbaro_tank.spice

.param vsupply=1.8 band_msb=0 band_lsb=0 vtune=0.8 vb=1.0 vref=1.35

* SUPPLY AND TESTER SOURCES
* The bench sweeps its own supply, so it never uses the corner's vdd.
vdd vdd 0 {vsupply}
vtester vtester 0 3.3
iiref vtester iref 25u
riref vtester iref 10meg
vtune_src vtune_src 0 {vtune}
rtune vtune_src vtune 1k
vb_src vb_src 0 {vb}
rvb vb_src vb 1k
vref_src vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC INPUTS: CODE 3, the band from parameters
vhigh high_s 0 {vsupply}
ren high_s en 1k
rcode2 code2 0 1k
rcode1 high_s code1 1k
rcode0 high_s code0 1k
vband1 band1_s 0 {band_msb*vsupply}
rband1 band1_s band1 1k
vband0 band0_s 0 {band_lsb*vsupply}
rband0 band0_s band0 1k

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

* Each run starts from its own operating point with a 20 fC differential kick (5 to 10 mV), as
* the start-up bench does, so that the slow nodes start where the running bias puts them.
ikick tankn tankp pulse(0 200u 1n 20p 20p 100p 1)

.save v(tankp) v(tankn)
.control
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.8
let supplies[2] = 1.98
let freq = vector(12)
let drift = vector(12)
let worst = 0
let band = 0
while band < 4
  let msb = floor(band/2)
  let lsb = band - 2*msb
  alterparam band_msb = $&msb
  alterparam band_lsb = $&lsb
  let step = 0
  while step < 3
    let volts = supplies[step]
    alterparam vsupply = $&volts
    reset
    tran 1n 150n 0 4p
    let vdiff = v(tankp) - v(tankn)
    meas tran first when vdiff=0 rise=150
    meas tran middle when vdiff=0 rise=225
    meas tran last when vdiff=0 rise=300
    let period = (last - first)/150
    let change = ((last - middle) - (middle - first))/(middle - first)
    set tranplot = $curplot
    setplot const
    let freq[3*band + step] = 1/{$tranplot}.period
    let drift[3*band + step] = 1e6*abs({$tranplot}.change)
    let step = step + 1
  end
  let band = band + 1
end
let band = 0
while band < 4
  let low = abs(freq[3*band + 1] - freq[3*band])/0.18
  let high = abs(freq[3*band + 2] - freq[3*band + 1])/0.18
  if low > worst
    let worst = low
  end
  if high > worst
    let worst = high
  end
  let band = band + 1
end
let f_band0_mid_ghz = freq[1]/1e9
let f_band3_mid_ghz = freq[10]/1e9
let drift_ppm = vecmax(drift)
let pushing_mhz_per_v = worst/1e6
print f_band0_mid_ghz f_band3_mid_ghz drift_ppm pushing_mhz_per_v
.endc
.end
