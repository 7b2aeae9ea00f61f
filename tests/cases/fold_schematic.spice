.subckt small P N C T VSS
XM1 P N C VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
.ends
