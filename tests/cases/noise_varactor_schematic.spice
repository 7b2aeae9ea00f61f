* varactor in the form of a schematic netlist, with continuation lines
.subckt pair TANKP TANKN CS VSS
XM1 TANKN TANKP CS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24
.ends
.subckt varactor TANKP TANKN VTUNE VSS
XMVP VSS VGP VSS VSS sky130_fd_pr__nfet_01v8 L=0.26 W=1600
+ nf=800
XRVP VGP VTUNE VSS sky130_fd_pr__res_high_po W=1.41 L=3.5
XCVP VGP TANKP sky130_fd_pr__cap_mim_m3_1 W=30.7 L=30.7 MF=4
XMVN VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 L=0.26 W=1600 nf=800
XRVN VGN VTUNE
+ VSS sky130_fd_pr__res_high_po W=1.41 L=3.5
XCVN VGN TANKN sky130_fd_pr__cap_mim_m3_1 W=30.7 L=30.7 MF=4
.ends
