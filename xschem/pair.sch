v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/core.py. Edit the script, not this file.} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TANKP}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=TANKN}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=GP}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=GN}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=CS}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {24 fingers of 4 um, gm/2 Rp over 1.5 at CODE 0 ss -40 C in BAND 3} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TANKP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=CS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M1, interdigitated with it} 360 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=TANKN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=GP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=CS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MD1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {end dummy, shares the outer CS diffusion} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=CS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=CS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MD2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {end dummy, shares the outer CS diffusion} 360 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 lab=CS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=CS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
