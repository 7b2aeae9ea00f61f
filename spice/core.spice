.subckt core TANKP TANKN CS TD VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF NBIAS VDD VSS
xcoil TANKP TANKN VDD tankcoil
xactive TANKP TANKN CS TD VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF NBIAS VDD VSS core_active
.ends core

* CORE WITHOUT ITS TANK COIL
.subckt core_active TANKP TANKN CS TD VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF NBIAS VDD VSS
xpair TANKP_PAIR TANKN_PAIR GP GN CS VSS pair
xfilter CS TD filtercoil
xtail TD NBIAS IREF EN CODE0 CODE1 CODE2 VDD VSS tail
xvaractor TANKP_VAR TANKN_VAR VTUNE VSS varactor
xbandbank TANKP_BANK TANKN_BANK BAND0 BAND1 VDD VSS bandbank

* ESTIMATED SERIES RESISTANCE
* The MIM model is ideal, the varactor model has no gate or channel resistance and the
* extraction holds capacitance only, so the resistance of each capacitor branch is estimated
* from the drawn geometry and the kit's sheet and contact resistances, referred to the
* leaf's tank port, with 0.1 ohm of tank bus between the leaves (design notes, Core layout).
rs_pairp TANKP TANKP_PAIR 1.7
rs_pairn TANKN TANKN_PAIR 1.7
rs_varp TANKP TANKP_VAR 0.35
rs_varn TANKN TANKN_VAR 0.35
rs_bankp TANKP TANKP_BANK 0.45
rs_bankn TANKN TANKN_BANK 0.45

* Gate resistance of the pair, each finger contacted at both ends, with its thermal noise
* (design notes). The models have no gate resistance.
rg_pairp TANKP GP 11
rg_pairn TANKN GN 11

* ESTIMATED WIRE LOADS
* Routing between the drawn leaves, which the core level does not draw. The leaves' own
* wiring and MIM bottom plates are in their extraction.
cwire_tankp TANKP VSS 20f
cwire_tankn TANKN VSS 20f
cwire_cs CS VSS 15f
cwire_td TD VSS 20f
.ends core_active
