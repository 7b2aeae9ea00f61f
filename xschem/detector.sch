v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/detector.py. Edit the script, not this file.} -400 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=TANKP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=TANKN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=VB}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=DET}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=DREF}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=DTH}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=NBIAS}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, 3.2 pF against about 20 fF of follower gate loses 0.5 to 0.8%, bottom plate on the tank} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=GATEP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TANKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, same as C1} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=GATEN}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=TANKN}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {gate bias, 56 kohm keeps the tank loss near 0.25% and the high-pass corner near 0.9 MHz} 840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=VB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=GATEP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {gate bias, same as R1} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l8 lab=VB}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l9 lab=GATEN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower, own p-well, 8 um2 for matching, 0.6 uA average. The drain on its own tank node holds Vds at the conduction peak near the replicas' Vds at every amplitude, so DIBL cancels} 60 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=TANKP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=GATEP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=HOLD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 lab=HOLD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower, same as M1} 460 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 1 {name=l15 lab=TANKN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 lab=GATEN}
C {devices/lab_pin.sym} 420 330 0 1 {name=l17 lab=HOLD}
C {devices/lab_pin.sym} 420 300 0 1 {name=l18 lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C3 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {hold, 0.25 pF on the tank's common mode rather than VSS. The tank carries up to 0.1 V of common mode at 2f0, which moves each node's peak, and the hold node now moves with it} 840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l19 lab=HOLD}
C {devices/lab_pin.sym} 800 330 0 0 {name=l20 lab=TANKCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {common-mode tap, 0.1 pF a side, ten times the load that the hold puts on TANKCM} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l21 lab=TANKCM}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l22 lab=TANKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C5 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {common-mode tap, same as C4} 40 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l23 lab=TANKCM}
C {devices/lab_pin.sym} 0 630 0 0 {name=l24 lab=TANKN}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {tap bias, 20 kohm, a time constant of about 5 ns} 440 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 570 0 0 {name=l25 lab=TANKCM}
C {devices/lab_pin.sym} 400 630 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R4 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
T {output, 5.6 kohm keeps the pin's and the comparator's capacitance off the hold node at 2f0, while DET settles in under 10 ns} 840 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l28 lab=HOLD}
C {devices/lab_pin.sym} 800 630 0 0 {name=l29 lab=DET}
C {devices/lab_pin.sym} 780 600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M3 L=8 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold sink, 1.26 uA keeps the followers in weak inversion and centres the transfer error over 0.4 to 1.2 V between -40 and 125 C, L 8 for matching} 1260 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l31 lab=HOLD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l32 lab=NBIAS}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M4 L=0.5 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica, own p-well, 26 um2 for matching, about six times a follower's average current density} 60 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l36 lab=VB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l37 lab=DREF}
C {devices/lab_pin.sym} 20 900 0 1 {name=l38 lab=DREF}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M5 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica sink, 13.5 uA} 460 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 870 0 1 {name=l39 lab=DREF}
C {devices/lab_pin.sym} 380 900 0 0 {name=l40 lab=NBIAS}
C {devices/lab_pin.sym} 420 930 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=M6 L=0.5 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {threshold replica, own p-well, same as M4} 860 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 870 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l44 lab=VREF}
C {devices/lab_pin.sym} 820 930 0 1 {name=l45 lab=DTH}
C {devices/lab_pin.sym} 820 900 0 1 {name=l46 lab=DTH}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M7 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {threshold sink, same as M5} 1260 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l47 lab=DTH}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l48 lab=NBIAS}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l50 lab=VSS}
