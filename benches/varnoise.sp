MBARO-tank varactor bias resistor noise on the varactor gate
.options sparse

.param vtune=0.45

* The tank nodes sit at the supply, an AC ground for this run.
vdd vdd 0 {vdd}
vtune vtune 0 dc {vtune} ac 1
xvar vdd vdd vtune 0 varactor

.control
set num_threads=1
noise v(xvar.VGP) vtune lin 1 1meg 1meg
setplot noise1
let gate_nv_per_rthz = onoise_spectrum * 1e9

* Resistance whose thermal noise at 27 C gives the same density
let kelvin = 300.15
let resistor_ohm = gate_nv_per_rthz^2 * 1e-18 / (4 * 1.380649e-23 * kelvin)
print gate_nv_per_rthz resistor_ohm
.endc
.end
