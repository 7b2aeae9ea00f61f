Comparator layout
=================

The flag comparator is drawn by ``layout/comparator.tcl`` with the kit's Magic device
generators (``make layout``) and signed off on our own extraction with its parallel fingers
folded (``make extract``). The schematic already carried the drawn fingers, so it was left as
it is and no bench had to be rerun for it.

Drawing
-------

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
----------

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
-------------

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
------

``signoff run build/comparator_schematic_detector.toml --only drc,lvs,pex`` (2026-12-24)
passes. The result is zero errors in the kit's KLayout deck and in Magic's full rules, and
"9 devices and 6 ports match" in LVS on the folded extraction. This working configuration
is the committed ``signoff/comparator.toml`` with the detector's layout set to ``""``, so that
the flag bench simulates the detector from its schematic. The committed configuration lists
the drawn detector and cannot run until the detector's layout and extraction exist.
``signoff run signoff/comparator.toml --only drc,lvs,pex`` passes the comparator's items and
stops with an error on the detector's missing GDS and extraction.

Flag threshold
--------------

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
------------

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
----------

- The flag row has not yet been run with the drawn detector, and that run needs the
  detector's layout.
- The cell is larger than it needs to be. The deep n-well's 2 um margins and the short
  n-channel row leave empty area, which the assembly can recover.
- The drawn comparator still trips 0.55 points later than the schematic without mismatch.
  OUT1's remaining 21.0 fF comes mostly from TAIL (5.4 fF), VDD (4.7 fF) and MIRROR
  (4.2 fF), partly where its spine crosses the pair.
