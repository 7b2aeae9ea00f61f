.subckt core TANKP TANKN CS TD VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF NBIAS VDD VSS
xcoil TANKP TANKN VDD tankcoil
xpair TANKP TANKN CS VSS pair
xfilter CS TD filtercoil
xtail TD NBIAS IREF EN CODE0 CODE1 CODE2 VDD VSS tail
xvaractor TANKP TANKN VTUNE VSS varactor
xbandbank TANKP TANKN BAND0 BAND1 VDD VSS bandbank

* ESTIMATED WIRE LOADS
* Each is dropped once its blocks are drawn and extracted. The tank nets carry 20 fF of
* routing plus 2% of the MIM whose bottom plate sits on them (3230 um2 or 6.55 pF on each
* tank net: varactor coupling 5.06 pF, band bank 0.50 and 0.99 pF). No MIM bottom plate
* sits on CS or TD.
cwire_tankp TANKP VSS 151f
cwire_tankn TANKN VSS 151f
cwire_cs CS VSS 15f
cwire_td TD VSS 20f
.ends core
