* Lumped inductor models. These are off-chip-like models built of plain R, L and K
* elements, not kit devices, and stay outside the layout because extraction gives no inductance.

* TANK COIL
* 2 nH differential from two coupled halves of 0.667 nH (k 0.5, so each half
* carries 1 nH of differential inductance). Series R of 2.51 ohm in all sets Q 12 at 2.4 GHz.
.subckt tankcoil TANKP TANKN CT
l1 TANKP np 0.6667n
r1 np CT 1.2566
r2 CT nn 1.2566
l2 nn TANKN 0.6667n
k1 l1 l2 0.5
.ends tankcoil

* FILTER COIL
* 4.79 nH was sized for 4.8 GHz with the 0.23 pF that the first drawn pair put on CS. With
* the pair's gate resistance in the core the filter sits near 5.0 GHz at tt over the cycle
* (design notes, filter in every band). Series R of 18.1 ohm sets Q 8 there.
.subckt filtercoil A B
l1 A mid 4.79n
r1 mid B 18.1
.ends filtercoil
