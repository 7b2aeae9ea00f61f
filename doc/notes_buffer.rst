Output buffer
=============

The buffer is an NMOS differential pair with open drains into the tester's 50 ohm loads. Its
gates take the tank swing through MIM dividers (C1 and C2, C3 and C4) and are biased from VB
through R1 and R2. The tail is the M5 mirror from NBIAS, the EN switch M4 above it and the series
device M3, whose gate VC sits one threshold below VB through M6. ``layout/buffer.tcl`` draws
it, ``make extract`` folds its extraction, and ``signoff/buffer.toml`` signs it off on that
extraction with the buffer_power row of the specification (``benches/buffer_power.sp``).

Schematic changes for the drawing
---------------------------------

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
------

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
-------------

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
------------------------------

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
-----------

- ``signoff/mbaro_tank.toml`` still simulates the buffer's schematic. It has no layout key for
  the buffer, and ``benches/core_fixture.spice`` still carries the estimated tap wiring.
- The extraction keeps Magic's metal4-to-metal3 overlap under the MIMs. Under C1 and C3 it adds
  10.8 fF across each series MIM and flatters the power by 0.13 dB at tt.
- The ports are inside the cell, not on its edge, and the lower right corner is empty. The
  assembly will settle both.
- The configuration has no planted fault.
