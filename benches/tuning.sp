MBARO-tank core tuning range over four bands
.include spice/core.spice
.include spice/coils.spice

.param band0=0 band1=0 code0=1 code1=1 code2=1 vtune=0.2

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
xcomparator det dth flag nbias vdd 0 comparator
cflag flag 0 10f

.control
set num_threads=1
save v(tankp) v(tankn) v(cs) v(td)
set flist = ( )
set nfail = 0

* BAND SWEEP
* Runs 0 to 7 take BAND 0 to 3 at VTUNE 0.2 and 1.4 V. BAND 0 at 0.2 V runs at CODE 7,
* where the swing partly inverts the varactors, and every other run at CODE 3.
foreach run 0 1 2 3 4 5 6 7
  let band = floor($run / 2)
  let bit1 = floor($run / 4)
  let bit0 = band - 2 * bit1
  let high = $run - 2 * band
  let tune = 0.2 + 1.2 * high
  let msb = 0
  if $run = 0
    let msb = 1
  end
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam vtune = $&tune
  alterparam code2 = $&msb
  echo "run $run is BAND $&band at VTUNE $&tune V"

  reset
  tran 5p 60n 0 5p

  let vdiff = v(tankp) - v(tankn)

  * Forty periods from interpolated zero crossings after the amplitude has settled
  let t_first = -1
  let t_last = -1
  let v_max = -1
  let v_min = 1
  meas tran t_first when vdiff=0 td=30n cross=1
  meas tran t_last when vdiff=0 td=30n cross=81
  meas tran v_max max vdiff from=50n to=60n
  meas tran v_min min vdiff from=50n to=60n
  if t_first < 0 | t_last < 0 | v_max < 0 | v_min > 0
    echo "measure failed in run $run"
    set nfail = 1
  end
  let freq = 40 / (t_last - t_first) / 1e9
  let amp = (v_max - v_min) / 2
  meas tran vcs avg v(cs) from=50n to=60n
  meas tran vtd avg v(td) from=50n to=60n
  echo "f_ghz_run$run = $&freq"
  echo "amp_v_run$run = $&amp"
  echo "cs_v_run$run = $&vcs"
  echo "td_v_run$run = $&vtd"
  set flist = ( $flist "$&freq" )
end

* FIGURES
if $nfail = 0
  compose freqs values $flist
  let f_low = vecmin(freqs)
  let f_high = vecmax(freqs)
  let overlap_01 = (freqs[2] - freqs[1]) * 1000
  let overlap_12 = (freqs[4] - freqs[3]) * 1000
  let overlap_23 = (freqs[6] - freqs[5]) * 1000
  compose overlaps values $&overlap_01 $&overlap_12 $&overlap_23
  let overlap = vecmin(overlaps)
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
  echo "overlap_mhz = $&overlap"
end
.endc
.end
