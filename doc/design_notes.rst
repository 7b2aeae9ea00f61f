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
  first cut held about 7% at every corner (see below for the second cut).
- The comparator lagged the slow ramp by 3% of the threshold with a 10 uA tail and L 4 um
  loads. The tail is now 20 uA and the loads L 2 um (lag 3.4 mV at a 0.4 V threshold).
- A plain inverter after the five-transistor stage trips near half the supply while the
  stage balances near VDD less a PMOS Vgs. The first inverter is a copy of the mirror load
  pulled down by a mirror, so it trips at the balanced level at every corner.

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
