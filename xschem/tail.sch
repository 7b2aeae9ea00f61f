v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/core.py. Edit the script, not this file.} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=NBIAS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=CODE2}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
T {BIAS AND GATE FILTER} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RIN W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
T {about 1 kohm between the pad and the diode} 40 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MREF L=0.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit reference of the macro, 5 fingers of 1 um at 5 uA each} 260 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l4 lab=NBIAS}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 lab=NBIAS}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l7 lab=VSS}
T {REFERENCE COPY} 0 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MCOPY L=0.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the unit reference, 25 uA} 60 -1020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l8 lab=NC}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1000 0 0 {name=MPD L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {feeds the copy, drain held at NBIAS to match MPM's} 260 -1020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l12 lab=NC}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l13 lab=NPG}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1000 0 0 {name=MPM L=1 W=140 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fourteen fingers of MPD's, 350 uA, so every leg runs 7/6 of its nominal current} 460 -1020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l16 lab=NREF}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l17 lab=NPG}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MNREF L=0.8 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four fingers at the legs' current density, at the centre of the mirror row} 660 -1020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l20 lab=NREF}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l21 lab=NREF}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1300 0 0 {name=MOT L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {amplifier tail, two unit fingers, 10 uA} 60 -1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -1330 0 1 {name=l24 lab=NT}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l25 lab=NBIAS}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1300 0 0 {name=MIA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt leaves the tail 0.18 V at ss} 260 -1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -1330 0 1 {name=l28 lab=NA}
C {devices/lab_pin.sym} 180 -1300 0 0 {name=l29 lab=NC}
C {devices/lab_pin.sym} 220 -1270 0 1 {name=l30 lab=NT}
C {devices/lab_pin.sym} 220 -1300 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1300 0 0 {name=MIB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same as MIA} 460 -1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -1330 0 1 {name=l32 lab=NPG}
C {devices/lab_pin.sym} 380 -1300 0 0 {name=l33 lab=NBIAS}
C {devices/lab_pin.sym} 420 -1270 0 1 {name=l34 lab=NT}
C {devices/lab_pin.sym} 420 -1300 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1500 0 0 {name=MLA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load} 260 -1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -1470 0 1 {name=l36 lab=NA}
C {devices/lab_pin.sym} 180 -1500 0 0 {name=l37 lab=NA}
C {devices/lab_pin.sym} 220 -1530 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 220 -1500 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1500 0 0 {name=MLB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load} 460 -1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -1470 0 1 {name=l40 lab=NPG}
C {devices/lab_pin.sym} 380 -1500 0 0 {name=l41 lab=NA}
C {devices/lab_pin.sym} 420 -1530 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 420 -1500 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1300 0 0 {name=CC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF Miller cap across MPD, a 10% IREF step settles with 5% overshoot or less} 640 -1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -1330 0 0 {name=l44 lab=NPG}
C {devices/lab_pin.sym} 600 -1270 0 0 {name=l45 lab=NC}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RFILT W=0.35 L=310 model=res_high_po spiceprefix=X mult=1}
T {about 300 kohm in ten 31 um segments, pole near 9 kHz with CFILT, the MOS caps and the leg gates; the reference copy's flicker and RFILT's own noise stay off the tank at 1 MHz} 440 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l46 lab=NREF}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l47 lab=NBF}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CFILT W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
T {5.5 pF, stays charged while EN is low} 640 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l49 lab=NBF}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MCF0 L=12 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10.5 pF MOS cap in inversion in two 50 um fingers, four of them hold the filtered gate against TD steps} 660 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l52 lab=NBF}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MCF1 L=12 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10.5 pF MOS cap in inversion in two 50 um fingers, four of them hold the filtered gate against TD steps} 860 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l56 lab=NBF}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MCF2 L=12 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10.5 pF MOS cap in inversion in two 50 um fingers, four of them hold the filtered gate against TD steps} 1060 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l60 lab=NBF}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MCF3 L=12 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10.5 pF MOS cap in inversion in two 50 um fingers, four of them hold the filtered gate against TD steps} 1260 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l64 lab=NBF}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CTAIL W=30 L=30 MF=6 model=cap_mim_m3_1 spiceprefix=X}
T {11 pF, shunts the tail noise at 2f0} 840 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l67 lab=TD}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CKICK W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.48 pF, cancels the leg charge step on NBF within 5% at every corner; bottom plate on the logic net} 1040 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l69 lab=NBF}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l70 lab=ENB}
T {BASE LEG} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSWB L=0.3 W=240 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {a small drop at its 3.5 mA, the W/L of 120/0.15} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l71 lab=TD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l72 lab=SWB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l73 lab=XB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTB L=0.8 W=960 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten times MNREF, 3.5 mA, start-up loop gain and the CODE 0 amplitude; under the model's 1010 um bin limit} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l75 lab=XB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l76 lab=NBF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l78 lab=VSS}
T {STEERED CODE LEGS} 400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSW0 L=0.3 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to TD, a small drop at 0.35 mA} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l79 lab=TD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l80 lab=SW0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l81 lab=X0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MDP0 L=0.3 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to VDD while the bit is low, same size as the TD switch} 660 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l84 lab=DP0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l85 lab=X0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MT0 L=0.8 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 fingers, 0.35 mA, so a step of the code moves the tank by about 7%} 460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l87 lab=X0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l88 lab=NBF}
C {devices/lab_pin.sym} 420 230 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSW1 L=0.3 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to TD, a small drop at 0.7 mA} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l91 lab=TD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l92 lab=SW1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l93 lab=X1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MDP1 L=0.3 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to VDD while the bit is low, same size as the TD switch} 1060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l96 lab=DP1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l97 lab=X1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MT1 L=0.8 W=192 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 fingers, 0.7 mA, so a step of the code moves the tank by about 7%} 860 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 1 {name=l99 lab=X1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l100 lab=NBF}
C {devices/lab_pin.sym} 820 230 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSW2 L=0.3 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to TD, a small drop at 1.4 mA} 1260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l103 lab=TD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l104 lab=SW2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l105 lab=X2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDP2 L=0.3 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {to VDD while the bit is low, same size as the TD switch} 1460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l108 lab=DP2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l109 lab=X2}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MT2 L=0.8 W=384 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 fingers, 1.4 mA, so a step of the code moves the tank by about 7%} 1260 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l111 lab=X2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l112 lab=NBF}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l114 lab=VSS}
T {ENABLE AND CODE LOGIC} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPE1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 60 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l115 lab=ENB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l116 lab=EN}
C {devices/lab_pin.sym} 20 570 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 60 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l119 lab=ENB}
C {devices/lab_pin.sym} -20 720 0 0 {name=l120 lab=EN}
C {devices/lab_pin.sym} 20 750 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPE2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 260 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 630 0 1 {name=l123 lab=SWB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l124 lab=ENB}
C {devices/lab_pin.sym} 220 570 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 220 600 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNE2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 260 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 690 0 1 {name=l127 lab=SWB}
C {devices/lab_pin.sym} 180 720 0 0 {name=l128 lab=ENB}
C {devices/lab_pin.sym} 220 750 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 220 720 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MPAC0 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 460 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 630 0 1 {name=l131 lab=NC0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l132 lab=EN}
C {devices/lab_pin.sym} 420 570 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MPBC0 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 660 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 630 0 1 {name=l135 lab=NC0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l136 lab=CODE0}
C {devices/lab_pin.sym} 620 570 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MNAC0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 460 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 690 0 1 {name=l139 lab=NC0}
C {devices/lab_pin.sym} 380 720 0 0 {name=l140 lab=EN}
C {devices/lab_pin.sym} 420 750 0 1 {name=l141 lab=NSC0}
C {devices/lab_pin.sym} 420 720 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=MNBC0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 460 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 810 0 1 {name=l143 lab=NSC0}
C {devices/lab_pin.sym} 380 840 0 0 {name=l144 lab=CODE0}
C {devices/lab_pin.sym} 420 870 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 420 840 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPC0 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 860 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 630 0 1 {name=l147 lab=SW0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l148 lab=NC0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MNC0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 860 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 690 0 1 {name=l151 lab=SW0}
C {devices/lab_pin.sym} 780 720 0 0 {name=l152 lab=NC0}
C {devices/lab_pin.sym} 820 750 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 820 720 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MPAD0 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 460 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l155 lab=ND0}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l156 lab=EN}
C {devices/lab_pin.sym} 420 970 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MPBD0 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 660 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l159 lab=ND0}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l160 lab=NC0}
C {devices/lab_pin.sym} 620 970 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MNAD0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 460 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l163 lab=ND0}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l164 lab=EN}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l165 lab=NSD0}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=MNBD0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 460 1220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1210 0 1 {name=l167 lab=NSD0}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l168 lab=NC0}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 420 1240 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MPD0 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 860 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l171 lab=DP0}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l172 lab=ND0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MND0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 860 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l175 lab=DP0}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l176 lab=ND0}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MPAC1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1060 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l179 lab=NC1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l180 lab=EN}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPBC1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1260 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l183 lab=NC1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l184 lab=CODE1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MNAC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1060 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l187 lab=NC1}
C {devices/lab_pin.sym} 980 720 0 0 {name=l188 lab=EN}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l189 lab=NSC1}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MNBC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1060 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l191 lab=NSC1}
C {devices/lab_pin.sym} 980 840 0 0 {name=l192 lab=CODE1}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MPC1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 1460 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l195 lab=SW1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l196 lab=NC1}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l198 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=MNC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 1460 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l199 lab=SW1}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l200 lab=NC1}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MPAD1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1060 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l203 lab=ND1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l204 lab=EN}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPBD1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1260 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l207 lab=ND1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l208 lab=NC1}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l210 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=MNAD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1060 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l211 lab=ND1}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l212 lab=EN}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l213 lab=NSD1}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1240 0 0 {name=MNBD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1060 1220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1210 0 1 {name=l215 lab=NSD1}
C {devices/lab_pin.sym} 980 1240 0 0 {name=l216 lab=NC1}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1020 1240 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=MPD1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 1460 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l219 lab=DP1}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l220 lab=ND1}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l222 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MND1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 1460 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l223 lab=DP1}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l224 lab=ND1}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MPAC2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1660 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l227 lab=NC2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l228 lab=EN}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MPBC2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1860 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l231 lab=NC2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l232 lab=CODE2}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MNAC2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1660 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l235 lab=NC2}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l236 lab=EN}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l237 lab=NSC2}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 840 0 0 {name=MNBC2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1660 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l239 lab=NSC2}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l240 lab=CODE2}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1620 840 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MPC2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 2060 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l243 lab=SW2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l244 lab=NC2}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l246 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=MNC2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 2060 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l247 lab=SW2}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l248 lab=NC2}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MPAD2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1660 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l251 lab=ND2}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l252 lab=EN}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l254 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=MPBD2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {logic size, lvt for ss} 1860 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l255 lab=ND2}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l256 lab=NC2}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l258 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=MNAD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1660 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1090 0 1 {name=l259 lab=ND2}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l260 lab=EN}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l261 lab=NSD2}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1240 0 0 {name=MNBD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, so doubled} 1660 1220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1210 0 1 {name=l263 lab=NSD2}
C {devices/lab_pin.sym} 1580 1240 0 0 {name=l264 lab=NC2}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 1620 1240 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MPD2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt so that the gate still pulls up at ss 1.62 V -40 C} 2060 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l267 lab=DP2}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l268 lab=ND2}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l270 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MND2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic size} 2060 1100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l271 lab=DP2}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l272 lab=ND2}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l274 lab=VSS}
