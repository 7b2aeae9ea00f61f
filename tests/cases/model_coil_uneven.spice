.subckt tankcoil TANKP TANKN CT
l1 TANKP np 0.6667n
r1 np CT 1.2566
r2 CT nn 1.2566
l2 nn TANKN 1.3333n
k1 l1 l2 0.5
.ends tankcoil
