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
fixed tail current), so the resistors are now half as long (W 1 um, L 2.5 um). Their noise
reads as 1.19 kohm in ``.noise`` (4.44 nV/rtHz, same command), because the contacts do not
halve, and the FM term at the peak gain is -118.8 dBc/Hz at 27 C. Spreading the C-V
transition over more of 0.2 to 1.4 V would lower the peak gain itself and is left for later.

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
