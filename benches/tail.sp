MBARO-tank tail mirror alone: current into TD at each code and the enable kick

.param t_enable=200n en_start=0 bit0=0 bit1=0 bit2=0

* SUPPLY AND TESTER SOURCES
vdd vdd 0 {vdd}
vtester vtester 0 3.3
iiref vtester iref 25u
riref vtester iref 10meg
cnbias nbias 0 30f

* TD LOAD
* Four 5.73 um poly resistors in parallel (about 25 ohm) from 0.95 V keep TD near 0.85 V, and let
* it fall by a few millivolts a code step as the pair's common source does.
vtd td_s 0 0.95
xrtd1 td_s td_r 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
xrtd2 td_s td_r 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
xrtd3 td_s td_r 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
xrtd4 td_s td_r 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
vitd td_r td 0

* LOGIC INPUTS THROUGH 1 KOHM
ven en_s 0 pulse({en_start*vdd} {vdd} {t_enable} 100p 100p 1 2)
ren en_s en 1k
vcode0 code0_s 0 pulse({bit0*vdd} {bit0*vdd} 0 100p 100p 1 2)
rcode0 code0_s code0 1k
vcode1 code1_s 0 pulse({bit1*vdd} {bit1*vdd} 0 100p 100p 1 2)
rcode1 code1_s code1 1k
vcode2 code2_s 0 pulse({bit2*vdd} {bit2*vdd} 0 100p 100p 1 2)
rcode2 code2_s code2 1k

xdut td nbias iref en code0 code1 code2 vdd 0 tail

.save i(vitd) v(td)
.control
set num_threads=1

* ENABLE EDGE AT CODE 0
tran 1n 1u 0 1n
meas tran itd_enable_a find i(vitd) at=500n
set kick = $&itd_enable_a

* SETTLED CURRENT AT EACH CODE, EN HIGH
alterparam en_start=1
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam bit0=$&b0
  alterparam bit1=$&b1
  alterparam bit2=$&b2
  reset
  op
  let itd_ma = i(vitd)*1000
  let td_mv = v(td)*1000
  echo itd_code$code = $&itd_ma
  echo td_code$code = $&td_mv
  if $code eq 0
    set settled = $&itd_ma
  end
end

* KICK 300 NS AFTER EN AGAINST THE SETTLED CODE 0 CURRENT
let kick_pct = 100*($kick*1000 - $settled)/$settled
print kick_pct
.endc
.end
