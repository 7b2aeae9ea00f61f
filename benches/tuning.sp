MBARO-tank core tuning range over four bands
.include spice/core.spice
.include spice/coils.spice

.param band0=0 band1=0 code0=1 code1=1 code2=1 vtune=0.2

.include benches/core_fixture.spice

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
  * compose ... values reads a negative entry as a subtraction from the one before it, so the
  * vectors of figures are filled element by element.
  let overlaps = vector(3)
  let overlaps[0] = overlap_01
  let overlaps[1] = overlap_12
  let overlaps[2] = overlap_23
  let overlap = vecmin(overlaps)
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
  echo "overlap_mhz = $&overlap"
  let margin_low = 2300 - 1000 * f_low
  let margin_high = 1000 * f_high - 2550
  let margins = vector(3)
  let margins[0] = margin_low
  let margins[1] = margin_high
  let margins[2] = overlap
  let coverage = vecmin(margins)
  echo "coverage_mhz = $&coverage"
end
.endc
.end
