MBARO-tank drawn detector alone, transfer over 0.4 to 1.2 V differential peak at 2.4 GHz

* SUPPLY AND BIAS
vdd vdd 0 {vdd}

* Tester current source with 10 Mohm output resistance into the tail cell's diode.
iref vdd nbias 25u
riref vdd nbias 10meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* Tester forcing units with 1 kohm of series resistance each
vvb vb_force 0 1.0
rvb vb_force vb 1k
vvref vref_force 0 1.4
rvref vref_force vref 1k

* TANK DRIVE
* Amplitude steps 0.4 0.6 0.8 1.0 1.2 V differential peak, 150 ns each.
vamp amp 0 pwl(0 0.4 150n 0.4 150.001n 0.6 300n 0.6 300.001n 0.8 450n 0.8 450.001n 1.0 600n 1.0 600.001n 1.2 750n 1.2)
bsrcp srcp 0 v = v(vdd) + 0.5 * v(amp) * sin(2 * pi * 2.4e9 * time)
bsrcn srcn 0 v = v(vdd) - 0.5 * v(amp) * sin(2 * pi * 2.4e9 * time)

* 135 ohm a side is half the loaded tank's 270 ohm parallel resistance at 2.4 GHz.
rsrcp srcp tankp 135
rsrcn srcn tankn 135

* DEVICES UNDER TEST
xdet tankp tankn vb vref det dref dth nbias vdd 0 detector

* Comparator input load: a 13 x 13 um MIM (about 0.35 pF) on DET and on DTH stands in for the
* gate of each comparator input device (W 32, L 2 um), taken to ground as an upper bound.
xcdet det 0 sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xcdth dth 0 sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1

.control
save v(det) v(dref) v(dth) v(tankp) v(tankn) i(vdd)
tran 5p 750n 0 5p

* SETTLED LEVELS, LAST 20 NS OF EACH STEP
let tank = v(tankp) - v(tankn)
let transfer = v(det) - v(dref)
meas tran d1 avg transfer from=130n to=150n
meas tran d2 avg transfer from=280n to=300n
meas tran d3 avg transfer from=430n to=450n
meas tran d4 avg transfer from=580n to=600n
meas tran d5 avg transfer from=730n to=750n
meas tran hi1 max tank from=130n to=150n
meas tran lo1 min tank from=130n to=150n
meas tran hi2 max tank from=280n to=300n
meas tran lo2 min tank from=280n to=300n
meas tran hi3 max tank from=430n to=450n
meas tran lo3 min tank from=430n to=450n
meas tran hi4 max tank from=580n to=600n
meas tran lo4 min tank from=580n to=600n
meas tran hi5 max tank from=730n to=750n
meas tran lo5 min tank from=730n to=750n

* Settling check: the same step 20 ns earlier
meas tran d1_early avg transfer from=110n to=130n
meas tran d5_early avg transfer from=710n to=730n

* RATIOS AGAINST HALF THE TANK AMPLITUDE
let ratio_a04 = d1 / (0.25 * (hi1 - lo1))
let ratio_a06 = d2 / (0.25 * (hi2 - lo2))
let ratio_a08 = d3 / (0.25 * (hi3 - lo3))
let ratio_a10 = d4 / (0.25 * (hi4 - lo4))
let ratio_a12 = d5 / (0.25 * (hi5 - lo5))
let errors = vector(5)
let errors[0] = 100 * abs(ratio_a04 - 1)
let errors[1] = 100 * abs(ratio_a06 - 1)
let errors[2] = 100 * abs(ratio_a08 - 1)
let errors[3] = 100 * abs(ratio_a10 - 1)
let errors[4] = 100 * abs(ratio_a12 - 1)
let error_pct = vecmax(errors)
let settle_a04_mv = 1000 * (d1 - d1_early)
let settle_a12_mv = 1000 * (d5 - d5_early)

meas tran det_a12 avg v(det) from=730n to=750n
meas tran dref_v avg v(dref) from=730n to=750n
meas tran dth_v avg v(dth) from=730n to=750n
meas tran idd avg i(vdd) from=730n to=750n
let supply_ua = -1e6 * idd

print ratio_a04 ratio_a06 ratio_a08 ratio_a10 ratio_a12
print settle_a04_mv settle_a12_mv det_a12 dref_v dth_v supply_ua
print error_pct
.endc

.end
