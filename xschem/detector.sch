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
T {follower, own p-well, 8 um2 for matching, 0.7 uA average. The drain on its own tank node holds Vds at the conduction peak near the replicas' Vds at every amplitude, so DIBL cancels} 60 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=TANKP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=GATEP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=DET}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 lab=DET}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower, same as M1} 460 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 1 {name=l15 lab=TANKN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 lab=GATEN}
C {devices/lab_pin.sym} 420 330 0 1 {name=l17 lab=DET}
C {devices/lab_pin.sym} 420 300 0 1 {name=l18 lab=DET}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C3 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {hold, 0.25 pF and the comparator input droop about 3 V/us with M3, ripple under 1 mV} 840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l19 lab=DET}
C {devices/lab_pin.sym} 800 330 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {DET sink, 1.4 uA keeps the followers in weak inversion and DET settling near 10 ns, L 8 for matching} 1260 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l21 lab=DET}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l22 lab=NBIAS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M4 L=0.5 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica, own p-well, 26 um2 for matching, about six times a follower's average current density} 60 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=VB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 lab=DREF}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=DREF}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M5 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica sink, eight times M3, 13.5 uA} 460 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 1 {name=l29 lab=DREF}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M6 L=0.5 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {threshold replica, own p-well, same as M4} 860 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l34 lab=VREF}
C {devices/lab_pin.sym} 820 630 0 1 {name=l35 lab=DTH}
C {devices/lab_pin.sym} 820 600 0 1 {name=l36 lab=DTH}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M7 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {threshold sink, same as M5} 1260 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l37 lab=DTH}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l38 lab=NBIAS}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l40 lab=VSS}
