* Core with a resistor from each tank node to its pair gate, in a subcircuit of its own
.subckt pair_gates TANKP_PAIR TANKN_PAIR GP GN CS VSS
xpair TANKP_PAIR TANKN_PAIR GP GN CS VSS pair_split
rg_p TANKN_PAIR GP 12.5
rg_n TANKP_PAIR GN 12.5
.ends pair_gates

.subckt core_active TANKP TANKN CS TD VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF NBIAS VDD VSS
rs_pairp TANKP TANKP_PAIR 1.8
rs_pairn TANKN TANKN_PAIR 1.8
xgates TANKP_PAIR TANKN_PAIR GP GN CS VSS pair_gates
xfilter CS TD filtercoil
xtail TD NBIAS IREF EN CODE0 CODE1 CODE2 VDD VSS tail
xvaractor TANKP_VAR TANKN_VAR VTUNE VSS varactor
rs_varp TANKP TANKP_VAR
+ 0.35
cwire_cs CS VSS 15f
.ends core_active
