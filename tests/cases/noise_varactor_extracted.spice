* varactor in the form of an extraction: gate nodes named by position
.subckt varactor TANKP TANKN VTUNE VSS
XM0 VSS a_10_20# VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=0.26 nf=800
XM1 VSS a_30_40# VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=0.26 nf=800
X1 VTUNE a_30_40# VSS sky130_fd_pr__res_high_po_1p41 l=3.5
X2 a_30_40# TANKN sky130_fd_pr__cap_mim_m3_1 l=30.7 w=30.7
X3 TANKN VSS sky130_fd_pr__cap_mim_m3_1 l=16.4 w=16.4
X4 a_10_20# TANKP sky130_fd_pr__cap_mim_m3_1 l=30.7 w=30.7
X5 VTUNE a_10_20# VSS sky130_fd_pr__res_high_po_1p41 l=3.5
X6 TANKP VSS sky130_fd_pr__cap_mim_m3_1 l=16.4 w=16.4
C0 a_10_20# a_30_40# 0.66f
.ends
