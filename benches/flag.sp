MBARO-tank flag threshold, tank amplitude ramped through 2 (VREF - VB)

.param threshold = 0.4
.param vb_level = 1.0
.param ramp_start = 0.75

* SUPPLY AND BIAS
vdd vdd 0 {vdd}

* Tester current source with 10 Mohm output resistance into the tail cell's diode.
iref vdd nbias 25u
riref vdd nbias 10meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* Tester forcing units with 1 kohm of series resistance each
vvb vb_force 0 {vb_level}
rvb vb_force vb 1k
vvref vref_force 0 {vb_level + threshold / 2}
rvref vref_force vref 1k

* TANK DRIVE
* Settle 100 ns at ramp_start times the threshold, then ramp to 125% over 2 us.
vamp amp 0 pwl(0 {ramp_start * threshold} 100n {ramp_start * threshold} 2100n {1.25 * threshold})
bsrcp srcp 0 v = v(vdd) + 0.5 * v(amp) * sin(2 * pi * 2.4e9 * time)
bsrcn srcn 0 v = v(vdd) - 0.5 * v(amp) * sin(2 * pi * 2.4e9 * time)

* 135 ohm a side is half the loaded tank's 270 ohm parallel resistance at 2.4 GHz.
rsrcp srcp tankp 135
rsrcn srcn tankn 135

* DEVICES UNDER TEST
xdet tankp tankn vb vref det dref dth nbias vdd 0 detector
xcmp det dth flag nbias vdd 0 comparator
cflag flag 0 10f

.control
save v(amp) v(tankp) v(tankn) v(flag) v(det) v(dth) v(vref) v(vb) v(vdd)
tran 5p 2100n 0 5p

* FLAG MUST START LOW
* A FLAG already high would make any later edge read as a threshold error, so the run
* then stops with an error and prints no threshold figure.
meas tran flag_start avg v(flag) from=80n to=100n
let vhalf = 0.5 * v(vdd)[0]
let flag_start_ok = flag_start lt vhalf
print flag_start_ok

if flag_start_ok eq 0
  echo "Error: FLAG is high before the ramp starts, so the bench measures no trip"
else

* TRIP POINT
  let tank = v(tankp) - v(tankn)
  meas tran t_trip when v(flag)=$&vhalf rise=1
  let window_start = t_trip - 10n
  meas tran a_source find v(amp) at=t_trip
  meas tran a_window avg v(amp) from=$&window_start to=$&t_trip
  meas tran tank_hi max tank from=$&window_start to=$&t_trip
  meas tran tank_lo min tank from=$&window_start to=$&t_trip

* Scale the source amplitude by the loading loss seen over the last 10 ns.
  let a_trip_v = a_source * 0.5 * (tank_hi - tank_lo) / a_window
  let a_set_v = 2 * (v(vref)[0] - v(vb)[0])
  let threshold_error_pct = 100 * abs(a_trip_v - a_set_v) / a_set_v
  meas tran det_trip find v(det) at=t_trip
  meas tran dth_trip find v(dth) at=t_trip

  print a_set_v det_trip dth_trip
  print a_trip_v
  print threshold_error_pct
end
.endc

.end
