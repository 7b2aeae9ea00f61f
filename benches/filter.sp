MBARO-tank capacitance of the pair's common source against the filter coil
.include spice/coils.spice

.param swing=0 vcs=1.0

* The tank nodes are held at the supply plus and minus half the differential swing, and the
* common source at its operating level. The wire load is the core's estimate.
vtp tankp 0 {vdd + swing / 2}
vtn tankn 0 {vdd - swing / 2}
vcs cs 0 dc {vcs} ac 1
xpair tankp tankn tankp tankn cs 0 pair
cwire_cs cs 0 15f

* The filter coil stands apart, so that its inductance is read from the same model that
* the core uses.
xfilter coil_a 0 filtercoil

.control
set num_threads=1

* BALANCED, THEN ONE SIDE OFF AT 1 V OF DIFFERENTIAL SWING
ac lin 1 4.8g 4.8g
let c_balanced = -imag(i(vcs)) / (2 * pi * 4.8e9) * 1e15
alterparam swing = 1.0
reset
ac lin 1 4.8g 4.8g
let c_switched = -imag(i(vcs)) / (2 * pi * 4.8e9) * 1e15
echo "cs_balanced_ff = $&ac1.c_balanced"
echo "cs_switched_ff = $&c_switched"

* Filter coil resonance with the mean of the two states
let c_mean = (ac1.c_balanced + c_switched) / 2
let f_filter_ghz = 1 / (2 * pi * sqrt(@l.xfilter.l1[inductance] * c_mean * 1e-15)) / 1e9
echo "cs_mean_ff = $&c_mean"
echo "f_filter_ghz = $&f_filter_ghz"
.endc
.end
