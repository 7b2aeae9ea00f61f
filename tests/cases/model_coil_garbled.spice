.subckt tankcoil TANKP TANKN CT
l1 TANKP np 0.6667n
r1 np CT one.25
r2 CT nn 1.2566
l2 nn TANKN 0.6667n
k1 l1 l2 0.5
.ends tankcoil
