MBARO-tank varactor capacitance per um of width against gate length
* Quasi-static C from a 100 MHz admittance at the two ends of the tuning range, with
* sources, drains and bulk grounded as in the varactor cell.

.param vg=0.2
vg500 g500 0 dc {vg} ac 1
xm500 0 g500 0 0 sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=120 ad=90 as=90 pd=656 ps=656
vg350 g350 0 dc {vg} ac 1
xm350 0 g350 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.35 nf=500 ad=145 as=145 pd=1200 ps=1200
vg300 g300 0 dc {vg} ac 1
xm300 0 g300 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.3 nf=500 ad=145 as=145 pd=1200 ps=1200
vg260 g260 0 dc {vg} ac 1
xm260 0 g260 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.26 nf=500 ad=145 as=145 pd=1200 ps=1200

.control
set num_threads=1
foreach tune 0.2 1.4
  alter vg500 dc = $tune
  alter vg350 dc = $tune
  alter vg300 dc = $tune
  alter vg260 dc = $tune
  ac lin 1 100meg 100meg
  let c500 = -imag(i(vg500)) / (2 * pi * 1e8) / 600 * 1e15
  let c350 = -imag(i(vg350)) / (2 * pi * 1e8) / 1000 * 1e15
  let c300 = -imag(i(vg300)) / (2 * pi * 1e8) / 1000 * 1e15
  let c260 = -imag(i(vg260)) / (2 * pi * 1e8) / 1000 * 1e15
  let mv = $tune * 1000
  echo "ff_per_um_l500_at$&mv = $&c500"
  echo "ff_per_um_l350_at$&mv = $&c350"
  echo "ff_per_um_l300_at$&mv = $&c300"
  echo "ff_per_um_l260_at$&mv = $&c260"
end
.endc
.end
