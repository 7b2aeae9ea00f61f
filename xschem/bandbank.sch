v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/core.py. Edit the script, not this file.} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TANKP}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=TANKN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=BAND0}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=BAND1}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP0 W=15.55 L=15.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.23 pF differential step} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=SP0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TANKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CN0 W=15.55 L=15.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.23 pF differential step} 340 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=SN0}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=TANKN}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=MS0 L=0.15 W=240 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on resistance set the BAND 3 amplitude at ss 125 C, 0.34 V at a sixth of this width; fingers of 24 um as drawn} 210 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 120 0 1 {name=l5 lab=SP0}
C {devices/lab_pin.sym} 130 150 0 0 {name=l6 lab=G0}
C {devices/lab_pin.sym} 170 180 0 1 {name=l7 lab=SN0}
C {devices/lab_pin.sym} 170 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RP0 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, holds the off switch at VDD under the swing} 40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 lab=SP0}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 lab=NB0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=RN0 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, holds the off switch at VDD under the swing} 340 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 270 0 0 {name=l12 lab=SN0}
C {devices/lab_pin.sym} 300 330 0 0 {name=l13 lab=NB0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPB0A L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 60 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 530 0 1 {name=l15 lab=NB0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l16 lab=BAND0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MNB0A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 60 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 590 0 1 {name=l19 lab=NB0}
C {devices/lab_pin.sym} -20 620 0 0 {name=l20 lab=BAND0}
C {devices/lab_pin.sym} 20 650 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 20 620 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MPB0B L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 260 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 530 0 1 {name=l23 lab=G0}
C {devices/lab_pin.sym} 180 500 0 0 {name=l24 lab=NB0}
C {devices/lab_pin.sym} 220 470 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 220 500 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MNB0B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 260 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 590 0 1 {name=l27 lab=G0}
C {devices/lab_pin.sym} 180 620 0 0 {name=l28 lab=NB0}
C {devices/lab_pin.sym} 220 650 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 220 620 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CP1 W=22.1 L=22.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.46 pF differential step} 840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l31 lab=SP1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l32 lab=TANKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CN1 W=22.1 L=22.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.46 pF differential step} 1140 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l33 lab=SN1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l34 lab=TANKN}
C {sky130_fd_pr/nfet_01v8.sym} 950 150 0 0 {name=MS1 L=0.15 W=480 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on resistance set the BAND 3 amplitude at ss 125 C, 0.34 V at a sixth of this width; fingers of 24 um as drawn} 1010 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 120 0 1 {name=l35 lab=SP1}
C {devices/lab_pin.sym} 930 150 0 0 {name=l36 lab=G1}
C {devices/lab_pin.sym} 970 180 0 1 {name=l37 lab=SN1}
C {devices/lab_pin.sym} 970 150 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RP1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, holds the off switch at VDD under the swing} 840 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l39 lab=SP1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l40 lab=NB1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 300 0 0 {name=RN1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, holds the off switch at VDD under the swing} 1140 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l42 lab=SN1}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l43 lab=NB1}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MPB1A L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 860 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 530 0 1 {name=l45 lab=NB1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l46 lab=BAND1}
C {devices/lab_pin.sym} 820 470 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820 500 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=MNB1A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 860 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 590 0 1 {name=l49 lab=NB1}
C {devices/lab_pin.sym} 780 620 0 0 {name=l50 lab=BAND1}
C {devices/lab_pin.sym} 820 650 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 620 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=MPB1B L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 1060 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l53 lab=G1}
C {devices/lab_pin.sym} 980 500 0 0 {name=l54 lab=NB1}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MNB1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 1060 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l57 lab=G1}
C {devices/lab_pin.sym} 980 620 0 0 {name=l58 lab=NB1}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l60 lab=VSS}
