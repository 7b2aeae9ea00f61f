* a pair of two-finger devices, a dummy, a MIM and wiring, as Magic writes them
.subckt small_flat
X0 P N C VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=3.5 w=2 l=0.15
X1 C N P VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.1 as=0.4 ps=2.5 w=2 l=0.15
X2 N P C VSS sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=0.35 ps=1.75 w=1 l=0.15
X3 C P N VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.55 as=0.2 ps=1.25
+ w=1 l=0.15
X4 C VSS C VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15
X5 C VSS C VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=2 l=0.15
X6 P N C VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=3.5 w=3 l=0.15
X7 T P sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 P N 1.5f
C1 C VSS 0.25f $ **FLOATING
C2 P T 9f
.ends
