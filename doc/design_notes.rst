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
  first cut holds about 7% at every corner.
- The comparator lagged the slow ramp by 3% of the threshold with a 10 uA tail and L 4 um
  loads. The tail is now 20 uA and the loads L 2 um (lag 3.4 mV at a 0.4 V threshold).
- A plain inverter after the five-transistor stage trips near half the supply while the
  stage balances near VDD less a PMOS Vgs. The first inverter is a copy of the mirror load
  pulled down by a mirror, so it trips at the balanced level at every corner.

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
- Magic's Tcl interpreter already defines names such as ``count``, and a script's array of the
  same name fails with "variable isn't array". The layout scripts use other names.
- ngspice's ``let`` puts a vector in the current plot, so a loop of ``op`` runs loses it. The
  tail bench keeps its loop state in ``set`` variables.
