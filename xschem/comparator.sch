v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/detector.py. Edit the script, not this file.} -400 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=FLAG}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, four unit fingers, 20 uA for speed on a slow ramp} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, own p-well, 64 um2 for offset, body on TAIL for a low input range} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=MIRROR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, same as M2} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=OUT1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, 64 um2 for offset, W/L 4 keeps the pair deciding up to 1.2 V of input at ss} 1260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=MIRROR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=MIRROR}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M5 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output, same as M4} 60 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=OUT1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=MIRROR}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {first inverter, W/L of M4 so that it trips at the balanced OUT1 level. Small, because its gate charge on OUT1 sets the lag on a slow ramp} 460 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 330 0 1 {name=l21 lab=OUT2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=OUT1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first inverter pull-down, two unit fingers, half the tail} 860 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 lab=OUT2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output inverter, minimum lvt length} 1260 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l29 lab=FLAG}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=OUT2}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter} 60 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=FLAG}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=OUT2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
