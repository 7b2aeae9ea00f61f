Design notes
============

Each entry is a failure met while designing the macro, with its cause and the fix that
went in. Figures name the run that showed them.

Tail current kicked up by the enable edge
-----------------------------------------

When EN turned the legs on, the tail current ran 42% high and took microseconds to settle
(tail cell alone at tt, TD held at 0.85 V: 6.1 mA at 200 ns after EN, 4.3 mA at 5 us;
hand deck ``kick.sp``, 2026-12-23). The mirror drains jump from 0 V to about 0.85 V and push
their gate-drain charge onto the filtered gate node, which the 100 kHz filter then bleeds
off with a time constant of 1.6 us. Every code step did the same on a smaller scale.

- The code legs now steer their current to TD or to VDD, so a code step leaves the mirror
  drains where they were.
- A 0.17 pF MIM from the filtered gate to the inverted enable cancels the charge of the
  enable edge. The residual error is under 5% at tt, ss and ff (same deck).

Tail current drifting after each code step
------------------------------------------

In the first whole-macro runs the detector output still moved by about 6 mV between 300 and
500 ns after a code step, a third of one code's step (macro bench at tt, 2026-12-23). The
search and the tester's static sweep then disagreed by one code. TD moves by tens of
millivolts with the tail current, and that step reaches the filtered mirror gate through the
legs' gate-drain capacitance, to recover with the filter's 1.6 us time constant. Four
10.5 pF MOS capacitors now load the filtered gate and the filter resistor fell from 160 to
31 kohm, which keeps the pole near 100 kHz and cuts the kick about sixfold. The enable kick
after cancellation is now 1.2 mV on the gate, 0.5% of the current (tail cell at tt).

Tail with few long fingers
--------------------------

signoff's extraction writes every finger as a device, and the first tail had about 1,185
fingers of 1 um. We redrew its mirror with fingers of 30 um at the same 5 uA/um and the same
L of 0.5 um: the base leg is 20 fingers, the code legs 2, 4 and 8, the switches single fingers
of 12 to 30 um, and each MOS capacitor two fingers of 50 um. Three attempts failed first.

- A reference of one 5 um finger in front of 30 um legs gave currents 6.8% high at tt, 12.7% at
  ss and 1.6% at ff. The kit's model changes with finger width, and a 5 um finger falls into
  another bin than a 30 um one.
- The reference can't simply take the legs' finger width, because NBIAS also biases the buffer,
  detector and comparator, whose mirrors are 1 um fingers. At the same gate voltage a 30 um finger
  carries 24% (ff) to 49% (ss) more current per micron than a 1 um one, too wide a spread to trim.
- So the legs now mirror a local diode of two 30 um fingers (MNREF, 300 uA), fed by a PMOS
  mirror from a copy of the unit reference. With a plain PMOS diode on the copy, the copy's drain
  sat at 0.70 to 1.40 V over the corners against 0.72 to 0.82 V on the reference, and the copy
  and the PMOS mirror both follow their drain voltage by about 10% a volt. The currents came out
  6.1% high at tt, 2.8% low at ss and 14.6% high at ff. A cascode has no room at ss, where the
  PMOS diode leaves the copy's drain below NBIAS.
- The fix is a five-transistor amplifier (lvt input pair, 10 uA from two unit fingers on NBIAS)
  that drives the PMOS gates so that the copy's drain equals NBIAS. The local diode then sits
  within 30 mV of NBIAS, and the PMOS output matches its diode's drain too. A 0.8 pF Miller MIM
  across MPD compensates the loop, and a 10% step of IREF settles with at most 5% overshoot at
  tt, ss and ff. The chain adds 0.34 mA of supply current.
- One schematic run gave 25% too little current. The generator had placed MNREF and the first
  MOS capacitor at the same point, and xschem joined their pins. They now have places of their
  own.

The table gives the current into TD (mA) and the enable kick (current 300 ns after EN against
the settled value) from ``signoff sim signoff/mbaro_tank.toml tail --corner C`` on 2026-12-24.
"Old" is the 1 um design, "new" the schematic of the redesign, and "drawn" its Magic extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - CODE 0, old / new / drawn
     - CODE 7, old / new / drawn
     - Worst code error, new / drawn
     - Kick, old / new / drawn
   * - tt
     - 3.030 / 3.046 / 3.047
     - 5.130 / 5.159 / 5.161
     - +0.57% / +0.60%
     - 1.6% / 1.7% / 2.1%
   * - ss
     - 2.985 / 2.983 / 2.966
     - 5.068 / 5.067 / 5.040
     - -0.09% / -0.66%
     - 0.0% / -0.1% / 0.1%
   * - ff
     - 3.034 / 3.065 / 3.078
     - 5.134 / 5.188 / 5.209
     - +1.06% / +1.47%
     - 3.1% / 3.3% / 3.6%

The core barely moves. The tuning bench at tt gives 2.150 to 2.807 GHz with 98.9 MHz of
overlap, start-up at ss takes 12.99 ns, and the supply bench at tt gives 9.05 mA at CODE 7
(8.69 mA before), all run on 2026-12-24.

The tail bench (``benches/tail.sp``) feeds IREF from a 25 uA tester source with 10 Mohm across
it, holds TD near 0.85 V through four res_high_po in parallel from 0.95 V, and drives EN and
CODE through 1 kohm. The kick comes from one transient at CODE 0, the currents from an
operating point at each code.

Tail layout
-----------

This section describes the first drawing. The tail was redrawn in the second pass on phase
noise (Tail, second pass, below).

``layout/tail.tcl`` draws every device with the kit's Magic generators, gate contacts on top.
Drain and source strips run down in metal1 to metal2 tracks in the channel below their row,
gates run up to the channel above, and nets that leave a channel climb to metal3 spines between
the MIM column and the rows. The mirror is one row in two halves with a dummy at each end, the
legs paired about the gap and the local diode beside the centre. The rows from the bottom are the
logic's NMOS and PMOS, the mirror with RIN and RFILT, the switches and the reference copy.
The four MOS capacitors stand two by two to the right of the mirror and switch rows. Ctail,
CFILT, CKICK and the Miller MIM form a column on the left. The capacitors reach the spines
through metal4 lines.

``signoff run signoff/core.toml --only drc,lvs`` gives no violation in either deck and an LVS
match of 71 devices and 9 ports for the tail (2026-12-24). ``signoff extract signoff/core.toml
tail`` writes 142 devices (94 nfet and 35 pfet fingers, 11 MIM units, 2 resistors) and 395
parasitic capacitors. The cell is 276 by 178 um (49,300 um2), about twice what the core plan
allows for the whole core. Most of it is the MIM column, the channels and the spines.

To run a bench on the extraction we wrote a configuration of kind analog under ``build/`` with
the corners of the drawn core, every leaf's schematic, a layout key for the tail alone and the
tail bench, and ran
``signoff sim`` on it at each corner. That gave the "drawn" column above. The same configuration
with the tuning, start-up and macro benches gives, with only the tail extracted, 2.150 to
2.807 GHz and 98.7 MHz of overlap at tt, a start-up of 14.2 ns at ss, and at tt the flag code 4,
-13.6 dBm and -23.7 dBc. That macro run took 1,269 s of wall time against about 800 s for the
schematic on the same shared machine.

- A single 38-finger mirror row failed Magic's LU.2: the centre drain lay more than 15 um from
  any substrate tap. Two halves of 20 fingers, each with its own guard ring, pass.
- The generators draw at the origin of the cell being edited, wherever the box is. Each
  distinct device is drawn once in a cell of its own and placed as an instance.
- The MOS capacitors first had a row of their own on top, 270 by 225 um in all. Moved beside the
  rows, their via stacks to metal4 failed the 0.24 um2 minimum area of metal3 in both decks
  until the metal3 pads grew to 0.5 um.

A fixed flag threshold across corners
-------------------------------------

With one VREF for every corner, the flag code in BAND 3 came out as 4 at tt, 6 at ss and 1 at
ff (macro bench, 2026-12-23). The tank amplitude at a given code moves by about 20% between
ss and ff, while a code step moves it by only 7%. The testbench's tester now sets VREF the
way a production tester would: it measures the detector output at CODE 3 and CODE 4 with a
successive-approximation search of its own VREF source, and sets VREF halfway between them.

Tank amplitude far above the detector range
-------------------------------------------

With the tail at 3.0 mA plus 0.6 mA a step, the differential peak reached 2.09 V at CODE 7
in BAND 0 at tt (tuning bench, 2026-12-23), which overstresses the pair's gate and drain and
drives the buffer into hard switching. The tank's parallel resistance in the upper bands is
near the coil's own, about 450 ohm, not the 270 ohm that the budget assumed. The code range
was cut to 3.0 mA plus 0.3 mA a step (5.1 mA at CODE 7). CODE 0 keeps its 3.0 mA for the
start-up loop gain. BAND 0 is limited by the supply rather than the current, so the top codes
add little there, and the amplitude runs from about 0.47 V (CODE 0, BAND 3) to 1.28 V
(CODE 7, BAND 0) at tt (macro bench, 2026-12-23).

First band plan too high
------------------------

The first core cut put the top of BAND 0 at 3.18 GHz. A fixed MIM trim capacitor on each tank
node was added, the band bank was scaled to 0.9 times, and the plan was lowered by 2.3% so
that the margins at the high-MIM and low-MIM corners are about equal.

Tail compliance at a low TD
---------------------------

With TD at 0.2 V at ss the legs gave 88% of their current. Doubling every leg switch gained
only one point: the rest is the mirror's own output slope at a Vds of 0.175 V against a Vdsat
of 0.11 V. TD sits near 0.8 V in operation, so this was left as it is.

Buffer
------

- Hand decks with ``nrd=0.29`` instead of the kit's ``0.29 / W`` put tens of ohms in series
  with the wide tail device, which then gave 0.36 mA in place of 3.3 mA. The schematics keep
  the kit symbol's expressions.
- The EN switch below the tail mirror cost about 30% of the current through its 21 mV drop.
  It sits above the mirror now.
- The tail and switch capacitance on the pair's common source, about 520 fF, made the 2f0
  ripple there inject current and gave -16 dBc of second harmonic at 1.2 V. A series device
  with a decoupled gate now isolates that capacitance from the common source.
- A resistor divider from VDD put about 0.9 V on the gates at ss and left the tail without
  headroom. The gate bias now rides one nfet threshold above a resistor, so it tracks the
  corner (1.45 V at ss to 1.69 V at ff).

Detector and comparator
-----------------------

- The plan's 3% detector transfer error is out of reach with followers averaging 2.5 uA.
  Their conduction peaks are about ten times that, in moderate inversion, so the conduction
  deficit grows by about 40 mV from 0.4 to 1.2 V, and a replica can only centre it. The
  first cut held about 7% at every corner (see below for the second cut).
- The comparator lagged the slow ramp by 3% of the threshold with a 10 uA tail and L 4 um
  loads. The tail is now 20 uA and the loads L 2 um (lag 3.4 mV at a 0.4 V threshold).
- A plain inverter after the five-transistor stage trips near half the supply while the
  stage balances near VDD less a PMOS Vgs. The first inverter is a copy of the mirror load
  pulled down by a mirror, so it trips at the balanced level at every corner.

Core layout
-----------

The pair, the varactor and the band bank are drawn by Magic scripts in ``layout/`` with the
kit's device generators (``make layout``), and are signed off on our own extraction
(``make extract``), in which Magic's flat, capacitance-only netlist has its parallel MOS
fingers folded into one device with ``nf`` by ``scripts/fold_fingers.py``.

- The pair is one row of 26 two-finger units of 4/0.15 um: a dummy, then ABBA BAAB three
  times, then a dummy, so every source diffusion is CS. MBARO-tank architecture (Layout)
  asks for drain and gate straps mirrored about the cell's axis. At the minimum finger
  pitch the generator contacts the two fingers of a unit at opposite ends of the poly, and a
  mirror image would put two contacts side by side at the centre. The order is therefore
  antisymmetric about the centre, and a half turn maps M1 with TANKP's drain line, gate
  buses and m3 straps onto M2 with TANKN's.
- The varactor's N half is drawn on the right and the P half is its mirror image. Each half
  has 16 rows of 50 fingers of 2/0.26 um with two licon at each end of every gate and a tap
  at each row end, a column of four 30.7 um coupling MIMs with their bottom plates merged in
  m3, the 21.9 um trim MIM, and the 1.41 um res_high_po, inside one guard ring. The gate bars
  between the rows run into a column of m1 to m3, whose m4 runs along the left edge of all
  four coupling MIMs' top plates. Each row's sources and drains go to VSS on an m2 line into
  the spine on the axis. The resistor's length is read from the schematic netlist, so a new
  ``var_res_l`` in ``xschem/gen/core.py`` needs only ``make netlist layout extract``.
- The band bank stacks bit 1 over bit 0. Each bit's switch has 24 um fingers (10 for bit 0,
  20 for bit 1) with a p+ tap on each side. Its two MIMs sit mirrored about it, with their
  bottom plates outward on the TANKP and TANKN buses (m3 and m4, 3 um) and their top plates
  reached from the switch by an m3 comb: three bars for each of SP and SN across the
  fingers, each finger strip lifted to its own net's bars by via1 and via2 only under them,
  and the spines beside the bias resistors' heads lifted to m4 along their whole length. The
  bias resistors stand mirrored beside the switch, and the two inverters sit between them.

The kit's generator draws res_high_po only at the widths that the kit models (0.35, 0.69,
1.41, 2.85 and 5.73 um), so the varactor's bias resistor went from 1/5 um to 1.41/7.05 um,
the same number of squares. The tuning bench on the schematic did not move
(``signoff sim signoff/mbaro_tank.toml tuning --corner tt``, 2026-12-24: 2.150 to 2.808 GHz,
smallest overlap 99 MHz, as before).

.. figure:: layout_pair.png

   Pair (28 by 11 um). ``$PYTHON_EXE scripts/layout_png.py pair`` from the GDS of
   ``make layout``, 2026-12-24.

.. figure:: layout_varactor.png

   Varactor (146 by 139 um). ``$PYTHON_EXE scripts/layout_png.py varactor bandbank`` from
   the GDS of ``make layout``, 2026-12-24, as is the one below.

.. figure:: layout_bandbank.png

   Band bank (70 by 99 um).

Extraction
~~~~~~~~~~

