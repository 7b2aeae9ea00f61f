* varactor with both gates on one bias resistor: not a differential pair of gates
.subckt varactor TANKP TANKN VTUNE VSS
XRV VG VTUNE VSS sky130_fd_pr__res_high_po W=1.41 L=3.5
XCVP VG TANKP sky130_fd_pr__cap_mim_m3_1 W=30.7 L=30.7
XCVN VG TANKN sky130_fd_pr__cap_mim_m3_1 W=30.7 L=30.7
.ends
