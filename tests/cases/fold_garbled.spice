* a finger width that is no number
.subckt small_flat
X0 P N C VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=3.5 w=2 l=0.15
X1 C N P VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.1 as=0.4 ps=2.5 w=2x l=0.15
.ends