Magic's own extraction, which signoff also runs, writes every finger as a device. The folded
netlist keeps the schematic's port order and Magic's coupling capacitors as they are. Wiring
capacitance is the sum of the coupling capacitors on a net (``make extract``, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Devices, Magic
     - Devices, folded
     - TANKP (fF)
     - TANKN (fF)
     - CS (fF)
   * - pair
     - 52
     - 3
     - 49.2
     - 49.2
     - 48.0
   * - varactor
     - 1612
     - 14
     - 473.8
     - 473.8
     -
   * - bandbank
     - 46
     - 18
     - 98.8
     - 99.3
     -

The pair's two dummies fold into one device (the match drops shorted devices). Of the pair's
tank capacitance, 23.1 fF on each side is to CS and 18.9 fF is between TANKP and TANKN.

Magic adds an m4 to m3 overlap capacitance of 84 aF/um2 under every MIM, in parallel with the
MIM device. The capm plate shields m4 from m3 there, so we take this term as spurious. It is
4.2 to 4.4% of each MIM: 317 fF of the varactor's 348 fF from TANK to gate, 40 fF of its
126 fF from TANK to VSS, and 61 fF of the band bank's per side. At first it was left in, so
that the extracted band plan would err low. At ff the binding band edge is the low one, which
the extra capacitance flatters, so scripts/fold_fingers.py now drops it (see MIM overlap in
the extraction, below).

The bands of the drawn core are run with the three drawn leaves extracted, the tail from its
schematic, and the estimated tank load cut from 151 to 20 fF (the 2% MIM part dropped, the
20 fF of routing between leaves kept). These runs are ``signoff sim`` of the core
configuration's tuning bench on a scratch copy with the tail's layout set to none. Figures
are the lowest and highest band edge in GHz and the smallest overlap in MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, first varactor
     - Schematic
     - Drawn leaves extracted
     - Extracted, 151 fF left in
   * - tt
     - 2.157 to 2.738, 112
     - 2.154 to 2.834, 167
     - 2.086 to 2.623, 147
     - 2.062 to 2.577, 142
   * - ss
     - 2.067 to 2.671, 117
     - 2.077 to 2.805, 174
     - 2.015 to 2.592, 153
     - 1.993 to 2.547, 148
   * - ff
     - 2.257 to 2.793, 86
     - 2.238 to 2.843, 134
     - 2.164 to 2.639, 120
     - 2.137 to 2.593, 116

The schematic columns are ``signoff sim signoff/mbaro_tank.toml tuning --corner C``, the first
with the 5/0.5 um varactor and the band bank's present switches, the second with the varactor
below, all on 2026-12-24. The extracted columns are from the same day. Every corner holds the
design margins on both the schematic and the extraction (lowest edge 2.266 GHz or less,
highest 2.588 GHz or more, overlap 30 MHz or more), with the least room at the top of the
extracted bands at ss (4 MHz). With the full 151 fF estimate left on the tank, which counts
the MIM bottom plates a second time, the top at ss falls 3 MHz short of 2.55 GHz.

Low-loss varactor
~~~~~~~~~~~~~~~~~

The first varactor's coupling branch had 1.5 to 2.1 ohm in each half against about 47 ohm
of reactance, most of it in the gate (0.9 ohm) and in the channel at L 0.5 um (0.3 to
0.9 ohm). The present one has 0.37 to 0.49 ohm (series resistance table below). A resistor
in series with each of the varactor cell's tank ports shows what this is worth at ss,
1.62 V, 125 C, where the tank is weakest (``signoff sim`` of the buffer bench of
``design/runs.toml`` at ``ss_lv_hot`` on a scratch copy of the core with the resistor,
2026-12-24, present varactor):

.. list-table::
   :header-rows: 1

   * - Series resistor (ohm)
     - Amplitude, CODE 0, BAND 3 (V)
     - Output power (dBm)
     - Amplitude, CODE 7, BAND 0 (V)
   * - 0
     - 0.461
     - -12.39
     - 1.082
   * - 0.25, present varactor's upper estimate
     - 0.426
     - -12.90
     - 0.972
   * - 0.5, first varactor's upper estimate
     - 0.395
     - -13.43
     - 0.878

The channel term goes as L squared at a fixed gate area, and the gate term as the square of
the finger width over L, so the new varactor has short fingers at a short length. L is
0.26 um, the shortest at which the kit's generator contacts every finger at both ends.
Below that it contacts the fingers at alternate ends, which would give four times the poly
term and twice the contact term. Fingers are 2 um wide. The quasi-static capacitance of nfet_01v8 with sources, drains and bulk grounded is,
per um of width (``signoff sim design/runs.toml varcv --corner tt``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - L (um)
     - C at 0.2 V (fF/um)
     - C at 1.4 V (fF/um)
     - Ratio
   * - 0.5
     - 1.49
     - 4.19
     - 2.81
   * - 0.35
     - 1.32
     - 3.05
     - 2.31
   * - 0.3
     - 1.22
     - 2.66
     - 2.18
   * - 0.26
     - 1.14
     - 2.35
     - 2.07

The overlap and fringe capacitance does not scale with L, so the ratio falls from 2.8 to 2.1.
In series with the coupling MIM the first varactor's 2.8 gave a ratio of 2.2 at the tank,
which no coupling capacitor reaches at L 0.26 um. We therefore kept the tank's swing, not
its ratio. The varactor grew to 1600 um, so that its swing at the tank between 0.2 and
1.4 V is 14% above the first cut's (1.05 against 0.92 pF, small-signal at tt). The coupling
MIMs grew to four of 30.7 um (7.6 pF, about twice the varactor at 1.4 V, as before), and the
trim MIM fell from 29.8 to 21.9 um to take up the higher minimum.

The first try, 1400 um with 28.7 um MIMs and a 25.9 um trim, matched the schematic's bands
(2.140 to 2.738 GHz at tt) but missed 2.55 GHz at ss once the leaves were extracted
(2.510 GHz, and 2.557 at tt and 2.592 at ff, with the 20 fF load). Its varactor gates
carried 313 fF of wiring to VSS against 106 fF before, and the band bank's wider switches
add SP to SN coupling. Both lower the top band only after extraction. The larger varactor
widens the span until both views hold their margins.

Series resistance
~~~~~~~~~~~~~~~~~

The simulation misses the resistance of the capacitor branches: the MIM model is ideal, the
extraction is capacitance only, and the kit's nfet_01v8 models have ``rgatemod = 0`` and a
sheet of 1 ohm on ``nrd`` and ``nrs``, so neither the poly gates nor the contacts appear. We
estimated the series resistance of each path from the drawn geometry, per tank node, at the
kit's typical values in the extraction section of its Magic technology: m1 and m2 0.125
ohm/sq, m3 and m4 0.047 ohm/sq, li 12.8 ohm/sq, poly 48.2 ohm/sq, licon 185 ohm on n+
diffusion and 152 ohm on poly, mcon 9.3 ohm, via 4.5 ohm, via2 and via3 3.41 ohm. The cut
counts were taken from the GDS.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Path, per tank node
     - Ohm
     - Derivation
   * - Varactor gate side, per half
     - 0.15
     - 800 fingers, each contacted at both ends: poly 48.2 x 7.7 / 12 = 31 ohm, two licon at
       each end (38 ohm), so 69 ohm a finger and 0.086 ohm in all; 17 m1 gate bars of 29 um
       (15 of 1.68 um, 2 of 0.64 um) with the current collected along them, 0.046 ohm; the
       column's 1584 via1, 1106 via2 and 948 via3 and the m4 along the MIMs, 0.02 ohm
   * - Varactor channel, per half
     - 0.06 to 0.18
     - L / (12 W un Cox (VG - Vt)) with un Cox about 250 uA/V2, at VG - Vt of 0.9 and 0.3 V.
       Below threshold the path is the substrate under the gate instead, not estimated
   * - Varactor sources and drains, per half
     - 0.08
     - 816 strips of 6 licon (0.038 ohm), 5 mcon and 6 via1 a strip (0.003 ohm), 16 m2 rows
       1.9 um wide and 29 um long into the axis (0.040 ohm). P and N return through the axis,
       so the differential current does not leave the cell
   * - Coupling MIM plates, per side
     - 0.08
     - merged m3 bottom plate fed at its foot, 0.0014 ohm/um with a quarter of the current
       leaving at each MIM (0.069 ohm), 560 via3 at the foot, top plates fed along their left
       edge by the gate column's m4 (0.004 ohm)
   * - Trim MIM plates, per side
     - 0.07
     - top plate fed along its lower edge (Rsh / 3), bottom plate fed along its edge next to
       the axis (Rsh / 3) through 117 via2 into the spine, joined to the other half's there
   * - Band bank bit 1, per side, switch on
     - 0.38
     - 10 drain strips of 70 licon (0.26 ohm), 66 mcon a strip (0.014 ohm), three stacks a
       strip of 9 via1 and 7 via2 (0.033 ohm), m1 between the stacks (0.005 ohm), m3 bars and
       171 via3 on the spine (0.037 ohm), m4 strap and top plate (0.022 ohm)
   * - Band bank bit 0, per side, switch on
     - 0.70
     - 5 drain strips of 70 licon (0.53 ohm), mcon and the stacks (0.08 ohm), m3 bars and
       spine (0.033 ohm), 10 um of m4 strap and top plate (0.036 ohm)
   * - Band bank tank bus
     - 0.19
     - 24 um of the 3 um m3 and m4 bus (1203 via3) from its middle to each unit
   * - Pair drain contacts, per device
     - 1.7
     - 12 drain strips of 11 licon (1.4 ohm), via1 at two cuts a strip (0.19 ohm), mcon and
       m1 (0.1 ohm). This path carries the drain current; the tank's capacitive current
       through it is small
   * - Pair gate, per device
     - 26
     - 24 fingers contacted at one end: poly 48.2 x 26.7 / 3 = 428 ohm, one licon (152
       ohm), li stub (27 ohm)
   * - Tank bus between the leaves
     - 0.1
     - not drawn. We assume 10 um of stacked m4 and m5 over 150 um with the loads spread
       along it

Referred to the varactor's tank port at mid-tune (0.8 V: coupling branch about 2.4 pF with
0.37 to 0.49 ohm, trim 0.97 pF with 0.07 ohm), the varactor looks like 0.19 to 0.25 ohm in
series on each side. The first varactor's coupling branch, about 1.6 pF with 1.5 to 2.1 ohm,
gave 0.37 to 0.50 ohm by the same sum. As a parallel resistance on each tank node at
2.4 GHz the varactor cell goes from about 0.8 to 1.1 kohm to about 1.6 to 2.1 kohm. The band
bank in BAND 3, each unit with its own bus segment, looks like 0.35 ohm in series on each
side (1.8 ohm with the first cut's switch wiring).

Layout failures
~~~~~~~~~~~~~~~

- The first varactor lifted its gate to the coupling MIMs through one stack of about a
  square micron, with two via2 and two via3 cuts: about 4.5 ohm in series with each half,
  which would have held the varactor branch's Q between 3 and 10. The gate bars now run into
  a column of m1 to m4 over the whole block (648, 455 and 384 cuts), under 0.05 ohm.
- The generator's gate pads hold one licon each, 152 ohm, which made the licon the largest
  part of the varactor's gate resistance (0.63 ohm a half). A second licon on every pad,
  with the rows 0.4 um further apart, brought the gate side from 1.3 to 0.9 ohm.
- The generator joins the bottom plates of a MIM column only through an m4 strip 0.52 um
  wide along one side, 9.6 ohm from end to end of the 106 um column. We merged the plates
  in m3 and tied the column's foot to the tank strap with 462 via3.
- The first band bank stacks had six via2 and six via3 cuts, about 1.1 ohm. They are 3 um
  stacks with 21 of each now.
- DRC on the first drawings: a 0.05 um m1 notch between the top gate bar and the bias
  resistor's head (the resistor moved up 1 um); varactor rows more than 15 um from a tap
  (LU.2, taps added at both row ends); a band bank via stack 0.6 um from a MIM's bottom
  plate and 0.8 um from its capm (1.2 and 1.34 um asked, the MIMs moved out 1 um); the
  inverters' unused gate pads under the m1 area rule (extended); via1 flush with the end of
  an m2 riser (met2.5).
- The varactor's second licon on each gate pad sat 0.17 um from the generator's, which is
  legal for licon but not for the mcon above it (mcon.2, 0.19 um). Both moved up 0.02 um.
- The band bank's 24 um switch fingers reached more than 15 um from the nearest tap
  (LU.2). Each switch now has a p+ tap on each side, tied in m1 over its top to the ring.
- Via3 under the band bank's tank buses overlapped the MIM generator's own via3 column and
  made irregular cuts (KLayout via3.1 and via3.2). The bus via3 now starts beyond it.
- With every switch strip strapped in m2 over its whole length, SP and SN of bit 1 coupled
  by 143 fF (72 fF for bit 0) and lowered the top of BAND 0 by about 3% in the extraction.
  The strips are now lifted only under their own net's m3 bars, which leaves 92 and 46 fF.
- The varactor's m2 rows, 2.4 um wide, overhung the gate bars' edges. At 1.9 um the gate's
  wiring capacitance to VSS fell from 348 to 313 fF at 1400 um (355 fF at 1600 um).
- Magic's ext2spice, without ``-d``, wrote the pair's whole CS diffusion (38 um2) onto one
  dummy on top of the fingers' shares, which doubled the diffusion on CS. Our extraction
  runs with ``-d``, which shares each node's area out among the devices on it.
Flag threshold with no margin
-----------------------------

The first cut's flag threshold error was 9.99% in the worst of 30 mismatch samples at tt and
0.4 V (mean 3.1%), against the 10% limit. The kit's continuous models vary only the threshold,
by A / sqrt(W L) with A = 5.46 mV um for nfet_01v8_lvt, 10.9 mV um for pfet_01v8_lvt and
3.36 mV um for nfet_01v8. We found each device's share with a hand deck at tt that drives the
detector and comparator as the flag bench does at 0.4 V, moves one gate by 2 mV at a time and
scales the shift of the trip amplitude by that device's sigma (``shares.py`` outside the
repository, nominal models, 2026-12-24). The DREF replica and its sink are not in the flag
path. They set the detector's own offset instead.

.. list-table:: Sigma of the trip amplitude at tt, 0.4 V threshold
   :header-rows: 1

   * - Device
     - First cut, sigma Vth (mV)
     - First cut, share (mV)
     - Now, sigma Vth (mV)
     - Now, share (mV)
   * - DET sink M3
     - 4.75
     - 6.90
     - 0.84
     - 0.68
   * - DTH replica M6
     - 2.23
     - 5.30
     - 1.07
     - 2.42
   * - DTH sink M7
     - 2.37
     - 3.81
     - 0.30
     - 0.24
   * - Followers M1, M2, each
     - 2.73
     - 3.26
     - 1.93
     - 2.20
   * - Comparator pair, each
     - 0.96
     - 2.34
     - 0.68
     - 1.56
   * - Comparator mirror, each
     - 2.72
     - 2.60
     - 1.36
     - 1.02
   * - All others together
     -
     - 0.4
     -
     - 0.2
   * - Root sum of squares
     -
     - 11.7 (2.9%)
     -
     - 4.8 (1.2%)

The largest share was the DET sink, a single 1 by 0.5 um device whose current error moves
DET through the followers' log law. The 30 samples agree with the sums: their trip amplitude
had a sigma of 15.0 mV before and 4.7 mV now. The changes:

- Every sink of the detector is now L 8 um (M3 2/8, M5 and M7 16/8), which cuts their threshold
  mismatch about sixfold and keeps their ratios equal at every corner.
- Replicas 52/0.5 (26 um2, four times the area), followers 16/0.5 (8 um2), comparator pair
  32/2 and mirror 16/4 (64 um2 each).
- The first inverter's PMOS, which copies the mirror's W/L, is now 4/1. A full copy of an
  8/8 mirror put 0.5 pF on OUT1, and the comparator lagged the 2 us ramp by 7 mV, a
  systematic error of +4.3% at 0.4 V (two-sample flag run at tt). The lag is now about 1 mV.
- That 8/8 mirror (W/L 1) had a smaller share, but its Vsg left the pair too little drain
  headroom: at ss, 1.62 V and 125 C the comparator stopped deciding a 5 mV input above 0.98 V
  of common mode (hand DC sweep). With 16/4 it decides from 0.4 to 1.2 V at tt, at ss with
  1.62 V and -40 or 125 C, and at ff with 1.98 V and 125 C, as the first cut did.

At a 1.2 V threshold the sum is 4.1 mV (0.34%), and the systematic part of the error is the
detector's transfer error at 1.2 V.

Detector transfer curvature
---------------------------

The first cut's ratio of DET - DREF to half the amplitude fell from 1.009 at 0.4 V to 0.929
at 1.2 V (tt), and no replica current could bring that below about 5.5%. We traced three
causes:

- The followers peaked in moderate inversion, so the conduction deficit grew faster than the
  weak-inversion term (n UT / 2) ln A.
- DET rises by about 0.4 V over the range, so the followers' Vds falls by as much. DIBL
  (about 15 mV/V for nfet_01v8_lvt, at L 0.5 and at L 1 alike) then raises their threshold by
  about 6 mV, a gain loss of 1.5%.
- The 0.82 pF coupling divider lost 2.0 to 2.3% to the follower gate.

The followers now run at 0.7 uA average each on 16 um (DET sink 1.4 uA), in weak inversion.
Each follower's drain sits on its own tank node instead of VDD: at the conduction peak the
drain is at VDD + A/2 and the source near VB + A/2 - Vgs, so Vds stays near VDD - VB + Vgs
at every amplitude, which is also the replicas' Vds, and DIBL cancels. The average follower
current is drawn from the tank, 1.4 uA against milliamperes of tail. The coupling MIMs are
3.2 pF (40 by 40 um), which loses 0.5 to 0.8%. The replicas run at about six times a
follower's average current density, which centres what remains.

A first try with a 0.7 uA sink was flatter still, but DET then settles with C n UT / I near
45 ns, and at 1.2 V the last 20 ns of each 150 ns step still moved by 1.4 mV. The 1.4 uA sink
with a 0.25 pF hold MIM keeps that under 0.5 mV (the bench's settle_a12_mv).

The remaining error is the weak-inversion limit. After centring, (n UT / 2) ln A alone leaves
about 2.3% at 27 C and 3% at 125 C, and the replica's offset, n UT ln of a density ratio, is
more strongly proportional to temperature than the centre that each corner wants. The replica
width is the compromise between tt, ff and the hot crossings.

.. list-table:: Detector error, 0.4 to 1.2 V, ``signoff sim signoff/mbaro_tank.toml detector``, 2026-12-24
   :header-rows: 1

   * - Case
     - First cut (%)
     - Now (%)
   * - tt (``--corner tt``)
     - 7.08
     - 4.76
   * - ss (``--corner ss``)
     - 6.74
     - 4.66
   * - ff (``--corner ff``)
     - 7.24
     - 4.75
   * - ss, 1.98 V, -40 C (``--corner ss --at vdd=1.98 --at temp=-40``)
     -
     - 4.67
   * - ff, 1.62 V, 125 C (``--corner ff --at vdd=1.62 --at temp=125``)
     -
     - 4.73
   * - ss, 1.62 V, 125 C (``--corner ss --at vdd=1.62 --at temp=125``)
     -
     - 4.10
   * - tt, 30 mismatch samples (``--corner tt --samples 30``)
     -
     - worst 5.66, mean 4.83

The mismatch run's DET - DREF offset has a sigma of 1.73 mV, as the shares predict (1.75 mV,
mostly the DREF replica and the followers). That is 0.9% at 0.4 V on top of the systematic
error. The worst sample, 5.66%, is above the 5% design target, which the systematic error
alone meets, and well inside the 10% limit.

.. list-table:: Flag threshold error at tt, ``signoff sim signoff/mbaro_tank.toml flag --corner tt --samples 30``, 2026-12-24
   :header-rows: 1

   * - Threshold
     - First cut, worst / mean (%)
     - Now, worst / mean (%)
   * - 0.4 V
     - 9.99 / 3.10
     - 3.48 / 1.49
   * - 1.2 V (``--at threshold=1.2``)
     -
     - 4.47 / 3.86

At 1.2 V the mean of 3.9% is the detector's own transfer error there (ratio 0.958 at tt).

The detector and comparator draw 46.9 uA at tt, against 63.6 uA in the first cut (the
detector bench's supply_ua less the 25 uA reference, 71.9 and 88.6 uA).

Note that the coupling MIMs' bottom plates sit on the tank nodes. At the 2% that the core's
wire loads assume, 3.2 pF adds 64 fF a side that no netlist holds yet, and the follower gates
add about 20 fF a side through the MIMs (about 17 fF in the first cut). The tuning bench
moved by at most 6 MHz (band_high 2.802, 2.735 and 2.859 GHz at tt, ss and ff, overlap 71 MHz
at ff, ``signoff sim signoff/mbaro_tank.toml tuning --corner tt,ss,ff``, 2026-12-24, before the
comparator's last change, which does not load the tank).

The whole macro still finds and shifts out flag code 4 at tt, ss and ff
(``signoff sim signoff/mbaro_tank.toml macro --corner tt``, then ``--corner ss,ff``,
2026-12-24). Output power at CODE 0, BAND 3 is -13.65, -14.21 and -13.20 dBm, and HD2 at
CODE 7, BAND 0 is -23.75, -24.12 and -22.95 dBc, against -23.9, -24.2 and -23.1 dBc in the
first cut. With the follower drains moved back to VDD in a scratch copy, HD2 at ff was
-22.97 dBc, so the drains on the tank do not cause the 0.15 dB. The supply bench reads 8.68 mA at CODE 7 and tt (``signoff sim
signoff/mbaro_tank.toml supply --corner tt``).

Detector read in the running tank
---------------------------------

The detector bench drove the detector through 135 ohm with a pure differential sine whose common
mode was held at VDD, and gave 6.35, 6.06 and 6.51% at tt, ss and ff. Read in the oscillating
macro (CODE 7, BAND 0, VTUNE 0.8 V, DET - DREF against the mean cycle peak of TANKP - TANKN,
1 pF on DET and on DREF), the same detector read -9.3% at tt, -9.5% at ss and -8.6% at ff, and
at ss its reading moved from -9.5% (BAND 0, 0.8 V) to +3.7% (BAND 2, 0.6 V) at amplitudes of
0.95 and 0.77 V. These come from a scratch deck of the macro run with ``signoff sim`` on 47183fb
(2026-12-25).

The cause is the tank's common mode at twice the carrier, 20 to 100 mV of amplitude on each
node in these runs. Each follower takes its node's peak about the node's mean, which the gate
bias sets at VB, so the common mode's value at the carrier's peak adds to the reading. Its phase
against the carrier moves with the band and the tune, so the error moved by about 13% between
points of nearly equal amplitude. A peak against the node's valley would not see it, because a
2f0 term repeats every half cycle, but the followers only see the peak.

The hold MIM is now referenced to the tank's common mode instead of VSS. Two 7 by 7 um MIMs take
TANKCM from TANKP and TANKN, and 20 kohm of res_high_po holds it at VSS. The hold node (HOLD)
then moves with the same common mode that moves the followers' gates, so the voltage held
across the MIM is the node's peak less the common mode at that instant. A 5.6 kohm res_high_po
separates HOLD from the DET pin, whose 1 pF would otherwise hold HOLD still at 2f0. The taps load
each tank node with about 0.1 pF more. The hold sink went from 1.4 to 1.26 uA (W 1.8 um) to
centre the transfer again. The ports, the transfer constant and the replicas are unchanged.

The taps lowered every band edge by 1.4 to 1.8%, and at ff, 1.98 V, 125 C with high MIM the top
band edge fell to 2.546 GHz, under the 2.55 GHz limit (``signoff sim`` of the tuning bench on the
macro's configuration with that corner added, 2026-12-25). The varactor's trim MIMs, which set
the top of BAND 0, went from 16.4 to 14.6 um, 0.113 pF less on each node. The same runs then
gave 2.588 GHz there, 2.607 GHz at ss, 1.62 V, 125 C, and 2.680 and 2.693 GHz at ss and ff, where
the old circuit gave 2.678 and 2.693. signoff/core.toml, whose fixture holds the detector's
schematic, gave a coverage of 51.9 MHz at ff with both changes, against 54.7 MHz in the CI run of
eacc0d8.

In the schematic the common mode cancels almost fully: at ss, BAND 0 at 0.8 V and BAND 2 at
0.6 V read -5.3% and -5.2%, and tt at 0.8 V -4.9%, where the old circuit read -9.1%, +1.7% and
-8.1% with the same tank load. In the drawn cell HOLD carries about 65 fF of its own (the
followers' p-wells, the sink and the bus), and TANKCM about 15 fF, so roughly 60% of the common
mode cancels.

What remains is the followers' weak-inversion curvature: the transfer reads high at 0.4 V when
hot and low at the top of the range when cold. In the CI run of d190d25 (2026-12-25) the
detector row read 6.14, 6.30 and 5.94% at tt, ss and ff, the worst crossing 6.67% (ff, 1.62 V,
-40 C, read in place at BAND 0, CODE 7, 0.8 V), and the highest reading +5.0% (ss, 125 C, the
tank's own waveform at 0.4 V). The flag read in place was 3.0 to 4.3% at every corner and
crossing, and flag_offset's 30 samples at 0.4 V fell from 6.15% to 2.36% worst. Every point is
inside the specification's 10%, but the 5% design target is missed at the top of the range and
at 0.4 V when hot. A replica narrower than 52 um moves the hot bottom up as much as it lifts the
cold top, so the replica was kept.

The bench is now scripts/detector_bench.py. It runs the macro once, in rising amplitude so that
the hold settles from below: BAND 3, CODE 0 at 0.2 V, then BAND 0, CODE 7 at 0.2 V, then the
flag, then BAND 0, CODE 7 at 0.8 V. With 1 pF on DET the hold settles as C n UT / I, about 45 ns,
so each point gets 260 ns, and each prints its drift over its last 40 ns. The flag is read at
BAND 0, CODE 7, 0.2 V by a VREF ramp up and back down through the trip, centred on the
detector's own reading, and the two trips are averaged, because the comparator lags about 35 ns
at 0.4 mV/ns. The bench then drives the drawn detector and comparator with the node waveforms of
the 0.8 V point (five harmonics and the common mode), scaled to 0.4 to 1.2 V at the detector's
pins through 135 ohm. The scale ramps over 20 ns, because a step leaves a DC step on the
coupling MIMs that decays with the gate bias (56 kohm and 3.2 pF, 180 ns) and read +25% at the
first step of a trial run. A run takes about 3 CPU minutes. The detector row judges the worst of
the in-place points and the sweep at each corner; detector_crossings, flag_in_place and
flag_in_place_crossings are the project's own rows in signoff/mbaro_tank.toml.

The present detector on this bench before the change (the bench run on a copy of 47183fb with
``signoff sim``, 2026-12-25) gave 9.54% at tt, 9.84% at ss, 8.80% at ff and 8.53% at ss, 1.62 V,
125 C, every one at BAND 0, CODE 7, 0.8 V, and a flag error of 2.0 to 2.9% at 0.2 V. So it did
not fail the 10% row here. The amplitudes at BAND 0, CODE 7, 0.2 V were 0.86, 0.82 and 0.91 V
at tt, ss and ff, not the 1.13 to 1.19 V of the case that raised this, and at 0.2 V the common
mode happened to lift the old reading (-3.4 to -4.0%).

Pushing read before the frequency settled
-----------------------------------------

The pushing bench started each run with the tank nodes held at 0.15 V either side of VDD by .ic,
so that the slow nodes (the varactor gates, the tail's CS and TD, the coupling MIMs of the
buffer and the detector) started away from the values that the running tank gives them, and it
read the frequency over cycles 100 to 200 while these still moved. The frequency then drifted by
an amount that grew with the supply, and the bench read 2.5, 4.7 and 4.1 MHz/V at tt, ss and ff
in the CI run of eacc0d8. Each run now starts from its own operating point with a 20 fC
differential kick, as the start-up bench does, runs 150 ns and reads cycles 150 to 300. It prints
drift_ppm, the change of the period between the two halves of that window, worst over the twelve
runs. ``signoff sim signoff/mbaro_tank.toml pushing --corner tt`` (2026-12-25) gave 8.53 MHz/V
with 20 ppm of drift. The specification's 50 MHz/V holds by far, but supply ripple must be
budgeted on the new figures.

Model bench time-out beside the macro bench
-------------------------------------------

The lock now lists the whole macro's rows first and the model's next, so signoff starts the
model bench beside the macro bench's three corners, the start-up and supply benches and the
pushing bench. In the CI run of 594469a (2026-12-25) every corner of the model bench passed its
12 minutes under that load, and phase_noise and model_frequency had no value; the tail fault then
could catch nothing. The bench now has 30 minutes. In the CI run of d190d25 it ran 15.6 minutes
of wall time and 791 to 810 CPU seconds a corner.

Flag bench with FLAG high at the start
--------------------------------------

The flag bench printed flag_start_ok without acting on it, so a FLAG that starts high would
have turned a later edge into a threshold error. The bench now prints an error and no
threshold figure when FLAG is high before the ramp, so that run is void. Its ramp start is a
parameter (ramp_start, 0.75 of the threshold). The run ``signoff sim signoff/mbaro_tank.toml
flag --corner tt --samples 2 --at ramp_start=1.5`` starts the ramp above the threshold and
failed as it should: both samples stopped with that error, and the flag_offset row was not
measured (2026-12-24).

Tools
-----

- ngspice's ``meas`` in a control block does not take ``v(a,b)``. The benches measure a
  ``let`` vector of the difference.
- ngspice reads ``<`` in a control block as input redirection. Use ``lt``.
- A d_cosim instance of Icarus can't run again after ``reset`` ("This VVP simulation has
  already run"). The macro testbench therefore runs one transient, with the tester's
  sequence in Verilog beside the sequencer.
- Icarus 13 rejects ``inside`` and gave a wrong ``$isunknown`` on a concatenation. The RTL
  uses plain comparisons and the testbench an XOR reduction against ``x``.
- xschem comments out the top ``.subckt`` unless ``top_is_subckt`` is set.
- ngspice's ``compose NAME values`` reads a negative value as a subtraction from the one
  before it (``values 300 -30.5 91.6`` gives two elements, 269.5 and 91.6). Build a vector
  that can hold negative numbers element by element.
- Magic's Tcl interpreter already defines names such as ``count``, and a script's array of the
  same name fails with "variable isn't array". The layout scripts use other names.
- ngspice's ``let`` puts a vector in the current plot, so a loop of ``op`` runs loses it. The
  tail bench keeps its loop state in ``set`` variables.

Varactor bias resistors against their FM noise
-----------------------------------------------

The varactor gates are biased from VTUNE through res_high_po. Each gate node carries about
7 pF (the 5 pF coupling MIM and the varactor), so 2 kohm puts the pole near 11 MHz and the
resistors' noise reaches the gates unfiltered at 1 MHz. We measured the local tuning gain of
the first cut over VTUNE in 0.1 V steps at CODE 3 (``make kv``, that is ``signoff sim
design/runs.toml kv --corner tt``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Band
     - 0.2 V (GHz)
     - 0.8 V (GHz)
     - 1.4 V (GHz)
     - Peak gain (MHz/V)
     - at VTUNE (V)
   * - 0
     - 2.831
     - 2.565
     - 2.512
     - 516
     - 0.45
   * - 1
     - 2.644
     - 2.412
     - 2.373
     - 478
     - 0.45
   * - 2
     - 2.484
     - 2.282
     - 2.253
     - 432
     - 0.45
   * - 3
     - 2.352
     - 2.174
     - 2.150
     - 392
     - 0.45

Most of the tuning happens between 0.2 and 0.9 V, and above 1.0 V the gain is under 30 MHz/V.
``.noise`` of the varactor cell alone (``signoff sim design/runs.toml varnoise --corner tt``)
gives 5.74 nV/rtHz on a gate at 1 MHz, the thermal noise of 1.99 kohm, so the poly resistor
does make noise in ngspice. Each resistor moves only its own half of the tank, at half the
gain, so the two together give L = Kv^2 k T R / df^2, which is -116.6 dBc/Hz at 1 MHz for
516 MHz/V and 2 kohm at 27 C.

The resistors also load the tank through the coupling MIM. A larger R moves the pole below
1 MHz only above about 200 kohm, where the tuning port's own bandwidth falls to tens of kHz
and would sit inside a synthesizer loop, so we kept R small and weighed its loss. With 1 kohm
in place of 2 kohm (buffer bench at ss, 1.62 V, -40 C, ``signoff sim design/runs.toml buffer
--corner ss`` on a copy with the resistor halved) the tank amplitude fell by 1.9% at CODE 0,
BAND 3 (0.392 to 0.385 V) and by 2.6% at CODE 7, BAND 0 (1.138 to 1.108 V), and the output
power by 0.12 dB. Halving R gains up to 3 dB on the FM term for
about 0.4 dB on the thermal term (L goes as the cube of the tank's parallel resistance at a
fixed tail current), so the resistors now have half the squares (W 1.41 um, L 3.5 um, a
width that the kit's generator draws). Their noise reads as 1.08 kohm in ``.noise``
(4.23 nV/rtHz, same command), and the FM term at the peak gain is -119.3 dBc/Hz at 27 C. Spreading the C-V
transition over more of 0.2 to 1.4 V would lower the peak gain itself and is left for later.

Once the tail's noise falls, the varactor term sets the worst point at BAND 0, CODE 0, at the
steepest tune (design review R32), so we halved the resistors again: L 1.2 um at W 1.41 um, which
reads as 554 ohm in ``.noise`` (3.03 nV/rtHz on a gate, ``signoff sim design/runs.toml varnoise
--corner tt``, 2026-12-24). The layout takes the length from the schematic, and the strap to the
resistor's lower end now follows that length (it was placed for 3.5 um and left the gate column
open at 1.2 um, which the extraction check caught). The cost, from the buffer bench of
design/runs.toml on 2026-12-24 with the resistors at 1.08 and 0.55 kohm:

.. list-table::
   :header-rows: 1

   * - Run
     - Amplitude, CODE 0 BAND 3 (V)
     - Amplitude, CODE 7 BAND 0 (V)
     - Output power (dBm)
   * - ss, 1.62 V, 125 C (``--corner ss_lv_hot``), 1.08 kohm
     - 0.487
     - 1.072
     - -12.00
   * - same, 0.55 kohm
     - 0.463
     - 1.019
     - -12.32
   * - ff, 1.98 V, 125 C (``--corner ff``), 1.08 kohm
     - 0.624
     - 1.258
     - -7.44
   * - same, 0.55 kohm
     - 0.589
     - 1.188
     - -7.75

The amplitude falls by about 5% and the output power by 0.3 dB. The lowest amplitude stays
above the detector's 0.4 V, and the highest, at ff, comes back under its 1.2 V: with the quieter
tail and the redrawn pair as well, the macro bench reads 1.116 V at CODE 7, BAND 0 and 0.548 V at
CODE 0, BAND 3 at ff (``signoff sim signoff/mbaro_tank.toml macro --corner ff`` on commit a706abf,
2026-12-24), against 1.204 V before, which had stood on the pending list as an open case.

Output power at slow and hot
----------------------------

The first cut's buffer gave -13.8 dBm at ss and -12.6 dBm at ss with low passives, so the
-13 dBm margin was missed at the corner itself (buffer bench, ``signoff sim design/runs.toml
buffer --corner C``, 2026-12-24). At ss, 1.62 V, 125 C the tank reached only 0.34 V at
CODE 0, BAND 3, and no buffer that we tried there made -13 dBm with its HD2 at CODE 7 still
under -23 dBc: the full gate divider with a wider pair gave -13.9 dBm and -20.6 dBc.

The weak tank came from the band bank. Its switches are on in BAND 3, in series with about a
quarter of the tank capacitance, and their on resistance at ss, 1.62 V and 125 C cost the tank
a fifth of its amplitude. Twice the switch width gave 0.41 V there, four times 0.45 V and six
times 0.46 V, at the price of more off capacitance in BAND 0 (the top of BAND 0 at CODE 7 and
0.8 V fell from 2.49 to 2.42 GHz at that crossing). The switches are now six times the first
cut's width.

In the buffer, more gate swing raised the power but also the second harmonic at CODE 7, while
more tail current raised the power and lowered the harmonic, because the common source then
moves less at 2f0 for the same switching. The shunt half of the gate divider went from
0.11 pF to 0.02 pF, and the tail from 740 to 1300 units (3.35 to about 5.4 mA at tt). Supply
current at CODE 7 is now 10.8 mA at tt (``signoff sim signoff/mbaro_tank.toml supply --corner
tt``), against 13 mA.

Filter coil against the drawn pair
----------------------------------

The filter coil was sized for 0.14 pF on CS. With the drawn pair, ``.ac`` of the extracted
pair alone at 4.8 GHz (``signoff sim design/runs.toml filter --corner tt``, 2026-12-24) gives
240 fF with the pair balanced and 219 fF with 1 V of differential swing, one device off, so
the mean is 230 fF with the 15 fF routing estimate. Against the 7.85 nH coil that is a
resonance of 3.75 GHz, 23% below 2f0 at the centre of 2.30 to 2.55 GHz (4.85 GHz), where the
filter would help little. The schematic's own devices already gave 178 fF (4.26 GHz).

The coil is now 4.79 nH with 18.1 ohm in series, which resonates with 230 fF at 4.80 GHz at
Q 8. At tt and 0.8 V, 2f0 runs from 4.35 GHz in BAND 3 to 5.13 GHz in BAND 0 (the tuning-gain
run above, on the schematic), so the filter sits 10% above 2f0 in BAND 3 and 6% below it in
BAND 0. The capacitance is a small-signal one at
two frozen states. The mean over a cycle, which the model's noise estimate will weigh, can
differ.

The core on its extraction
--------------------------

Every bench of the macro's configuration now simulates the four drawn leaves from their
extraction. The tank wire loads lost the 2% MIM bottom-plate share that the extraction now
holds (151 to 20 fF on each tank node), and the estimated series resistance of each capacitor
branch went in at its leaf's tank port, with 0.1 ohm of tank bus: 0.35 ohm at the varactor,
0.45 ohm at the band bank and 1.8 ohm at the pair (the upper values of the Core layout
estimates).

With both, the tank lost about a sixth of its amplitude. At ss, CODE 0 and BAND 3 sat at
0.39 V, under the detector's 0.4 V, and the buffer at ss, 1.62 V, 125 C gave -13.6 dBm
(``signoff sim design/runs.toml buffer --corner C``, 2026-12-24). The top of the range had
room, with CODE 7 and BAND 0 at 0.79 V at tt. The tail's PMOS copy therefore feeds 350 uA
instead of 300 uA to the legs' diode, so every leg runs a sixth above its first value (CODE 0
3.54 mA and CODE 7 5.99 mA at tt, ``signoff sim signoff/mbaro_tank.toml tail --corner tt``).

.. list-table:: Drawn core with the raised tail, 2026-12-24
   :header-rows: 1

   * - Figure
     - Run
     - Value
   * - CODE 0, BAND 3 amplitude and output power
     - buffer, ss
     - 0.458 V, -9.4 dBm
   * - Same, and HD2 at CODE 7, BAND 0
     - buffer, ss_lv_hot (ss, 1.62 V, 125 C)
     - 0.452 V, -12.4 dBm, -24.8 dBc
   * - Highest band edge, overlap
     - tuning, ss of design/runs.toml
     - 2.587 GHz, 154 MHz (before the tail change)
   * - Lowest band edge, band margin
     - tuning, ff of design/runs.toml
     - 2.158 GHz, 78 MHz
   * - CODE 7, BAND 0 amplitude at 0.2 V
     - tuning, ff
     - 1.02 V
   * - Supply current at CODE 7
     - supply, tt
     - 12.06 mA
   * - Start-up t90
     - startup, ss
     - 12.1 ns
   * - Pushing
     - pushing, ss
     - 10.3 MHz/V

The macro bench took 1,265 s of CPU at tt with every leaf drawn (``signoff sim
signoff/mbaro_tank.toml macro --corner tt``, before the tail change), against about 820 s on
the schematic, so its run limit was set to 50 minutes. The leaves gave 3 (pair), 14
(varactor) and 18 (band bank) devices in the folded extraction and 142 (tail) in signoff's
own.

The supply current now leaves less than 1 mA against its 13 mA limit. The buffer's tail
(about 5.4 mA) is the largest share after the oscillator's own.

Crossings
---------

``make crossings`` runs the tuning, start-up, detector, flag and buffer benches at the five
crossings of design/runs.toml and writes the table in doc/crossings.md. The first run on the
drawn core (2026-12-24) found the top band edge under 2.55 GHz at three of them: 2.549 GHz at
ss, 1.98 V, -40 C, 2.490 GHz at ss, 1.62 V, 125 C and 2.474 GHz at ff, 1.98 V, 125 C with high
MIM and resistors. Hot varactors sit deeper in inversion at 0.2 V, the high-MIM corner adds
13% to every MIM, and the drawn core had added the extracted wiring and Magic's MIM overlap
term on top, so the top of BAND 0 had fallen by about 4.5%.

The varactor's fixed trim MIM went from 0.96 to 0.54 pF a side (21.9 to 16.4 um). The top
band edge is now 2.64 GHz or more at every crossing and 2.734 GHz at ss, and the lowest edge
at ff is 2.223 GHz, inside the 2.266 GHz target (``signoff sim signoff/mbaro_tank.toml tuning
--corner C`` and ``make crossings-tuning``, 2026-12-24). The table holds the rest. Pushing is
not run at the crossings, because its bench sweeps its own supply at each corner's process
and temperature.

After the second pass on phase noise (the quieter tail, the redrawn pair and the halved varactor
bias resistors) ``make crossings`` was run again on commit 068c4f9 (2026-12-24, 18 minutes of
wall time with five benches side by side). Every row holds at every crossing. The closest are
the top band edge, 2.631 GHz with high MIM and resistors at ff, the output power, -12.42 dBm at
ss, 1.62 V, 125 C, and the start-up, 21.5 ns at the same crossing.

Sequencer reset test and place and route
----------------------------------------

Resets are checked in Icarus by tb/mbaro_seq_reset_tb.sv, which ``make sequencer-bench`` runs
beside the self-checking testbench. A power-on reset starts with every register unknown, and
51 more resets follow at random clock phases from a fixed seed, some of them in a search and
some in a shift-out. Any X or Z on CODE, SDO or DONE from the first rising edge onward counts in
unknown_outputs. On scratch copies with SDO or DONE left out of the reset branch the test
reported 37 unknowns, so it catches that slip. Leaving out the search code, the dwell count
or the shift register gave none, which is right, because each is loaded before it reaches an
output. ``$isunknown`` on a concatenation returns 1 in Icarus even when every bit is known, so
the test uses a reduction XOR compared with ``1'bx`` instead.

The sequencer goes through the stock OpenROAD flow on sky130hd with ``make flow``
(flow/run.py). The flow repairs the ss 100 C 1.60 V and ff -40 C 1.95 V corners together,
because the standard cells have no Liberty at 125 C. The routed design is then timed at each
corner on its own, with the flow's extracted parasitics (nominal RC rules at both corners) and
a 5% derate on cells and nets. The inputs are asynchronous to the tester, so they are timed as
if launched by clk 0 to 20 ns after its edge, and hold buffers sit at the inputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 55.874
     - 58.522
   * - Hold slack (ns)
     - 1.061
     - 0.203

Routing, antenna, KLayout DRC and electrical violations are 0 (``signoff sim
signoff/mbaro_tank.toml flow --corner tt``, 2026-12-24, 98 s of wall time). The design has 20
registers, 82 combinational cells and 23 hold buffers at 42% utilisation of an 80 by 80 um
die. Only the platform's KLayout deck was run on it, not Magic's DRC or an LVS.

Macro bench run time
--------------------

Two CI runs on the drawn core took 2,068 and 2,206 s of wall time on 8 cores, past the 30
minute aim. The macro bench was the longest chain, at about 21 CPU minutes a corner, and the
plan allows about 15. Two changes brought it under that, each timed with ``signoff sim
signoff/mbaro_tank.toml macro --corner tt`` on 2026-12-24 while other runs shared the machine:

- The tail is now simulated from the project's own folded extraction like the other leaves.
  It gives 76 devices against the 142 of signoff's extraction, and LVS still matches. The
  bench took 1,023 s of CPU, and every figure agreed with the CI run to within 0.03 dB.
- The tester's schedule is shorter. The tank envelope settles within 20 ns of the enable at
  ss and DET within 100 ns of a code step (both read from the CI run's records), so the power
  window is 60 to 160 ns, the harmonic window is 260 to 360 ns, and each static hold is
  150 ns instead of 300 ns. The run ends at 4.45 us instead of 5.5 us. The bench then took
  851 s of CPU, with the flag code 4 found, -8.31 dBm and -27.6 dBc.

The varactor's gate columns now carry the labels VGP and VGN, so that the benches can probe
the gates of the extracted varactor. Before this, the gate noise bench (``signoff sim
design/runs.toml varnoise --corner tt``) read an unnamed node and printed 0 for the drawn
varactor, and it now gives 4.23 nV/rtHz, the noise of 1,078 ohm (2026-12-24).

Output power at the bottom of the tuning range
----------------------------------------------

The smallest tank amplitude of the macro is at CODE 0, BAND 3 and VTUNE 0.2 V, so the macro
bench now measures the output power there as well as at 0.8 V, and pout_dbm is the lower of
the two (design review R34). VTUNE steps from 0.8 to 0.2 V at 160 ns and back at the band
change, which the tester now makes at 360 ns instead of 160 ns. The second window is 260 to
360 ns, the harmonic window 460 to 560 ns, and the run ends at 4.65 us. The 200 ns keep the
tester's steps on the same phase of the 10 MHz sequencer clock.

A first try opened the second window 20 ns after the step and read -17.4 dBm at ss. VTUNE
settles through the tester's 1 kohm and the varactor bias with a time constant of about 13
ns, so the tank moved from 2.26 to 2.35 GHz inside the window and the spectrum smeared. With
100 ns of settling, ``signoff sim signoff/mbaro_tank.toml macro --corner ss`` (2026-12-24,
with the MIM overlap dropped) gives:

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - Frequency (GHz)
     - Tank amplitude (V)
     - Output power (dBm)
   * - 0.8
     - 2.131
     - 0.454
     - -9.78
   * - 0.2
     - 2.350
     - 0.398
     - -10.62

The flag code 4 was found and shifted out, and the second harmonic is -27.9 dBc.

MIM overlap in the extraction
-----------------------------

Single MIMs of 5, 10, 20 and 40 um drawn with the kit's generator and extracted with
layout/extract.tcl give a capacitance between the plates of exactly 84.03 aF/um2 of area (the
tech file's m4 to m3 overlap) plus 28.5 aF/um of perimeter. scripts/fold_fingers.py takes the
area term, 84.03 aF/um2 times W times L of each cap_mim_m3_1, off the capacitor between its
two plates, and keeps the fringe. It stops with an error when the plates hold less than that,
or when a MIM's size is not in um. What it drops from each leaf:

.. list-table::
   :header-rows: 1

   * - Leaf
     - Dropped (fF)
   * - pair
     - 0
   * - tail
     - 734.4
   * - varactor
     - 678.8
   * - bandbank
     - 122.7

signoff's pex item still passes on all four leaves (``signoff run signoff/core.toml --only
pex,lvs``, 2026-12-24). The low band edge at ff moves up, as design review R29 expected
(``signoff sim signoff/core.toml tuning --corner ff`` and ``signoff sim
signoff/mbaro_tank.toml tuning --corner ff``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Row at ff
     - With the overlap (CI run of 4b8bd8b)
     - Without it
   * - band_low (GHz)
     - 2.217
     - 2.245
   * - band_high (GHz)
     - 2.735
     - 2.755
   * - band_overlap (MHz)
     - 130
     - 133
   * - core_coverage (MHz)
     - 83.5
     - 54.5

Finger widths
-------------

signoff's LVS merges parallel fingers and compares W and L, so a schematic of 60 fingers of
4 um matched a band bank switch drawn as 10 fingers of 24 um, although the two are different
model bins. The band bank's schematic now carries the drawn fingers (10 and 20 of 24 um), and
scripts/fold_fingers.py stops with an error when a folded device's finger width differs by
more than 1% from every schematic device of its model and length. The other three leaves
already matched. The benches simulate the extracted band bank, so no figure moves.

CI run time after the second phase-noise pass
---------------------------------------------

The CI run of commit 4b8bd8b (``bash .ci/run`` in a clean clone with an empty HOME, without
matplotlib installed beforehand, 2026-12-24) took 1,533 s of wall time on 8 cores, within the
30 minute aim. The CI run of commit c904512, with the same circuits, took about 40 minutes,
with the macro bench's corners starting at about 620 s; what made it slower was not found.
Both configurations ran side by side. The times below are read from the
run folders' creation and last-write times in build/signoff/, and the model bench's CPU time
from its own bench_cpu_s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Start to end (s)
     - Run time, summed (s)
   * - tuning (mbaro_tank)
     - 3
     - 0 to 129
     - 368
   * - model
     - 3
     - 0 to 373
     - 1,109 wall, 1,326 CPU
   * - pushing
     - 3
     - 0 to 373
     - 823
   * - startup
     - 1
     - 0 to 107
     - 107
   * - detector
     - 3
     - 127 to 157
     - 47
   * - flag
     - 30
     - 144 to 461
     - 1,094
   * - macro
     - 3
     - 431 to 1,058
     - 1,844
   * - supply
     - 1
     - 436 to 459
     - 23
   * - search
     - 1
     - 438 to 739
     - 301
   * - sequencer
     - 1
     - 438 to 439
     - 1
   * - flow
     - 1
     - 448 to 526
     - 78
   * - tuning (core)
     - 3
     - with the above
     - 352
   * - tail filter fault, model bench
     - 3
     - 452 s for the fault
     - 1,226 CPU
   * - detector and sequencer faults
     - 2
     - 22 and 2 s
     - 24

The spec phase of signoff/mbaro_tank.toml took 1,058 s and its fault phase 452 s. Counting each
single-thread deck run at its wall time, which is at least its CPU time, and the model bench at
its CPU time, the sum is about 7,900 s, or 132 CPU minutes. That counts the core's DRC, LVS
and extraction at their wall time and the install, build and pytest (27 s of wall time
together) at 8 threads; the flow's OpenROAD run is counted at its wall time, and its thread
count was not read. The macro bench sets the length of the run: its corners start at 431 s,
once the rows before it in the specification have started their corners (signoff starts them
in the order of the rows, not of the bench list; moving the macro bench to the top of the list
in 4b8bd8b did not change when it began, and the list was put back). In the fault phase the
tail filter fault's three model corners ran two at a time, so ff began when tt and ss ended.

A CI run of the second pass, after the varactor bias resistors were shortened (2026-12-24),
failed in signoff/core.toml's fault phase: tests/faults/layout_varactor_gate.patch no longer
applied, because the gate riser in layout/varactor.tcl now follows the resistor's drawn length.
The patch was written again against the new riser (commit a1a3815); with it the varactor stays
DRC clean and LVS fails, and the CI run of 4b8bd8b caught it.

Verilog-A model
---------------

The model (model/mbaro_vco.va, compiled by ``make model`` with OpenVAF) has the macro's pins
less the buffer outputs. It holds the tank coil as two coupled halves with their series
resistance, read by the bench from spice/coils.spice, a differential tank capacitance
C(VTUNE, BAND, A) and loss G(VTUNE, BAND, A) in parallel, the pair current -(I/2) tanh(gm v / I)
with I and gm for each code, a detector output fitted to the detector's transfer and a smooth
flag. The amplitude is taken from the tank's energy, sqrt(v^2 + (L/C) i_L^2), which needs no
filter. OpenVAF takes neither array parameters nor token pasting, so each table row is nine
scalar parameters read by one analog function, and VTUNE is interpolated with a cubic kernel
on the 0.15 V grid.

The model bench (scripts/model_bench.py) takes the tank from 72 driven runs of the macro
without its coil (mbaro_active), at 0.55 V (CODE 0) and 1.1 V (CODE 7) differential peak, over
the four bands and VTUNE from 0.2 to 1.4 V. The tank nodes are driven at the coil's resonance
with the small-signal capacitance, and the fundamental of the differential current gives
G + j 2 pi f C. The capacitance is corrected for the trapezoidal rule's warping at the fixed
10 ps step (0.13 to 0.18%). The table's loss is the measured conductance less what the model's
pair returns at that amplitude. Tail currents come from a DC run of the tail with TD held at
its operating level, gm from a 10 mV step of the tank nodes, and the detector and comparator
from runs of their own. The bench writes its own .spiceinit with ``ngbehavior=hsa``, without
which the extracted varactor's model bins are not found, and resets the circuit between
points, because an operating point that starts from an oscillating run once landed on a false
solution with the tank near -1.9 V.

Against the oscillating transistor macro at five points off the table's grid, the worst
frequency error is 0.17% at tt, 0.12% at ss and 0.18% at ff (``signoff sim
signoff/mbaro_tank.toml model --corner C``, 2026-12-24). The model's amplitude is up to 15%
high at BAND 0, where the loss between the two amplitudes is interpolated across two codes.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is a Leeson estimate from .noise.
scripts/frozen_noise.py holds the tank nodes of mbaro_active at VDD +/- (A/2) cos(theta) at 32
phases of the cycle and takes the differential noise current into the tank from the device
contributions of one .noise run at each phase. The tail and filter coil are taken at 2f0 and
everything else, the tank coil held apart at VDD, at f0. The densities are weighted by the
impulse sensitivity of a sinusoidal tank. F moves by 0.01 dB from 32 to 64 phases and by about
2 dB at 8 phases. The varactor bias resistors are seen to make noise (1,079 ohm at 1 MHz on
each gate), and a gate whose resistor shows no noise fails the bench.

The model bench judges 32 points: the four bands at VTUNE 0.2, 0.8 and 1.4 V and at the band's
steepest tuning, each at CODE 0 and CODE 7. At each point four more driven runs (the code and
the next code, each at two amplitudes) give the oscillation amplitude, where the driven
conductance with the coil's loss crosses zero, and with it f0, Rp and QL. Kv comes from the
table's slope at that amplitude, and df/dI from the two codes one step apart. The total adds
the Leeson term of the pair and the rest at f0, the tail's at 2f0, the varactor resistors'
FM through Kv and the tail's output noise at 1 MHz through df/dI.

The first estimate missed the row by 0.5 dB at tt and ss, through the tail-current FM term at
BAND 0, CODE 7, VTUNE 0.2 V. The gate filter resistor went from 31 to 62 kohm, and the estimate
is now -111.3 dBc/Hz at tt, -111.3 at ss and -113.2 at ff. The record of both is in
doc/attempts/phase_noise.md. With the filter coil shorted at three points, F doubles but the
total moves by only 0.4 dB, because the tail-current FM term dominates, so the filter_benefit
stretch row is missed. The whole bench takes about 5 CPU minutes a corner, two ngspice runs at
a time.

The review of that estimate found three faults (design review R22 to R24), and the bench was
corrected in the second pass. df/dI now comes from a local fit between driven amplitudes 0.05 V
apart that bracket each code's own amplitude, and the bench stops when no pair of drives brackets
it. Kv comes from driven runs 10 mV apart at the point's own amplitude, and both it and the
table's value are printed. Each frozen phase holds CS and TD at their driven-run waveform through
a 1 H choke, so the frozen phases cover the whole cycle. The core with its filter coil shorted
has its own driven runs and frozen-phase noise at all 32 points, at 16 phases, with its worst
point rerun at 32 to show that F has converged (4.33 against 4.37 at tt). Every resistor of the
core must show noise in .noise, so the pair's new gate resistors are seen. The low-offset runs
sweep 10 kHz to 10 MHz, and the datasheet plots each FM term from its own density. The corrected
bench takes about 11 CPU minutes a corner. Its figures, before and after each circuit change,
are in doc/attempts/phase_noise.md.

Search on the model
-------------------

The search bench (scripts/search_bench.py) runs the sequencer and tb/search_tester.sv in
d_cosim against the Verilog-A model's carrier, at BAND 3 and VTUNE 0.8 V with a 20 ps step. It
makes its own table of the search band, since benches share no results. The model's steady
amplitude at each code, and from it the detector output, gives three thresholds: halfway
between CODE 0 and CODE 1, halfway between CODE 3 and CODE 4, and a code step above CODE 7.
Every start code runs at each threshold, and the shifted-out found bit and code are compared
with what the model's table predicts. All 24 cases were right at tt (``signoff sim
signoff/mbaro_tank.toml search --corner tt``, 2026-12-24, 2.7 minutes).

Planted model fault
-------------------

tests/faults/tail_legs_unfiltered.patch ties the gates of the tail's legs to the local diode's
node NREF, ahead of the gate filter, in the generator, the schematic and the layout alike, a slip
that LVS cannot see. The reference copy's flicker and the filter resistor's noise then reach the
tail current unfiltered (3.1 nA/rtHz at 1 MHz at tt), and the model bench's estimate fails the
phase_noise row. The first fault of this kind tied the four MOS filter capacitors' gates to VSS,
and moved the estimate to -99.9 dBc/Hz at tt. On the quieter tail of the second pass that slip
leaves the tail's noise at 250 pA/rtHz, about what the first tail had, and the row would still
hold, so the fault was replaced. A fault drawn in the layout alone never reaches the model
figures, because signoff refuses an extraction that does not match the schematic.

Tail, second pass
-----------------

The tail now mirrors the local diode MNREF into legs of L 0.8 um at 1.6 times the width of the
first cut, so W/L and the code currents stay as they were (3.55 mA at CODE 0 and 0.35 mA a step
at tt). The gate filter resistor RFILT is 310 kohm, drawn as ten 31 um segments of res_high_po,
and with CFILT, the four MOS capacitors and the larger leg gates on NBF its pole sits near 9 kHz.
The switches take fingers of 6 um at L 0.3 um with the W/L of the first cut. CKICK grew from
9.22 to 15.5 um a side to cancel the larger gate-drain charge of the legs.

Noise levers
~~~~~~~~~~~~

We measured each lever with a .noise run of the tail alone at 1 MHz, TD held at 0.80 V (0.67 V at
ss), CODE 7, IREF from an ideal source with 10 Mohm across it, output the current into TD. The runs
use the schematic, except the last row (2026-12-24). "k" scales the length and width of MNREF and
every leg together, so W/L is kept.

.. list-table::
   :header-rows: 1

   * - Lever
     - tt (pA/rtHz)
     - ss
     - ff
     - Note
   * - As built (RFILT 62 kohm, L 0.5 um)
     - 274.1
     - 292.5
     - 248.3
     -  
   * - RFILT 124 kohm
     - 204.3
     -  
     -  
     -  
   * - RFILT 248 kohm
     - 176.0
     -  
     -  
     -  
   * - k 2 (L 1 um)
     - 214.1
     -  
     -  
     - base leg 1200 um, over the model's 1010 um limit
   * - k 2, RFILT 124 kohm
     - 148.3
     -  
     -  
     - same
   * - k 2, RFILT 248 kohm
     - 119.3
     - 124.0
     - 113.4
     - same
   * - k 3, RFILT 248 kohm
     - 94.5
     -  
     -  
     - same
   * - k 4, RFILT 248 kohm
     - 80.1
     -  
     -  
     - same, and 16 times the mirror's area
   * - k 1.6, RFILT 186 kohm
     - 144.5
     -  
     -  
     -  
   * - k 1.6, RFILT 248 kohm
     - 135.0
     - 141.5
     - 126.4
     -  
   * - k 1.6, RFILT 310 kohm (built)
     - 129.7
     - 135.8
     - 121.5
     - -6.5, -6.7 and -6.2 dB
   * - Built, folded extraction
     - 129.1
     - 135.8
     - 120.7
     -  

A group of parallel fingers folds into one device, and the model has no bin above 1010 um of
width, so the base leg (40 fingers of 24 um, 960 um) sets k at 1.6. A longer leg would need a
second base leg with its own switch. Source degeneration was not tried, because it costs TD
headroom at ss and the two levers above reached the 6 dB aim.

At tt the built tail's noise power is now 44% from the base leg's own noise (mostly flicker),
31% from the code legs, 18% from RFILT and 6% from the reference copy (MREF and MCOPY). More
filter alone gains little from here, and the next step is longer legs.

Phase noise on the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tail and the new one were both run on the model bench as it stood before its estimate
was corrected (``signoff sim signoff/mbaro_tank.toml model --corner C``, 2026-12-24), the first tail
at tt only, so these figures compare the two tails with each other only. The corrected figures
are in doc/attempts/phase_noise.md.

.. list-table::
   :header-rows: 1

   * - Corner
     - pn_1mhz_dbc, first / new
     - Worst point, new
     - Tail noise at BAND 0, CODE 7, 0.2 V, first / new
     - Tail FM term there, first / new
   * - tt
     - -111.31 / -115.73
     - BAND 0, CODE 0, steepest tune
     - 267.1 / 123.9 pA/rtHz
     - -111.74 / -118.32 dBc/Hz
   * - ss
     - -111.29 / -114.99
     - not recorded, varactor FM term -115.84 dBc/Hz
     - 261 / 125.4 pA/rtHz
     - not rerun / -117.75 dBc/Hz
   * - ff
     - -113.23 / -116.13
     - BAND 0, CODE 0, steepest tune
     - 268 / 121.4 pA/rtHz
     - not rerun / -121.05 dBc/Hz

At tt and ff the worst point has moved to BAND 0, CODE 0 at the band's steepest tuning, where
the varactor resistors' FM term sets the total (-117.15 dBc/Hz at tt with Kv -657 MHz/V, -118.11
at ff) and the tail's FM term is -129 dBc/Hz or lower. At ss the worst point's varactor term is
-115.84 dBc/Hz and its tail term -139.0. At BAND 0, CODE 7, 0.2 V the total
is now -116.6 at tt, -116.7 at ss and -117.5 at ff. The filter benefit reads 0.74, 0.60 and 0.96 dB.
The bench took 297 s of CPU at tt and 365 s at ff.

Costs
~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Run (2026-12-24)
     - Before
     - Now
     - Limit
   * - Supply current at CODE 7
     - ``supply``, tt
     - 12.05 mA
     - 11.92 mA
     - 13 mA
   * - Current into TD, CODE 0 / CODE 7
     - ``tail``, tt
     - 3.538 / 5.988 mA
     - 3.552 / 6.020 mA
     -  
   * - Enable kick 300 ns after EN
     - ``tail``, tt / ss / ff
     - 2.2 / 0.1 / 3.6% (ss and ff from the design notes)
     - 0.5 / -3.4 / 4.4%
     - 5%
   * - Start-up t90
     - ``startup``, ss
     - 11.3 ns
     - 14.5 ns
     - 250 ns
   * - Flag code found and shifted out
     - ``macro``, tt
     - 4, 4
     - 4, 4
     -  
   * - Output power, HD2
     - ``macro``, tt
     - -8.32 dBm, -27.6 dBc
     - -8.44 dBm, -27.8 dBc
     - -15 dBm, -20 dBc
   * - Flag code found and shifted out, output power, HD2
     - ``macro``, ss
     - not rerun
     - 4, 4, -9.64 dBm, -27.3 dBc
     -  
   * - Current into TD at CODE 7, TD 0.67 V against 0.80 V
     - own DC run, ss
     - 99.6%
     - 99.6%
     -  
   * - Same, TD 0.40 V
     - own DC run, ss
     - 95.9%
     - 97.1%
     -  

The macro bench took 13.6 CPU minutes at tt and 16.9 at ss. Its static holds read CODE 3 at
327.2 mV coming from CODE 0 and CODE 7 and 329.2 mV coming from CODE 2 at tt, 1.9 mV apart
against about 25 mV a code step.

The longer legs have more output resistance, so the tail's compliance did not suffer. The enable
kick now decays with the filter's time constant of about 18 us instead of 3 us, so the residual
that CKICK leaves stays on the current for longer. CKICK was swept on the schematic (12.4, 14, 15
and 16 um a side) and 15.5 um centres the spread of the three corners.

Layout
~~~~~~

The mirror is one generated row of 76 fingers of 24 um at L 0.8 um. MNREF's four fingers sit at
the centre and the legs' drain strips are interleaved about it in mirror image, with two dummy
fingers at each end. Fingers of 24 um keep every diffusion within 15 um of the row's guard ring,
and the two NBF gate groups join on one track above the row. The ten RFILT segments follow in the
same row. The switches are one row of multi-finger devices, each finger carrying one mirror
finger's current.

Below L 0.3 um the generator contacts every other gate from below, where the strips leave for the
channel, so a 3 um switch finger at L 0.15 um shorted its strips to its gates. At L 0.3 um every
gate is contacted on top.

Every strip that carries current leaves its row through a 0.3 um metal1 stub and a via1 array of
at least three cuts. Each track is sized for the whole current of its net in its channel, and each
spine for every track of a port net or the largest track of an inner net, with via2 arrays as tall
as the track. The VSS and TD spines are the first two on the left.

Ctail is six 30 um units in the two columns of the MIM block next to the spines, three rows of two,
each row with a CFILT unit on its left. CC and CKICK form the bottom row. Each Ctail top plate has a via4 array of 306 cuts to a
metal5 sheet of 82 by 114 um, which lands on the TD spine at each row through 133 via3 and 25
via4 cuts. The bottom plates of a row share one metal3 sheet, 30.4 um tall, that runs into the
VSS spine. The TD port label sits on the middle landing.

The cell is 343 by 186 um (63,800 um2, 49,300 before), mostly because of the wider tracks and
the ten filter segments. ``signoff run signoff/core.toml --only drc,lvs`` passes both decks and
matches the tail (2026-12-24), and ``make extract`` folds 251 fingers into 85 devices.

Current table
~~~~~~~~~~~~~

design/current/tail.csv lists every DC path as drawn: each strip's stub, via1 array, generator
strip and contacts, each track, its via2 array and each spine, 915 rows. Currents are the worst DC
currents at ff, 1.98 V, 125 C from a DC run of the tail with TD at 0.80 V: CODE 7 for TD, the
mirror and the legs (6.03 mA into TD, 3.545 mA in the base leg), CODE 0 for the dump switches to
VDD (2.48 mA). One finger of the mirror or a switch carries 0.0886 mA. Limits are the kit's DC
limits at 90 C derated by 0.325 for 125 C (design/current/limits.csv). Each track and spine is drawn 5% wider than its current needs.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Current (mA)
     - Limit (mA)
   * - VSS track, mirror sources
     - met2, 7.37 um
     - 6.379
     - 6.707
   * - VSS spine
     - met3, 3.1 um
     - 6.439
     - 6.851
   * - TD track
     - met2, 6.96 um
     - 6.025
     - 6.334
   * - TD spine
     - met3, 2.9 um
     - 6.025
     - 6.409
   * - XB track (each of two channels)
     - met2, 4.09 um
     - 3.544
     - 3.722
   * - VDD track, dump switches
     - met2, 2.87 um
     - 2.481
     - 2.612
   * - X2 track to its spine
     - via2, 10 cuts
     - 1.418
     - 1.560

The most loaded paths are the tracks and spines themselves, at 93 to 95% of their limits. The layout script writes the table
while it draws (build/layout/tail.paths.csv) and stops on any path over its limit. The committed
design/current/tail.csv is that file, and tests/test_current_paths.py holds the two equal and
holds the GDS to every row.

Ctail strap resistance
~~~~~~~~~~~~~~~~~~~~~~

From the drawn geometry, with the kit's sheet and contact resistances (metal3 and metal4
0.047 ohm/sq, metal5 0.029 ohm/sq, via3 3.41 ohm and via4 0.38 ohm a cut): the landing at the
middle row is 0.041 ohm (133 via3 and 25 via4 cuts), the metal5 sheet about 0.01 ohm from the
units to that landing, and the via4 arrays on the top plates 0.0002 ohm for the six units
together. On the VSS side each row's metal3 sheet is about 0.026 ohm to the VSS spine, 0.009 ohm
for the three rows. Ctail then has about 0.06 ohm in series on the TD side and 0.01 ohm up to the
VSS spine, against about 2.8 ohm before.

Planted fault
~~~~~~~~~~~~~

With the quieter tail, the old fault (the four MOS capacitors' gates on VSS) raises the tail's
noise only to 250 pA/rtHz at tt (own .noise run, schematic), about what the first tail gave, and
the estimate would stay inside -108 dBc/Hz. tests/faults/tail_legs_unfiltered.patch now ties the legs'
gates to NREF, ahead of the filter, in the generator, the schematic and the layout alike. The
tail's noise is then 3.1 nA/rtHz at tt, and with the patch applied the model bench gives
-89.65 dBc/Hz at tt (3.3 nA/rtHz at the worst point) while LVS still matches (2026-12-24).

Pair: gates, currents and the filter in every band
--------------------------------------------------

Layout
~~~~~~

The pair is still one row of 26 two-finger units of 4/0.15 um (a dummy, ABBA BAAB three times, a dummy) with every source diffusion on CS, and the cell is still symmetric under a half turn that swaps TANKP and TANKN. Three things changed in ``layout/pair.tcl``.

- **Gate contacts at both ends.** At the minimum finger pitch the kit's generator contacts the two fingers of a unit at opposite ends of the poly, and a second pad of its own size does not fit beside the neighbour's (0.15 um of poly space against 0.21 um). We merge the bare finger end into the other finger's pad as one poly bar, 0.745 um wide, and put a licon on it over the bare finger, set 0.035 um inward so that the bar keeps 0.215 um from the next unit's pad. An li bar over both licons joins the existing gate pickup, so the m1 and m2 gate wiring did not move. Every active finger now has one licon at each end.
- **Gates on their own ports.** The m3 straps that tied each gate bus to the opposite drain line are gone. The two buses of each gate net run past the row to m3 risers at both ends (GP inside on the left, GN inside on the right), which carry the GP and GN labels. The tie to the tank is left to the level above, where ``spice/core.spice`` puts the estimated gate resistance.
- **Current paths.** The m2 drain and CS lines are taller (1.55 and 1.3 um), so that every strip has four via1, and the S/D m1 strips are 0.28 um wide over their whole length. Each m2 line is lifted along its whole length by a via2 array into m3 (2.9 um for each drain, 1.0 um for CS), and CS goes on by a via3 array into a 3.2 um m4 trunk. TANKP and TANKN are labelled on their m3 lines and CS on its m4 trunk.

The cell is 29.4 by 11 um (323 um2 from signoff). DRC and LVS pass (``signoff run signoff/core.toml --only drc,lvs``, 2026-12-24), and ``make extract`` folds the 52 fingers into 3 devices as before.

.. list-table::
   :header-rows: 1

   * - Wiring capacitance, folded extraction (fF)
     - Before
     - After
   * - TANKP, TANKN, each
     - 49.2
     - 43.1
   * - CS
     - 48.0
     - 66.8
   * - GP, GN, each
     - (on TANKN, TANKP)
     - 31.0

Most of the added CS capacitance is to the tank lines (29.4 fF a side against 23.1 fF), from the m3 CS line beside the m3 drain lines and the m4 trunk over their inner edges. By a lumped estimate it lowers the filter's resonance by about 4% (see the filter section).

Gate resistance
~~~~~~~~~~~~~~~

The kit's nfet_01v8 model has ``rgatemod = 0``, so the gate resistance has to be put in the netlist. We estimated it from the drawn geometry with the typical values of the kit's Magic technology file: poly 48.2 ohm/sq, licon on poly 152 ohm, li 12.8 ohm/sq, mcon 9.3 ohm, via 4.5 ohm, via2 3.41 ohm, m2 0.125 ohm/sq. A finger of 4/0.15 um has 1285 ohm of poly over the channel. Fed at one end its distributed resistance is R/3, and fed at both ends R/12.

.. list-table::
   :header-rows: 1

   * - Term, per finger
     - One end (before)
     - Both ends (after)
   * - Poly over the channel
     - 1285 / 3 = 428
     - 1285 / 12 = 107
   * - Poly from the channel to the licon, about 1.1 sq
     - 53
     - 53 at each end
   * - Licon
     - 152
     - 152 at each end
   * - Pickup: li 1.1 sq, mcon, via1
     - 28
     - 28 per unit end, shared by two fingers, so 56 at each end
   * - Finger total
     - 661
     - 107 + (53 + 152 + 56) / 2 = 238
   * - Device, 24 fingers
     - 27.5 ohm
     - 9.9 ohm

After the redraw each gate net also has two m2 buses, 0.4 by 27.7 um, fed at both ends through two via2. Each bus adds about 1.6 ohm to the 24 finger ends that hang on it (R/12 of 8.7 ohm, and the via2 at both ends in parallel), which brings the device to 10.7 ohm. Before, the buses were tied to the drain lines at four places and added under 0.5 ohm. ``spice/core.spice`` joins GP to TANKP and GN to TANKN through 11 ohm resistors, which make thermal noise in .noise. The drain path estimate went from 1.8 to 1.7 ohm with the doubled via1 and the via2 arrays.

The frozen-phase noise factor at the worst tt point (BAND 0, CODE 7, VTUNE 0.2 V), 32 phases:

.. list-table::
   :header-rows: 1

   * - Netlist
     - F
     - Pair term (dBc/Hz)
     - Total (dBc/Hz)
     - Run
   * - First layout, no gate resistance (what the benches saw)
     - 2.748
     - -123.37
     - -111.31
     - model bench, tt
   * - Redrawn layout, 11 ohm gate resistors
     - 2.938
     - -123.05
     - -111.18
     - model bench, tt
   * - Redrawn layout, no gate resistance
     - 2.611
     - -123.58
     - -111.21
     - frozen_noise.py, tt
   * - Redrawn layout, 11 ohm
     - 2.916
     - -123.10
     - -111.18
     - frozen_noise.py, tt
   * - Redrawn layout, 28 ohm (one-end contacts)
     - 3.384
     - -122.45
     - -111.14
     - frozen_noise.py, tt

The model bench rows are ``signoff sim signoff/mbaro_tank.toml model --corner tt`` before and after the change. The frozen_noise.py rows hold A 0.9361 V and f0 2.74503 GHz from the second model run and change only the gate resistors, with Rp taken as A / I1 of the frozen pair (249.9 ohm against the bench's 251.8 ohm, hence the small offset). On the redrawn layout, 28 ohm against none costs 1.1 dB of F (the design review's estimate was 1.3 dB), and contacting both ends takes F from 3.38 to 2.92, 0.65 dB on the pair term. Against the old netlist, which had no gate resistance at all, F rises from 2.75 to 2.94 (0.3 dB on the pair term), and the worst total moves by 0.13 dB because the tail FM term sets it.

Current paths
~~~~~~~~~~~~~

The limits are the kit's figures at 90 C from its technology LEF, derated to 125 C by Black's equation with n = 2 and Ea = 0.8 eV, a factor of 0.325 (``design/current/limits.csv``). The RMS figures take the same factor. The LEF gives cuts no RMS figure, so a cut array is held to its DC figure against its DC current only.

The currents are the worst over the four bands and three tuning voltages at CODE 7 at ff (1.98 V, 125 C), from the filter bench below: 6.74 mA on CS, 3.36 mA of DC in each drain and 4.75 mA RMS, and 1.22 mA RMS in each gate net. A strip carries two fingers, 1/24 of the CS current or 1/12 of a drain's. The m2 and m3 lines that are lifted along their whole length carry one strip's current at most. The m1 strip carries the share of its contacts that lie beyond the via1, 8 of 11 on a drain strip and 4 of 11 on a source strip. A gate bus is given half its net's current, as if it were fed from one end only.

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Drawn
     - Current (mA)
     - Limit at 125 C (mA)
   * - CS strip contacts
     - mcon
     - 11 cuts
     - 0.281
     - 1.287
   * - CS strip
     - met1
     - 0.28 um
     - 0.102
     - 0.255
   * - CS strip to line
     - via
     - 4 cuts
     - 0.281
     - 0.377
   * - CS line
     - met2
     - 1.3 um
     - 0.281
     - 1.183
   * - CS line to m3
     - via2
     - 124 cuts
     - 6.74
     - 19.35
   * - CS m3 line
     - met3
     - 1.0 um
     - 0.281
     - 2.211
   * - CS m3 to trunk
     - via3
     - 124 cuts
     - 6.74
     - 19.35
   * - CS trunk
     - met4
     - 3.2 um
     - 6.74
     - 7.074
   * - Drain strip contacts
     - mcon
     - 11 cuts
     - 0.280
     - 1.287
   * - Drain strip, DC / RMS
     - met1
     - 0.28 um
     - 0.204 / 0.288
     - 0.255 / 0.555
   * - Drain strip to line
     - via
     - 4 cuts
     - 0.280
     - 0.377
   * - Drain line, DC / RMS
     - met2
     - 1.55 um
     - 0.280 / 0.396
     - 1.411 / 3.074
   * - Drain line to m3
     - via2
     - 248 cuts
     - 3.36
     - 38.70
   * - Drain m3 line, DC / RMS
     - met3
     - 2.9 um
     - 3.36 / 4.75
     - 6.411 / 14.05
   * - Gate bus, RMS
     - met2
     - 0.4 um
     - 0.61
     - 0.793
   * - Gate riser, RMS
     - met3
     - 0.8 um
     - 1.22
     - 3.875

TANKN's and GN's rows are the half-turn images of TANKP's and GP's. The tightest are the CS trunk (95% of its limit), the drain m1 strip (80%), the gate bus (77%) and the via1 on a strip (75%). The two via2 at each end of a gate bus carry no DC and are not in the table. ``tests/test_current_paths.py`` reads every ``design/current/CELL.csv`` against ``build/layout/CELL.gds``. It measures each track's merged width across the segment at 21 points and counts the cuts in each box, recomputes each limit from what is drawn, and fails when a track is narrower than listed, a box holds fewer cuts, a current is over its limit, or a listed limit is more than 1% off. Its planted fault (``tests/cases/current_pair_narrow_cs.patch``) narrows the CS trunk to 2.4 um in a copy of the script, which Magic draws in a temporary folder in under a second, and the test must report ``cs_m4`` alone.

Filter in every band
~~~~~~~~~~~~~~~~~~~~

``benches/filter_bands.sp`` measures the filter with the extracted pair in the oscillating core, at CODE 7. Each run oscillates for 45 ns and measures f0 over 20 periods. The tank nodes and CS are then frozen at 16 instants evenly spaced over one period (the tank held by sources, CS pinned through 1 H), and .ac injects a current into CS at each instant. The mean of the 16 admittances is the zeroth term of the periodic small-signal model, so it holds the pair's capacitance and conductance over the cycle.

- The filter resonance is where the mean susceptance crosses zero, which counts the coil, Ctail, the wiring and the pair's source capacitance over the cycle.
- |Zf| is the filter network alone with that mean susceptance: its own loss, read with the pair off (gates at CS), and the mean susceptance. Its peak and its value at 2f0 show how far off tune the filter is.
- |Z| is the full mean impedance, with the pair's channel conductance. The conducting pair holds CS near 21 ohm at every frequency from 3 to 7 GHz, so this impedance has no visible peak.

At tt (``signoff sim design/runs.toml filter_bands --corner tt``):

.. list-table::
   :header-rows: 1

   * - BAND
     - VTUNE (V)
     - f0 (GHz)
     - 2f0 (GHz)
     - Filter (GHz)
     - 2f0 off filter
     - Zf at 2f0 / peak (ohm)
     - Z at 2f0, pair conducting (ohm)
   * - 0
     - 0.2
     - 2.735
     - 5.469
     - 4.995
     - +9.5%
     - 696 / 1129 (0.62)
     - 22.1
   * - 0
     - 0.8
     - 2.472
     - 4.944
     - 4.986
     - -0.9%
     - 1094 / 1126 (0.97)
     - 20.9
   * - 0
     - 1.4
     - 2.400
     - 4.801
     - 4.987
     - -3.7%
     - 923 / 1127 (0.82)
     - 20.7
   * - 1
     - 0.2
     - 2.595
     - 5.189
     - 4.995
     - +3.9%
     - 1021 / 1129 (0.90)
     - 22.1
   * - 1
     - 0.8
     - 2.363
     - 4.727
     - 4.989
     - -5.3%
     - 820 / 1127 (0.73)
     - 21.5
   * - 1
     - 1.4
     - 2.306
     - 4.612
     - 4.989
     - -7.6%
     - 679 / 1128 (0.60)
     - 21.3
   * - 2
     - 0.2
     - 2.472
     - 4.945
     - 4.993
     - -1.0%
     - 1091 / 1128 (0.97)
     - 22.1
   * - 2
     - 0.8
     - 2.266
     - 4.531
     - 4.991
     - -9.2%
     - 597 / 1128 (0.53)
     - 21.8
   * - 2
     - 1.4
     - 2.219
     - 4.438
     - 4.992
     - -11.1%
     - 519 / 1128 (0.46)
     - 21.7
   * - 3
     - 0.2
     - 2.370
     - 4.741
     - 4.990
     - -5.0%
     - 838 / 1126 (0.74)
     - 22.0
   * - 3
     - 0.8
     - 2.183
     - 4.366
     - 4.992
     - -12.5%
     - 470 / 1128 (0.42)
     - 21.9
   * - 3
     - 1.4
     - 2.143
     - 4.286
     - 4.993
     - -14.2%
     - 423 / 1128 (0.37)
     - 21.9

The filter sits at 4.99 GHz in every band at tt, so the pair's mean source capacitance hardly moves with the band or the swing. That is above the 4.8 GHz that the coil was sized for, mostly because of the gate resistance (below). 2f0 is within 5% of it in BAND 0 at 0.8 and 1.4 V and in BAND 1 and 2 at 0.2 V. The worst phase-noise point (BAND 0, VTUNE 0.2 V) has 2f0 9.5% above the filter, where |Zf| is 0.62 of its peak. In BAND 3 at 0.8 and 1.4 V, 2f0 is 12 to 14% below it, and |Zf| falls to 0.37 to 0.42 of the peak.

At ff (``--corner ff``) the filter sits at 5.07 GHz, with the same pattern:

.. list-table::
   :header-rows: 1

   * - BAND
     - VTUNE (V)
     - f0 (GHz)
     - 2f0 (GHz)
     - Filter (GHz)
     - 2f0 off filter
     - Zf at 2f0 / peak (ohm)
     - Z at 2f0, pair conducting (ohm)
   * - 0
     - 0.2
     - 2.732
     - 5.464
     - 5.078
     - +7.6%
     - 819 / 1185 (0.69)
     - 22.2
   * - 0
     - 0.8
     - 2.515
     - 5.030
     - 5.073
     - -0.9%
     - 1148 / 1183 (0.97)
     - 20.4
   * - 0
     - 1.4
     - 2.457
     - 4.913
     - 5.072
     - -3.1%
     - 1005 / 1182 (0.85)
     - 20.3
   * - 1
     - 0.2
     - 2.609
     - 5.218
     - 5.079
     - +2.7%
     - 1130 / 1185 (0.95)
     - 22.4
   * - 1
     - 0.8
     - 2.418
     - 4.837
     - 5.076
     - -4.7%
     - 888 / 1184 (0.75)
     - 21.1
   * - 1
     - 1.4
     - 2.370
     - 4.739
     - 5.075
     - -6.6%
     - 756 / 1183 (0.64)
     - 21.0
   * - 2
     - 0.2
     - 2.499
     - 4.999
     - 5.079
     - -1.6%
     - 1113 / 1185 (0.94)
     - 22.5
   * - 2
     - 0.8
     - 2.329
     - 4.657
     - 5.077
     - -8.3%
     - 660 / 1184 (0.56)
     - 21.6
   * - 2
     - 1.4
     - 2.288
     - 4.575
     - 5.076
     - -9.9%
     - 581 / 1184 (0.49)
     - 21.6
   * - 3
     - 0.2
     - 2.408
     - 4.816
     - 5.079
     - -5.2%
     - 855 / 1185 (0.72)
     - 22.6
   * - 3
     - 0.8
     - 2.252
     - 4.504
     - 5.077
     - -11.3%
     - 524 / 1184 (0.44)
     - 22.0
   * - 3
     - 1.4
     - 2.216
     - 4.433
     - 5.076
     - -12.7%
     - 475 / 1184 (0.40)
     - 22.0

At ss (``--corner ss``) the filter sits at 4.88 GHz:

.. list-table::
   :header-rows: 1

   * - BAND
     - VTUNE (V)
     - f0 (GHz)
     - 2f0 (GHz)
     - Filter (GHz)
     - 2f0 off filter
     - Zf at 2f0 / peak (ohm)
     - Z at 2f0, pair conducting (ohm)
   * - 0
     - 0.2
     - 2.723
     - 5.447
     - 4.886
     - +11.5%
     - 593 / 1063 (0.56)
     - 21.2
   * - 0
     - 0.8
     - 2.434
     - 4.868
     - 4.889
     - -0.4%
     - 1049 / 1065 (0.98)
     - 21.1
   * - 0
     - 1.4
     - 2.349
     - 4.698
     - 4.894
     - -4.0%
     - 868 / 1067 (0.81)
     - 21.0
   * - 1
     - 0.2
     - 2.567
     - 5.135
     - 4.881
     - +5.2%
     - 896 / 1060 (0.85)
     - 21.1
   * - 1
     - 0.8
     - 2.313
     - 4.626
     - 4.887
     - -5.3%
     - 781 / 1064 (0.73)
     - 21.0
   * - 1
     - 1.4
     - 2.247
     - 4.494
     - 4.894
     - -8.2%
     - 628 / 1067 (0.59)
     - 21.2
   * - 2
     - 0.2
     - 2.433
     - 4.867
     - 4.874
     - -0.2%
     - 1047 / 1057 (0.99)
     - 20.9
   * - 2
     - 0.8
     - 2.208
     - 4.415
     - 4.883
     - -9.6%
     - 563 / 1061 (0.53)
     - 20.9
   * - 2
     - 1.4
     - 2.155
     - 4.310
     - 4.889
     - -11.8%
     - 480 / 1064 (0.45)
     - 21.0
   * - 3
     - 0.2
     - 2.321
     - 4.642
     - 4.866
     - -4.6%
     - 820 / 1054 (0.78)
     - 20.8
   * - 3
     - 0.8
     - 2.120
     - 4.240
     - 4.877
     - -13.1%
     - 441 / 1058 (0.42)
     - 20.8
   * - 3
     - 1.4
     - 2.075
     - 4.151
     - 4.880
     - -15.0%
     - 392 / 1060 (0.37)
     - 20.9

The filter's tuning depends on the gate resistance. With the gates contacted through resistance, a CS swing reaches the gate only through Cgs and the gate resistor, so the conducting device's source current lags, and the source looks inductive (about -gm Rg Cgs in parallel). Removing the 11 ohm resistors (tt, same bench, with the resistors set to 1 mohm for the run) moves the filter from 4.99 down to 4.65 GHz:

.. list-table::
   :header-rows: 1

   * - BAND
     - VTUNE (V)
     - f0 (GHz)
     - 2f0 (GHz)
     - Filter (GHz)
     - 2f0 off filter
     - Zf at 2f0 / peak (ohm)
     - Z at 2f0, pair conducting (ohm)
   * - 0
     - 0.2
     - 2.741
     - 5.483
     - 4.654
     - +17.8%
     - 403 / 1011 (0.40)
     - 22.1
   * - 0
     - 0.8
     - 2.477
     - 4.955
     - 4.687
     - +5.7%
     - 839 / 1025 (0.82)
     - 20.8
   * - 0
     - 1.4
     - 2.404
     - 4.809
     - 4.698
     - +2.4%
     - 1005 / 1029 (0.98)
     - 20.6
   * - 1
     - 0.2
     - 2.601
     - 5.201
     - 4.647
     - +11.9%
     - 550 / 1008 (0.55)
     - 22.1
   * - 1
     - 0.8
     - 2.369
     - 4.737
     - 4.671
     - +1.4%
     - 1014 / 1018 (1.00)
     - 21.4
   * - 1
     - 1.4
     - 2.310
     - 4.620
     - 4.682
     - -1.3%
     - 973 / 1023 (0.95)
     - 21.2
   * - 2
     - 0.2
     - 2.478
     - 4.956
     - 4.641
     - +6.8%
     - 769 / 1006 (0.76)
     - 22.1
   * - 2
     - 0.8
     - 2.270
     - 4.541
     - 4.657
     - -2.5%
     - 905 / 1013 (0.89)
     - 21.7
   * - 2
     - 1.4
     - 2.223
     - 4.445
     - 4.664
     - -4.7%
     - 777 / 1016 (0.77)
     - 21.7
   * - 3
     - 0.2
     - 2.375
     - 4.751
     - 4.633
     - +2.5%
     - 975 / 1003 (0.97)
     - 22.0
   * - 3
     - 0.8
     - 2.187
     - 4.375
     - 4.646
     - -5.8%
     - 706 / 1008 (0.70)
     - 21.9
   * - 3
     - 1.4
     - 2.147
     - 4.293
     - 4.650
     - -7.7%
     - 613 / 1009 (0.61)
     - 21.9

So the filter's place is known only as well as the gate resistance, which is an estimate from sheet and contact figures. A 30% error on the 11 ohm moves the filter by roughly 2%. Without gate resistance, the first layout's CS (19 fF less, about 8% of the 230 fF) would put the filter near 4.65 x 1.04, about 4.84 GHz, which matches what the coil was sized for. The balanced frozen state agrees with the two-state bench (``signoff sim design/runs.toml filter --corner tt``: 259 fF balanced, 238 fF switched, mean 248 fF, 4.62 GHz with the coil alone). Its switched state, which holds the pair's nodes on ideal sources with no gate or drain resistance, reads 238 fF against 213 fF in the core with them.

Runs
~~~~

All on 2026-12-24 in this worktree.

.. list-table::
   :header-rows: 1

   * - Command
     - Corner
     - Result
   * - ``signoff run signoff/core.toml --only drc,lvs``
     -  
     - DRC and LVS pass on all four leaves
   * - ``signoff sim signoff/mbaro_tank.toml model``
     - tt
     - F and totals above, before and after
   * - ``SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 python3 scripts/frozen_noise.py --band 0 --code 7 --vtune 0.2 --amplitude 0.9361 --f0 2.74503e9 --kv=-224.4e6 --dfdi=-13.887e9`` with the model run's header and netlist, on copies of ``scripts/`` and ``spice/`` with the gate resistors changed
     - tt
     - F with 0, 11 and 28 ohm
   * - ``signoff sim design/runs.toml filter_bands``
     - tt, ss, ff
     - filter tables, currents (ff)
   * - same, with the gate resistors of ``spice/core.spice`` set to 1 mohm for the run
     - tt
     - filter without gate resistance
   * - ``signoff sim design/runs.toml filter``
     - tt
     - two-state CS capacitance
   * - ``signoff sim signoff/mbaro_tank.toml tuning``
     - tt
     - bands 2.143 to 2.734 GHz, smallest overlap 161 MHz (CI of b41fb6f: 2.148 to 2.746, 162)
   * - same
     - ss
     - 2.075 to 2.723 GHz, 171 MHz (CI: 2.079 to 2.734, 172)
   * - same
     - ff
     - 2.217 to 2.732 GHz, 129 MHz (CI: 2.223 to 2.743, 130)
   * - ``signoff sim signoff/mbaro_tank.toml startup``
     - ss
     - t90 11.8 ns (CI of b41fb6f: 11.3 ns, limit 250)
   * - ``signoff sim design/runs.toml buffer``
     - ss_lv_hot (ss, 1.62 V, 125 C)
     - CODE 0, BAND 3 at 0.481 V and -12.1 dBm, HD2 at CODE 7, BAND 0 -24.3 dBc (margins -13 dBm and -23 dBc)


Band tracking not built
~~~~~~~~~~~~~~~~~~~~~~~

The outer bands do see the fixed filter off tune: 2f0 lies 9.5% above it in BAND 0 at 0.2 V and
12 to 14% below it in BAND 3 at 0.8 and 1.4 V. On the corrected estimate, though, the filter's
benefit is -0.03, -0.95, -1.85 and -2.04 dB in BAND 0 to 3 at tt, so the shorted core is as quiet
as the filtered one or quieter in every band (model bench at tt on commit a706abf, 2026-12-24).
With the coil set to 4.35 nH, which moves the filter about 5% up to the middle of BAND 0's 2f0,
the benefit is -0.08, -0.99, -1.90 and -2.08 dB and the total -116.82 dBc/Hz (same bench, with
spice/coils.spice changed for the run only). The benefit barely moves with the filter's tuning,
because the pair's Leeson term sets the worst point and the shorted core oscillates larger. A
capacitance switched by BAND would retune the filter by a band, not by the 10 to 14% that VTUNE
moves 2f0 within one, and could not raise the worst band's benefit by more than this, so band
tracking was not built.


Drawn peak detector
-------------------

The detector leaf is drawn by layout/detector.tcl with the kit's Magic device generators and
signed off on its own in signoff/detector.toml, on the project's folded extraction
(build/layout/detector.ext.spice).

Drawing
~~~~~~~

The two followers and both replicas sit in one row, every finger 4/0.5 um, and each device has
its own isolated p-well. One deep n-well lies under the row. An n-well ring on its edge carries
an n-tap on VDD, and n-well fences at least 1.37 um wide split it into six islands, so no two
devices share a p-well through the epitaxial layer. The guard ring of each island is the tap of
its p-well and is tied to the device's source on the source line. Every island has a dummy finger
at each end. A dummy next to a source strip has its gate tied to the ring in li, and the dummy
at the drain end of a 7-finger island has its gate on its drain, so that every dummy is shorted.

The replicas are split into halves of 6 and 7 fingers, placed so that each replica's finger
centroid falls on the followers' centroid (the axis):

======  =========  ==============  =======  ===========
Island  Device     Active fingers  x (um)   Body and source
======  =========  ==============  =======  ===========
1       M6 (DTH)   7               -26.595  DTH
2       M4 (DREF)  6               -16.17   DREF
3       M1         4               -4.225   HOLD
4       M2         4               4.225    HOLD
5       M4 (DREF)  7               13.86    DREF
6       M6 (DTH)   6               31.03    DTH
======  =========  ==============  =======  ===========

Follower and replica gates are contacted at both ends. Thirteen m4 buses run under the row and
every device reaches them on m3. The three L 8 um sinks sit below the buses on the substrate
(DREF sink, HOLD sink, DTH sink), each in a p-tap ring on VSS that is contacted on all sides.
The coupling MIMs and the 60 um bias resistors are mirrored about the axis, and the hold MIM
sits on the axis below them. The two common-mode taps (7 by 7 um) sit either side of the hold
MIM, mirrored, each bottom plate joined to its coupling MIM's bottom plate on m3. Their top
plates come down on m4 to a strip under the hold MIM, whose bottom plate is TANKCM. The tap
bias (21 um) runs from the VSS line down the axis to TANKCM, and the output resistor (6 um)
joins the HOLD line to the DET bus, the last bus of the thirteen. The cell is 10,433 um2.

The row uses one finger geometry for every device, but the current density is set by the
schematic. The replicas run at about six times the followers' average density, as the
schematic's sizing gives it, and this layout does not change that.

Symmetry of the extraction (total capacitance on each net, fF):

=====  =====  =====  =====  ======
TANKP  TANKN  GATEP  GATEN  TANKCM
=====  =====  =====  =====  ======
201.3  206.5  179.8  179.9  33.2
=====  =====  =====  =====  ======

The 2.5% difference on the tank nodes comes mostly from DET's own coupling, which is 4.7 fF to
TANKP and 5.2 fF to TANKN.

Current paths
~~~~~~~~~~~~~

Every current in the leaf is a few tens of microamperes (49 to 57 uA from VDD at the three
corners, 25 uA of it the tester's bias diode), so minimum-width wiring holds it with a wide
margin. layout/detector.tcl writes detector.paths.csv as it draws, with 30 uA on each replica
path, 10 uA on each follower and 5 uA on the HOLD sink. The tap bias and the output resistor
carry no DC. The copy in design/current/detector.csv
is checked against the GDS by tests/test_current_paths.py. The least margin in the table is on
a single via2 or via3 cut (0.156 mA limit at 125 C against 0.030 mA).

Sign-off
~~~~~~~~

``signoff run signoff/detector.toml`` on the redrawn cell (2026-12-25, on the working tree of the
change that took the hold to the tank's common mode) gave SIGNOFF PASS.

- DRC: no violation in KLayout's deck or Magic's full rules.
- LVS: 16 devices and 10 ports match on the folded extraction.
- Extraction: 580.9 fF of wiring.

The bench benches/detector_alone.sp drives the drawn detector alone with a pure differential sine
through 135 ohm a side, at 0.4 to 1.2 V in 150 ns steps, and judges DET - DREF against half the
amplitude at its pins. A kit MIM of 13 x 13 um (about 0.35 pF) on DET and on DTH stands in for
each comparator input gate (W 32, L 2 um), taken to ground as an upper bound. A pure sine has no
common mode at 2f0, so this row judges the transfer's curvature alone; the macro's detector bench
judges the detector in place.

======  ====================
Corner  error_pct, extracted
======  ====================
tt      5.23%
ss      4.97%
ff      5.67%
======  ====================

The limit is 10% at each corner.

Planted fault
~~~~~~~~~~~~~

tests/faults/detector_replica_well_on_drain.patch ties the guard rings of both DREF replica
islands to the drain line (VDD) instead of the source line. DRC stays clean. The whole run
catches it with ``lvs:detector``, which finds the replica's body on VDD where the schematic has
it on DREF.

Failures met
~~~~~~~~~~~~

- **Broken resistor guard ring.** The generator's guard ring around a 60 um res_high_po came
  out as two short taps beside the middle of the body. The resistors are drawn with guard 0 on
  the substrate, which is their VSS body.
- **Double contacts on the resistor heads.** With guard 0 the generator already draws mcon and
  m1 on each head, and a second mcon strip painted on top broke mcon.2. It was removed.
- **Dummy not dropped by LVS.** The dummy at the drain end of a 7-finger island had its source
  and drain on VDD but its gate on the replica's source, and LVS counted it as a device. Its gate
  now goes to its drain, so it is shorted and dropped.
- **Latch-up distance in the sinks.** With the sinks' guard rings contacted on the sides only,
  the middle of each 8 um finger was more than 15 um from a contacted tap (LU.2). The rings are
  now contacted all around.
- **m3 near the MIMs.** The m3 lines to the hold MIM and the resistor's via stack came within
  1.2 um of a bottom plate and 1.34 um of a MIM (capm.2b_a, capm.11). The hold MIM's bottom
  plate is widened over its whole width before the VSS line leaves it, DET comes down on m4 to
  its top plate, and the resistors moved out to 50 um from the axis.
- **Floating hold MIM.** In the first extraction the VSS line stopped 0.3 um short of the hold
  MIM's bottom plate. It was extended.
- **Two benches in one folder.** A second ``signoff sim`` of the same bench at another corner
  was refused while the first ran, because both use one output folder. The corners were run one
  after another.


Comparator layout
-----------------

The flag comparator is drawn by ``layout/comparator.tcl`` with the kit's Magic device
generators (``make layout``) and signed off on our own extraction with its parallel fingers
folded (``make extract``). The schematic already carried the drawn fingers, so it was left as
it is and no bench had to be rerun for it.

Drawing
~~~~~~~

The cell is three rows, each inside its own tap ring, 65.9 by 51.1 um (3,368 um2 in signoff's
LVS figure). From the bottom up:

- The input pair, in a deep n-well. Its body is TAIL, so its p-well is isolated. The p+ ring
  around the row is on TAIL, and an n-well ring with an n+ tap on VDD closes the deep n-well
  2 um outside it.
- The p-channel row in one n-well with an n+ ring on VDD: the mirror, then XM6 and XM8.
- The n-channel row with a p+ ring on VSS: XM1, XM7 and XM9.

Every device is built from generator units with the gate contacted on top only. The strips
run down in metal1 to metal2 tracks below the row, one track for each net, and the gates run
up to tracks above it. Nets that reach more than one track meet on metal3 spines with one
via2 on each track.

.. list-table::
   :header-rows: 1

   * - Device
     - Drawn as
     - Order in the row
   * - XM2, XM3 (input pair)
     - four units each of two 4/2 um fingers
     - D A B B A A B B A D, one shared TAIL diffusion
   * - XM4, XM5 (mirror)
     - two units each of two 4/4 um fingers
     - D A B B A D, one shared VDD diffusion
   * - XM1, XM7
     - four and two 1/0.5 um fingers
     - own groups
   * - XM6, XM8, XM9
     - single fingers as in the schematic
     - own groups

The pair is common-centroid and the mirror is interdigitated about its own centre. The end
units are dummies with every terminal on TAIL (pair) or VDD (mirror), which the folding and
the match drop as shorted devices.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net in the flag testbench
   * - INP
     - metal2, gate track above the pair
     - DET
   * - INN
     - metal2, gate track above the pair
     - DTH
   * - NBIAS
     - metal2, gate track above the n-channel row
     - NBIAS
   * - FLAG, VDD, VSS
     - metal3 spines
     - FLAG, VDD, VSS

The inner nets TAIL, MIRROR, OUT1 and OUT2 are labelled on their spines, so the extraction
keeps the schematic's names.

Extraction
~~~~~~~~~~

Magic writes 41 fingers, which fold into 11 devices: the nine of the schematic and the two
groups of shorted dummies. The folded netlist holds 442.9 fF of wiring capacitance, all of
Magic's (signoff's pex item, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - INP / INN
     - 17.3 / 14.2
   * - MIRROR / OUT1
     - 34.5 / 21.0
   * - OUT2
     - 19.2
   * - TAIL
     - 129.7

The INP track is longer than the INN track because the A units sit at the ends of the
common-centroid order. Both are driven by the detector's low-impedance outputs, so we left
this imbalance in.

Current paths
~~~~~~~~~~~~~

``layout/comparator.tcl`` writes every strip, via array, track and spine that carries DC
current into ``build/layout/comparator.paths.csv`` as it draws. The table is committed as
``design/current/comparator.csv`` and checked against the GDS by
``tests/test_current_paths.py``. The currents are the worst at ff, 1.98 V, 125 C, with the
inputs at balance and 50 mV either side. They come from operating-point runs of a hand deck
(not committed) on the extraction with the flag testbench's bias, and are rounded up:

.. list-table::
   :header-rows: 1

   * - Branch
     - Simulated (uA)
     - Sized for (uA)
   * - tail (XM1)
     - 18
     - 30
   * - first inverter (XM6, XM7)
     - 13
     - 20
   * - output inverter (XM8, XM9), crossover
     - 44
     - 60

Each half of the pair and of the mirror is sized for the whole tail. The minimum metal1
strip, single via1 cuts and the 0.4 um metal2 tracks carry every path. The supply spines are
1.2 um wide so that each supply track lands on two via2 cuts. The most heavily used paths
are the single via1 cuts under the output inverter's strips, at 0.060 mA against 0.094 mA
(64%).

Checks
~~~~~~

``signoff run build/comparator_schematic_detector.toml --only drc,lvs,pex`` (2026-12-24)
passes. The result is zero errors in the kit's KLayout deck and in Magic's full rules, and
"9 devices and 6 ports match" in LVS on the folded extraction. This working configuration
is the committed ``signoff/comparator.toml`` with the detector's layout set to ``""``, so that
the flag bench simulates the detector from its schematic. The committed configuration lists
the drawn detector and cannot run until the detector's layout and extraction exist.
``signoff run signoff/comparator.toml --only drc,lvs,pex`` passes the comparator's items and
stops with an error on the detector's missing GDS and extraction.

Flag threshold
~~~~~~~~~~~~~~

All runs use the flag testbench at tt, with the comparator extracted and the detector from
its schematic (2026-12-24).

.. list-table::
   :header-rows: 1

   * - Run
     - Threshold error (%)
   * - schematic comparator, no mismatch
     - 1.24
   * - drawn comparator, no mismatch
     - 1.79
   * - drawn comparator, 30 mismatch samples
     - 0.63 to 3.78 (mean 1.85, worst at sample 29)

The rows come from ``signoff sim build/comparator_schematic_detector.toml flag --corner tt``
with ``--samples 0 --schematic``, with ``--samples 0``, and with ``--samples 30 -j 2``. The
30 samples took 8.8 minutes of wall time and 17.4 CPU minutes on two cores. The limit of
flag_drawn is 10%, which signoff reports as met on the schematic because the detector is
not drawn. For comparison, flag_offset on the schematic gives a worst of 3.48% and a mean
of 1.49% in the datasheet's run of 4b8bd8b.

Failures met
~~~~~~~~~~~~

OUT1 wiring delayed the flag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first floorplan stacked the pair, the n-channel row and the p-channel row, with every
spine right of the rings. The drawn comparator then tripped 2.21% high at tt without
mismatch, against 1.24% for the schematic, and 30 samples gave 0.09 to 4.46% with a mean of
2.27%. OUT1 carried 33.3 fF of wiring, 12.6 fF of it to MIRROR, whose tracks and spine ran
beside OUT1's. We looked for the cause in a hand copy of the tt run, with the comparator's
subcircuit replaced. That copy runs outside signoff and reads about 1.1 points lower
throughout, so only its differences count. The schematic and the drawn devices without any
wiring capacitance both gave 0.13%, the full extraction 0.82%, and the extraction without the
capacitors on OUT1 0.01%. The current into OUT1 near balance is small, so the capacitance on
OUT1 slows the decision, and on the 2 us ramp each nanosecond of lag reads as a higher trip
amplitude. We made three changes:

- The p-channel row now sits directly above the pair.
- Each inner net's spine runs over the rows at the mean of its terminals instead of beside
  the rings.
- OUT1's track is the outermost one, one pitch further out, so that no other strip crosses it.

OUT1 is now 21.0 fF and the error without mismatch is 1.79%.

Contact spacing at the ring corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the redraw both decks reported licon.2 at ring corners, where the contact strips of
two sides came within 0.09 um of each other. The strips now stop 0.7 um short of each
corner.

Crossover current in the output inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first current table gave the output inverter no DC current. The operating-point run
above showed 74 uA of supply current with the inputs at balance, against 18 uA in the tail
and 12 uA in the first inverter. A balanced DC input holds OUT2 near mid-rail, so XM8 and
XM9 conduct about 44 uA. Their strips and the FLAG, VDD and VSS paths are now sized for
60 uA. The supply's single via2 cut then reached 90% of its limit, which is why the supply
spines were widened to take two cuts.

Open items
~~~~~~~~~~

- The flag row has not yet been run with the drawn detector, and that run needs the
  detector's layout.
- The cell is larger than it needs to be. The deep n-well's 2 um margins and the short
  n-channel row leave empty area, which the assembly can recover.
- The drawn comparator still trips 0.55 points later than the schematic without mismatch.
  OUT1's remaining 21.0 fF comes mostly from TAIL (5.4 fF), VDD (4.7 fF) and MIRROR
  (4.2 fF), partly where its spine crosses the pair.

With the drawn detector beside it, as signoff/comparator.toml lists both, the flag bench
without mismatch gives 3.24% at tt (``signoff sim signoff/comparator.toml flag --corner tt
--samples 0``, 2026-12-24, after both leaves were merged and with the MIM overlap dropped). The
macro configuration's detector bench with both leaves drawn gives 6.35% at tt (``signoff sim
signoff/mbaro_tank.toml detector --corner tt``), against 4.76% on their schematics.


Output buffer
-------------

The buffer is an NMOS differential pair with open drains into the tester's 50 ohm loads. Its
gates take the tank swing through MIM dividers (C1 and C2, C3 and C4) and are biased from VB
through R1 and R2. The tail is the M5 mirror from NBIAS, the EN switch M4 above it and the series
device M3, whose gate VC sits one threshold below VB through M6. ``layout/buffer.tcl`` draws
it, ``make extract`` folds its extraction, and ``signoff/buffer.toml`` signs it off on that
extraction with the buffer_power row of the specification (``benches/buffer_power.sp``).

Schematic changes for the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three devices were resized so that the schematic carries the drawn fingers
(``xschem/gen/buffer.py``).

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Drawn
     - Reason
   * - M1, M2
     - 46/0.15, 46 fingers
     - 48/0.15, 48 fingers
     - 24 units of two fingers each. With 23 units a row cannot hold both devices on one
       centroid and stay symmetric under a 180 degree turn.
   * - M3
     - 40/0.15, 40 fingers
     - 48/0.15, 48 fingers
     - A 1 um strip holds three via1 cuts, 0.283 mA at 125 C. Forty fingers put 0.29 mA on
       each drain strip.
   * - M5
     - 1300/0.5, 1300 fingers
     - 920/0.5, 46 fingers
     - A 36 um row of 20 um fingers in place of 1,300 fingers of 1 um. The wide fingers sit
       in another model bin and give more current, so the width was cut until the tail
       current at tt matched the old one (5.39 against 5.37 mA).

The cost was measured on the schematic with the buffer_power bench (``signoff sim
signoff/buffer.toml buffer --schematic --corner C``, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail before (mA)
     - Tail now (mA)
     - Power before (dBm)
     - Power now (dBm)
   * - tt
     - 5.37
     - 5.39
     - -10.33
     - -10.21
   * - ss
     - 4.53
     - 4.96
     - -10.50
     - -9.97
   * - ff
     - 5.77
     - 5.26
     - -10.42
     - -10.70
   * - ss, 1.62 V, 125 C
     - 3.61
     - 3.87
     - -13.50
     - -13.07

In the macro the changes move the second harmonic more than the power. The buffer bench of
``design/runs.toml`` (core extracted, buffer on its schematic) gives -8.44, -9.53 and -7.87 dBm
with -28.2, -27.7 and -27.1 dBc at tt, ss and ff before, and -8.32, -8.95 and -8.34 dBm with
-27.0, -27.8 and -24.9 dBc now. At ff the tail now carries 5.3 mA instead of 5.8 mA, and the
second harmonic follows the tail current. M5 at 1000/0.5 in 50 fingers gives -25.7 dBc at ff
for 0.35 mA more supply current at tt.

Layout
~~~~~~

The cell is 101 by 82 um (8,318 um2).

- The pair is one row of 48 units and two end dummies in the order ABBABAAB, six times. A turn
  by 180 degrees maps the row onto itself with M1 and M2 swapped, so both devices share the
  centroid and the cell is symmetric under that turn. OUTN drains rise in metal2 to a bus above
  the row, OUTP drains fall to one below. The dummies have gate, drain and source on CS.
- Every pair gate is contacted at both ends. The generator contacts the two fingers of a unit
  at opposite ends, and a second contact merged into the neighbour's pad closes each end. Each
  gate net has a metal1 line above and below the row, joined by metal2 risers at both ends, GP
  inside on the left and GN inside on the right.
- CS is lifted over the row to metal3 and metal4 and leaves through a 3 um metal4 trunk at the
  centre. The trunk runs on over the OUTN bus as far as it crosses the OUTP bus, so that both
  outputs see the same capacitance to CS.
- The output buses run past the row ends to metal4 straps, OUTN up to C6 on the right and OUTP
  down to C5 on the left, each a turn of the other.
- The dividers are mirror images. Each series MIM feeds its inner riser through metal4 and
  metal3, which keeps the 1.34 um that the MIM needs from other metal3. The shunt MIM sits above,
  and R1 and R2 are two 20 um segments each.
- M3, M4 and M5 are rows of two-finger units below the pair. Each row's drains rise in metal2
  teeth to the metal3 bus above it and its sources fall to the bus below. Teeth from above and
  below land in the two halves of a shared bus.
- R3, R4 and R5 are drawn as segments of 9.75 and 10 um in series (LVS merges them). C7, M6 and
  R5 sit above the pair, R3 and R4 above the GP divider. VC reaches M3 down the left side.
- A p+ ring and a metal3 frame on VSS surround the cell, and the MIM bottom plates on VSS and
  the tail's VSS bus join the frame. Tap strips above and below the pair and above M5 keep
  every diffusion within 15 um of a tap.
- Ports are labelled inside the cell: TANKP and TANKN on the series MIMs' bottom-plate straps,
  OUTP and OUTN on the straps, EN and NBIAS at the ends of the M4 and M5 rows, VDD on R3 and
  VSS on the bus below M5.

``signoff run signoff/buffer.toml`` finds no violation in either deck, an LVS match of
18 devices and 8 ports on the folded extraction, and 635 fF of wiring capacitance (2026-12-24).
The cell is written flat, because the third mcon on each 1 um strip overlaps the generator's
own contacts and the contact areas must merge before Magic cuts them.

Current paths
~~~~~~~~~~~~~

The currents are the worst at 125 C, from the extracted buffer in the buffer_power bench at
ss, 1.98 V, 125 C, which gives more than tt and ff at that supply: 5.56 mA of tail current,
2.78 mA of DC and 2.97 mA RMS in each drain, and 0.20 mA RMS into each input. The script sizes
for these plus 5% and checks every path against the kit's limits derated to 125 C as it draws,
and stops on a path over its limit. It writes 1,120 paths, committed as
``design/current/buffer.csv``. ``tests/test_current_paths.py`` checks the table against the
GDS, checks that the committed table is the one the script wrote, and catches a trunk narrowed
to 2.4 um (``tests/cases/current_buffer_narrow_trunk.patch``).

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Drawn
     - Current (mA)
     - Limit at 125 C (mA)
   * - CS, TC and TM buses
     - met3
     - 2.75 um
     - 5.85
     - 6.08
   * - CS trunk
     - met4
     - 3.0 um
     - 5.85
     - 6.63
   * - CS line over the pair, each half
     - met3, met4
     - 1.4 um
     - 2.93
     - 3.09
   * - M3 strip
     - mcon, via
     - 3 cuts each
     - 0.244
     - 0.351, 0.283
   * - M3 tooth
     - met2
     - 0.34 um
     - 0.244
     - 0.309
   * - M5 tooth
     - met2
     - 0.34 um
     - 0.254
     - 0.309
   * - OUTN, OUTP bus
     - met3
     - 1.6 um
     - 2.92 DC, 3.12 RMS
     - 3.54 DC, 7.75 RMS
   * - OUTN, OUTP strap landing
     - via3
     - 24 cuts
     - 2.92
     - 3.74
   * - Gate lines
     - met1
     - 0.32 um
     - 0.21 RMS
     - 0.63 RMS

The via1 array of every strip runs the length of the strip's contacts, so the strip's metal1
carries little current along its length and is not listed.

Output power on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim signoff/buffer.toml buffer --corner C`` on 2026-12-24, drive 0.40 V
differential peak at 2.3 GHz through 135 ohm a side (0.39 V reaches the buffer's inputs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (mA)
     - Power (dBm)
     - HD2 (dBc)
   * - tt
     - 5.48
     - -11.41
     - -40.1
   * - ss
     - 5.15
     - -10.90
     - -38.3
   * - ff
     - 5.31
     - -12.04
     - -39.8
   * - ss, 1.62 V, 125 C (``--at temp=125``)
     - 3.99
     - -14.17
     - -35.8

The row asks for -15 dBm or more, so the worst signed-off corner (ff) has 3 dB to spare and
the slow and hot crossing 0.8 dB.

The extraction costs about 1.2 dB against the schematic, nearly all of it at the gates. Each
gate net carries 17.3 fF to the other, 17.3 fF to VSS, 4.9 fF to its own drain and 4 fF to CS.
Dropping the GP-GN capacitors from the extracted netlist gains 0.74 dB at tt, dropping every
gate parasitic 1.45 dB, and dropping the output parasitics 0.3 dB. About half of the GP-GN
capacitance is the two gate lines on each side of the row and the pickups that pass under the
nearer line, the rest the interleaved fingers and their pads. A trial with each gate contacted
at one end only (one line a side) cut GP-GN to 3.9 fF and gave -10.73 dBm at tt and -13.52 dBm
at ss, 1.62 V, 125 C. We kept both ends. The li pickups add about 36 to 60 ohm to each unit's
contact, so the second end saves little gate resistance in this cell.

The buffer bench of ``design/runs.toml`` with the buffer extracted (a copy of that
configuration under ``build/`` with the buffer's layout key) gives -9.30, -9.71 and -9.36 dBm
with -28.1, -29.1 and -25.9 dBc at tt, ss and ff, and -12.92 dBm with -25.7 dBc at ss, 1.62 V,
125 C, and -10.68 dBm with -24.5 dBc at ff, 1.62 V, 125 C. The macro's output power margin of
-13 dBm at the slow and hot crossing is met by 0.08 dB.

Open points
~~~~~~~~~~~

- ``signoff/mbaro_tank.toml`` still simulates the buffer's schematic. It has no layout key for
  the buffer, and ``benches/core_fixture.spice`` still carries the estimated tap wiring.
- The extraction keeps Magic's metal4-to-metal3 overlap under the MIMs. Under C1 and C3 it adds
  10.8 fF across each series MIM and flatters the power by 0.13 dB at tt.
- The ports are inside the cell, not on its edge, and the lower right corner is empty. The
  assembly will settle both.
- The configuration has no planted fault.


Planted detector fault against the drawn detector
-------------------------------------------------

The CI run of eacc0d8 (``bash .ci/run`` in a clean clone, 2026-12-24) failed in the fault
phase of signoff/mbaro_tank.toml. tests/faults/detector_replica_body.patch puts the DREF
replica's body on VSS in the detector's schematic only. Once the macro simulated the drawn
detector, signoff compared the unchanged extraction with the patched schematic, found the
replica's body on DREF in the layout and on VSS in the schematic, and stopped before the
detector bench could judge anything, which is no catch. The slip has to be planted in
layout/detector.tcl and the schematic together. Until then the fault is listed in
signoff/pending. The detector's own configuration catches the layout slip of
tests/faults/detector_replica_well_on_drain.patch in its LVS.

CI run time with five configurations
------------------------------------

The same run took 1,990 s of wall time on 8 cores, past the 30 minute aim. The five
configurations run side by side, so the comparator configuration's 30 flag samples (476 s)
and the other new benches share the cores with the macro configuration. Its spec phase took
1,454 s and its fault phase 500 s. The macro bench's corners began at 713 s, against 431 s in
the run of 4b8bd8b, and ran to 1,454 s. The run folders' spans of the macro configuration sum
to 8,512 s, and the model bench's own CPU time is 522, 527 and 522 s a corner. With up to five
configurations' jobs at once the machine was oversubscribed, so these spans overstate CPU
time, and the CPU sum of this run was not measured.
