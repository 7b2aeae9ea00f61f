MBARO-tank local tuning gain over VTUNE in each band
.include spice/core.spice
.include spice/coils.spice

.param band0=0 band1=0 code0=1 code1=1 code2=0 vtune=0.2

.include benches/core_fixture.spice

.control
set num_threads=1
save v(tankp) v(tankn)

* BAND AND TUNE GRID
* CODE 3, VTUNE 0.2 to 1.4 V in 0.1 V steps
foreach band 0 1 2 3
  let bit1 = floor($band / 2)
  let bit0 = $band - 2 * bit1
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  set flist = ( )
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
    let tune = 0.2 + 0.1 * $step
    alterparam vtune = $&tune
    reset
    tran 5p 50n 0 5p
    let vdiff = v(tankp) - v(tankn)
    let t_first = -1
    let t_last = -1
    meas tran t_first when vdiff=0 td=30n cross=1
    meas tran t_last when vdiff=0 td=30n cross=41
    meas tran v_max max vdiff from=40n to=50n
    if t_first < 0 | t_last < 0
      echo "measure failed at BAND $band, VTUNE $&tune V"
      quit 1
    end
    let freq = 20 / (t_last - t_first) / 1e9
    echo "f_ghz_b{$band}_v{$step} = $&freq"
    echo "amp_v_b{$band}_v{$step} = $&v_max"
    set flist = ( $flist "$&freq" )
  end

  * Local gain in MHz/V between grid points, and where it peaks
  compose freqs values $flist
  let gains = abs(freqs[1,12] - freqs[0,11]) / 0.1 * 1000
  let peak = vecmax(gains)
  let where = 0
  let index = 0
  while index < 12
    if gains[index] = peak
      let where = 0.25 + 0.1 * index
    end
    let index = index + 1
  end
  echo "kv_peak_mhz_per_v_band{$band} = $&peak"
  echo "kv_peak_vtune_band{$band} = $&where"
end
.endc
.end
