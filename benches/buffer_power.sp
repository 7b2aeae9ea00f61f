MBARO-tank output buffer alone, 0.40 V differential peak at 2.3 GHz through the tank impedance

* SUPPLY AND BIAS
vdd vdd 0 {vdd}

* Tester current source with 10 Mohm output resistance into a diode like the tail cell's reference
iref vdd nbias 25u
riref vdd nbias 10meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

ven en_src 0 {vdd}
ren en_src en 1k

* TANK DRIVE
* 0.40 V differential peak is the smallest tank amplitude of the macro (ss, 1.62 V, 125 C).
* 135 ohm a side is half the loaded tank's 270 ohm parallel resistance.
bsrcp srcp 0 v = v(vdd) + 0.20 * sin(2 * pi * 2.3e9 * time)
bsrcn srcn 0 v = v(vdd) - 0.20 * sin(2 * pi * 2.3e9 * time)
rsrcp srcp tankp 135
rsrcn srcn tankn 135

* DEVICE UNDER TEST
xbuffer tankp tankn outp outn nbias en vdd 0 buffer

* TESTER LOAD
* Pads, bias tees to VDD and 50 ohm loads. The 0 V sources read the drain currents of each side.
vsensep outp pinp 0
vsensen outn pinn 0
cpadp pinp 0 0.3p
lteep vdd pinp 100n
cdcp pinp loadp 50p
rloadp loadp 0 50
cpadn pinn 0 0.3p
lteen vdd pinn 100n
cdcn pinn loadn 50p
rloadn loadn 0 50

.control
set num_threads=1
save v(srcp) v(tankp) v(tankn) v(loadp) v(loadn) i(vsensep) i(vsensen) i(vdd)
tran 5p 80n 40n 5p

let tank = v(tankp) - v(tankn)
wrdata buffer_power.txt v(loadp) v(loadn) tank

* CURRENTS FOR THE LAYOUT
* The drain currents flow out of OUTP and OUTN into the pins, so their sign is turned.
let drainp = -i(vsensep)
let drainn = -i(vsensen)
meas tran idc_p avg drainp from=60n to=80n
meas tran idc_n avg drainn from=60n to=80n
meas tran irms_p rms drainp from=60n to=80n
meas tran irms_n rms drainn from=60n to=80n
meas tran ipk_p max drainp from=60n to=80n
meas tran ipk_n max drainn from=60n to=80n
meas tran idd avg i(vdd) from=60n to=80n
let input = (v(srcp) - v(tankp)) / 135
meas tran iin_rms rms input from=60n to=80n
let tail_ma = 1e3 * (idc_p + idc_n)
let outp_dc_ma = 1e3 * idc_p
let outn_dc_ma = 1e3 * idc_n
let outp_rms_ma = 1e3 * irms_p
let outn_rms_ma = 1e3 * irms_n
let outp_peak_ma = 1e3 * ipk_p
let outn_peak_ma = 1e3 * ipk_n
let supply_ma = -1e3 * idd
let input_rms_ma = 1e3 * iin_rms
print tail_ma outp_dc_ma outn_dc_ma outp_rms_ma outn_rms_ma outp_peak_ma outn_peak_ma supply_ma input_rms_ma
.endc

.end
