.subckt small P N C T VSS
XM1 P N C VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XM2 C P N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XM3 P N C VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
.ends
