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
* 7.85 nH resonates with about 0.14 pF at CS (pair Cgs and Csb, dummies, wiring)
* at 4.8 GHz. Series R of 29.6 ohm sets Q 8 there.
.subckt filtercoil A B
l1 A mid 7.85n
r1 mid B 29.6
.ends filtercoil
