v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -200 -360 0 0 {name=p3 lab=FLAG}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, four unit fingers, 20 uA for speed on a slow ramp} 260 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, own p-well, 32 um2 for offset, body on TAIL for low input range} 660 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=MIRROR}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, own p-well, 32 um2 for offset, body on TAIL for low input range} 1060 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=OUT1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M4 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, 16 um2 at W/L 4 keeps its offset share below the pair, L 2 for speed} 1460 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l13 lab=MIRROR}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 lab=MIRROR}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M5 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output, same as M4} 1860 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l17 lab=OUT1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 lab=MIRROR}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M6 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {first inverter, same as M4 so it trips at the balanced OUT1 level} 260 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 lab=OUT2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=OUT1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first inverter pull-down, two unit fingers, half the tail} 660 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 lab=OUT2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output inverter, minimum lvt length} 1060 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l29 lab=FLAG}
C {devices/lab_pin.sym} 980 200 0 0 {name=l30 lab=OUT2}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter} 1460 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l33 lab=FLAG}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l34 lab=OUT2}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l36 lab=VSS}
