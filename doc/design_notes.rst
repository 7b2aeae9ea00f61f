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
