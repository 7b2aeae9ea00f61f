v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/core.py. Edit the script, not this file.} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TANKP}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=TANKN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MVP L=0.26 W=1600 nf=800 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inversion-mode varactor, L 0.26 um for a low channel resistance, the shortest length whose fingers take gate contacts at both ends} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VGP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RVP W=1.41 L=1.2 model=res_high_po spiceprefix=X mult=1}
T {about 0.55 kohm, FM noise against tank loss, see the design notes} 40 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l5 lab=VTUNE}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l6 lab=VGP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -200 0 0 {name=CVP W=30.7 L=30.7 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {coupling cap, twice the varactor at 1.4 V so the gate sees most of the swing} 190 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 150 -230 0 0 {name=l8 lab=VGP}
C {devices/lab_pin.sym} 150 -170 0 0 {name=l9 lab=TANKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -200 0 0 {name=CTP W=14.6 L=14.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {fixed trim, sets the top of BAND 0 at ss, 1.62 V, 125 C and with high MIM at ff, with the detector's common-mode taps in place} 290 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 250 -230 0 0 {name=l10 lab=TANKP}
C {devices/lab_pin.sym} 250 -170 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MVN L=0.26 W=1600 nf=800 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inversion-mode varactor, L 0.26 um for a low channel resistance, the shortest length whose fingers take gate contacts at both ends} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=VGN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RVN W=1.41 L=1.2 model=res_high_po spiceprefix=X mult=1}
T {about 0.55 kohm, FM noise against tank loss, see the design notes} 440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l16 lab=VTUNE}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l17 lab=VGN}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -200 0 0 {name=CVN W=30.7 L=30.7 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {coupling cap, twice the varactor at 1.4 V so the gate sees most of the swing} 590 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 550 -230 0 0 {name=l19 lab=VGN}
C {devices/lab_pin.sym} 550 -170 0 0 {name=l20 lab=TANKN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -200 0 0 {name=CTN W=14.6 L=14.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {fixed trim, sets the top of BAND 0 at ss, 1.62 V, 125 C and with high MIM at ff, with the detector's common-mode taps in place} 690 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 650 -230 0 0 {name=l21 lab=TANKN}
C {devices/lab_pin.sym} 650 -170 0 0 {name=l22 lab=VSS}
