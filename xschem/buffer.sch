v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/buffer.py. Edit the script, not this file.} -400 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=TANKP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=TANKN}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {INPUT DIVIDERS} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=10.6 L=10.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {series 0.23 pF, bottom plate on TANKP. With C2 and the M1 gate it passes about two thirds of the tank swing} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=GP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TANKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C2 W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {shunt 0.02 pF, small so that a 0.45 V tank at ss 125 C still gives -13 dBm} 40 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 lab=GP}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 W=10.6 L=10.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {series 0.23 pF, bottom plate on TANKN} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=GN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=TANKN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C4 W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {shunt 0.02 pF} 640 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 170 0 0 {name=l7 lab=GN}
C {devices/lab_pin.sym} 600 230 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {41 kohm, input high-pass near 12 MHz} 40 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 lab=GP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 lab=VB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {41 kohm} 640 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 370 0 0 {name=l12 lab=GN}
C {devices/lab_pin.sym} 600 430 0 0 {name=l13 lab=VB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l14 lab=VSS}
T {PAIR AND TAIL} 0 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M1 L=0.15 W=48 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small pair for a small CS capacitance, because the 2f0 ripple on CS drives HD2. 24 units of two 1 um fingers each, common-centroid} 60 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 670 0 1 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} -20 700 0 0 {name=l16 lab=GP}
C {devices/lab_pin.sym} 20 730 0 1 {name=l17 lab=CS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M2 L=0.15 W=48 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {OUTP follows TANKP in phase} 660 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 670 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 580 700 0 0 {name=l20 lab=GN}
C {devices/lab_pin.sym} 620 730 0 1 {name=l21 lab=CS}
C {devices/lab_pin.sym} 620 700 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M3 L=0.15 W=48 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {runs at the edge of saturation, so its channel isolates the 0.5 pF of M4 and M5 from CS. 48 fingers, so that no 1 um strip carries more than its three via1 cuts allow at 125 C} 60 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l23 lab=CS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l24 lab=VC}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l25 lab=TC}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M4 L=0.15 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {EN switch above the mirror, so its 8 ohm drop does not reach the mirror Vgs} 60 1280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l27 lab=TC}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l28 lab=EN}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l29 lab=TM}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M5 L=0.5 W=920 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {46 fingers of 20 um, about 5.4 mA at tt. The current, not the gate swing, holds HD2 at ss 125 C} 60 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l31 lab=TM}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l32 lab=NBIAS}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l34 lab=VSS}
T {OUTPUT LOADS} 600 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C5 W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.3 pF shunt filters 2f0 harder than f0, trading 0.4 dB of output for 0.8 dB of HD2} 640 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 970 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C6 W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {shunt 0.3 pF} 640 1280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l38 lab=VSS}
T {BIAS CHAIN} 1200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R3 W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
T {40 kohm, about 6 uA in the bias chain} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l40 lab=VB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {21 kohm, puts the M3 gate 0.12 V below VB} 1240 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l42 lab=VB}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l43 lab=VC}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode lifts VB by one nfet Vgs, so CS keeps the tail headroom at ss and -40 C} 1260 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 lab=VC}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 lab=VC}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 lab=Y}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 900 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100 kohm, 0.57 V at Y at tt} 1260 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l49 lab=Y}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C7 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF holds the M3 gate still at 2f0} 1540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l52 lab=VC}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l53 lab=VSS}
