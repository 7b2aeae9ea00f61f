* MBARO-tank macro: core, output buffer, peak detector and flag comparator

.subckt mbaro_tank VDD VSS VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF VB VREF
+ OUTP OUTN DET DREF FLAG TANKP TANKN CS TD
xcoil TANKP TANKN VDD tankcoil
xactive VDD VSS VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF VB VREF
+ OUTP OUTN DET DREF FLAG TANKP TANKN CS TD mbaro_active
.ends mbaro_tank

* MACRO WITHOUT ITS TANK COIL
* The model bench drives this from sources on the tank nodes, so that the coil enters the model only.
.subckt mbaro_active VDD VSS VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF VB VREF
+ OUTP OUTN DET DREF FLAG TANKP TANKN CS TD
xcore TANKP TANKN CS TD VTUNE BAND0 BAND1 CODE0 CODE1 CODE2 EN IREF NBIAS VDD VSS core_active
xbuffer TANKP TANKN OUTP OUTN NBIAS EN VDD VSS buffer
xdetector TANKP TANKN VB VREF DET DREF DTH NBIAS VDD VSS detector
xcomparator DET DTH FLAG NBIAS VDD VSS comparator

* ESTIMATED WIRE LOADS
* Routing between the leaves, until the macro is assembled. Tank taps to the buffer and
* detector: 15 fF of routing each side.
cwire_tap_p TANKP VSS 15f
cwire_tap_n TANKN VSS 15f
cwire_nbias NBIAS VSS 30f
cwire_det DET VSS 8f
cwire_dth DTH VSS 8f
cwire_dref DREF VSS 10f
cwire_flag FLAG VSS 10f
cwire_outp OUTP VSS 40f
cwire_outn OUTN VSS 40f
.ends mbaro_active
