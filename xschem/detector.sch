v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=TANKP}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=TANKN}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=VB}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=DET}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=DREF}
C {devices/opin.sym} -200 -280 0 0 {name=p7 lab=DTH}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=NBIAS}
C {devices/iopin.sym} -200 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 -220 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, 0.82 pF against about 20 fF of follower gate loses about 2.5%} 260 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=GATEP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=TANKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, 0.82 pF against about 20 fF of follower gate loses about 2.5%} 660 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3 lab=GATEN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l4 lab=TANKN}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {gate bias, 56 kohm keeps the tank loss near 0.25% and the high-pass corner near 3.5 MHz} 1060 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l5 lab=VB}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l6 lab=GATEP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {gate bias, 56 kohm keeps the tank loss near 0.25% and the high-pass corner near 3.5 MHz} 1460 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l8 lab=VB}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l9 lab=GATEN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower, own p-well, 4 um2 for matching, 2.5 uA average} 1860 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l12 lab=GATEP}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=DET}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l14 lab=DET}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower, own p-well, 4 um2 for matching, 2.5 uA average} 260 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l16 lab=GATEN}
C {devices/lab_pin.sym} 220 230 0 1 {name=l17 lab=DET}
C {devices/lab_pin.sym} 220 200 0 1 {name=l18 lab=DET}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C3 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {hold, 1 pF droops 5 V/us with M3, ripple near 1 mV} 660 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 170 0 0 {name=l19 lab=DET}
C {devices/lab_pin.sym} 600 230 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {DET sink, one unit finger, 5 uA} 1060 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 lab=DET}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 lab=NBIAS}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M4 L=0.5 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica, own p-well, 1.7 uA/um against 0.31 uA/um in a follower, 6 um2 for matching} 1460 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=VB}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l27 lab=DREF}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l28 lab=DREF}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M5 L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica sink, four unit fingers, 20 uA} 1860 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l29 lab=DREF}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M6 L=0.5 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {threshold replica, own p-well, same as M4} 260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l34 lab=VREF}
C {devices/lab_pin.sym} 220 430 0 1 {name=l35 lab=DTH}
C {devices/lab_pin.sym} 220 400 0 1 {name=l36 lab=DTH}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {threshold sink, same as M5} 660 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l37 lab=DTH}
C {devices/lab_pin.sym} 580 400 0 0 {name=l38 lab=NBIAS}
C {devices/lab_pin.sym} 620 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l40 lab=VSS}
