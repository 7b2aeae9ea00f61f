MBARO-tank filter resonance and CS impedance against 2f0 in every band
.include spice/core.spice
.include spice/coils.spice

.param band0=0 band1=0 code0=1 code1=1 code2=1 vtune=0.2 rhold=1e12

.include benches/core_fixture.spice

* FROZEN STATES
* The holds stay open (1e12 ohm) while the core oscillates. Between runs they close, so
* that each .ac sees the pair at one instant of the cycle. CS is pinned through 1 H, which
* sets its level in the operating point and leaves it free at 3 to 7 GHz.
vholdp holdp 0 {vdd}
rholdp holdp tankp {rhold}
vholdn holdn 0 {vdd}
rholdn holdn tankn {rhold}
vpincs pincs 0 0
lpincs pincs pinl 1
rpincs pinl cs {rhold}
iprobe 0 cs dc 0 ac 1

.control
set num_threads=1
save v(tankp) v(tankn) v(cs) v(td) v(xcore.xactive.tankp_pair) v(xcore.xactive.gp) v(xcore.xactive.xfilter.mid)
set nfail = 0
let runs_done = 0

* Every band at VTUNE 0.2, 0.8 and 1.4 V, CODE 7
foreach run 0 1 2 3 4 5 6 7 8 9 10 11
  let band = floor($run / 3)
  let bit1 = floor(band / 2)
  let bit0 = band - 2 * bit1
  let tune = 0.2 + 0.6 * ($run - 3 * band)
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam vtune = $&tune
  alterparam rhold = 1e12
  reset
  tran 5p 45n 0 5p

  let vdiff = v(tankp) - v(tankn)
  let t_first = -1
  let t_last = -1
  meas tran t_first when vdiff=0 td=30n rise=1
  meas tran t_last when vdiff=0 td=30n rise=21
  if t_first < 0 | t_last < 0
    echo "measure failed in run $run"
    set nfail = 1
    break
  end
  let period = (t_last - t_first) / 20
  let f0 = 1 / period
  let f2 = 2 * f0
  meas tran v_max max vdiff from=35n to=45n
  meas tran v_min min vdiff from=35n to=45n

  * Currents from the drops across the coil's, the drain path's and the gate's series resistors
  let r_coil = @r.xcore.xactive.xfilter.r1[resistance]
  let r_drain = @r.xcore.xactive.rs_pairp[resistance]
  let r_gate = @r.xcore.xactive.rg_pairp[resistance]
  let i_coil = (v(xcore.xactive.xfilter.mid) - v(td)) / r_coil
  let i_pairp = (v(tankp) - v(xcore.xactive.tankp_pair)) / r_drain
  let i_gatep = (v(tankp) - v(xcore.xactive.gp)) / r_gate
  set window = "from=$&t_first to=$&t_last"
  meas tran i_cs avg i_coil $window
  meas tran i_drain_rms rms i_pairp $window
  meas tran i_drain avg i_pairp $window
  meas tran i_gate_rms rms i_gatep $window
  let amp = (v_max - v_min) / 2

  * Sixteen instants, evenly spaced over the last measured period
  let vp = vector(16)
  let vn = vector(16)
  let vs = vector(16)
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_k = t_first + 19 * period + $k * period / 16
    meas tran p_k find v(tankp) at=$&t_k
    meas tran n_k find v(tankn) at=$&t_k
    meas tran s_k find v(cs) at=$&t_k
    let vp[$k] = p_k
    let vn[$k] = n_k
    let vs[$k] = s_k
  end
  set tranplot = $curplot

  * Cycle mean of the admittance at CS, the zeroth term of the periodic small-signal model
  alterparam rhold = 1m
  reset
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let hold_p = {$tranplot}.vp[$k]
    let hold_n = {$tranplot}.vn[$k]
    let pin_cs = {$tranplot}.vs[$k]
    alter vholdp dc = $&hold_p
    alter vholdn dc = $&hold_n
    alter vpincs dc = $&pin_cs
    ac lin 161 3g 7g
    if $k = 0
      set accplot = $curplot
      let ysum = 1 / v(cs)
    else
      set thisplot = $curplot
      let y_k = 1 / v(cs)
      setplot $accplot
      let ysum = ysum + {$thisplot}.y_k
      destroy $thisplot
    end
  end
  setplot $accplot
  let yavg = ysum / 16
  let zmag = mag(1 / yavg)
  let b_avg = imag(yavg)

  * Pair off (gates at CS), for the loss of the filter network alone
  let pin_off = mean({$tranplot}.vs)
  alter vholdp dc = $&pin_off
  alter vholdn dc = $&pin_off
  alter vpincs dc = $&pin_off
  ac lin 161 3g 7g
  set offplot = $curplot
  setplot $accplot
  let y_filter = 1 / {$offplot}.v(cs)
  let zf_mag = mag(1 / (real(y_filter) + j(b_avg)))
  destroy $offplot

  let f_filter = -1
  meas ac f_filter when b_avg=0 cross=1
  meas ac z_peak max zmag
  meas ac zf_peak max zf_mag
  let f2_at = {$tranplot}.f2
  meas ac z_2f0 find zmag at=$&f2_at
  meas ac zf_2f0 find zf_mag at=$&f2_at
  if f_filter < 0
    echo "no filter resonance between 3 and 7 GHz in run $run"
    set nfail = 1
    break
  end

  let f0_ghz = {$tranplot}.f0 / 1e9
  let f2_ghz = f2_at / 1e9
  let ff_ghz = f_filter / 1e9
  let ratio = z_2f0 / z_peak
  let ratio_filter = zf_2f0 / zf_peak
  let detune = (f2_at - f_filter) / f_filter * 100
  let amp_v = {$tranplot}.amp
  let ics_ma = abs({$tranplot}.i_cs) * 1000
  let idrms_ma = {$tranplot}.i_drain_rms * 1000
  let id_ma = abs({$tranplot}.i_drain) * 1000
  let igrms_ma = {$tranplot}.i_gate_rms * 1000
  echo "run $run: BAND $&band, VTUNE $&tune V"
  echo "f0_ghz_run$run = $&f0_ghz"
  echo "f2_ghz_run$run = $&f2_ghz"
  echo "f_filter_ghz_run$run = $&ff_ghz"
  echo "detune_pct_run$run = $&detune"
  echo "z_2f0_ohm_run$run = $&z_2f0"
  echo "z_peak_ohm_run$run = $&z_peak"
  echo "z_ratio_run$run = $&ratio"
  echo "zf_2f0_ohm_run$run = $&zf_2f0"
  echo "zf_peak_ohm_run$run = $&zf_peak"
  echo "zf_ratio_run$run = $&ratio_filter"
  echo "amp_v_run$run = $&amp_v"
  echo "i_cs_ma_run$run = $&ics_ma"
  echo "i_drain_ma_run$run = $&id_ma"
  echo "i_drain_rms_ma_run$run = $&idrms_ma"
  echo "i_gate_rms_ma_run$run = $&igrms_ma"
  destroy $accplot
  let runs_done = runs_done + 1
end

if $nfail = 0
  echo "filter_runs = $&runs_done"
end
.endc
.end
