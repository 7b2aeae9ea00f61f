Drawn peak detector
===================

The detector leaf is drawn by layout/detector.tcl with the kit's Magic device generators and
signed off on its own in signoff/detector.toml, on the project's folded extraction
(build/layout/detector.ext.spice).

Drawing
-------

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
3       M1         4               -4.225   DET
4       M2         4               4.225    DET
5       M4 (DREF)  7               13.86    DREF
6       M6 (DTH)   6               31.03    DTH
======  =========  ==============  =======  ===========

Follower and replica gates are contacted at both ends. Twelve m4 buses run under the row and
every device reaches them on m3. The three L 8 um sinks sit below the buses on the substrate
(DREF sink, DET sink, DTH sink), each in a p-tap ring on VSS that is contacted on all sides.
The coupling MIMs and the 60 um bias resistors are mirrored about the axis, and the hold MIM
sits on the axis below them. The cell is 10,228 um2.

The row uses one finger geometry for every device, but the current density is set by the
schematic. The replicas run at about six times the followers' average density, as the
schematic's sizing gives it, and this layout does not change that.

Symmetry of the extraction (total capacitance on each net, fF):

=====  =====  =====  =====
TANKP  TANKN  GATEP  GATEN
=====  =====  =====  =====
193.5  198.4  179.4  179.6
=====  =====  =====  =====

The 2.5% difference on the tank nodes comes mostly from DET's own coupling, which is 4.7 fF to
TANKP and 5.2 fF to TANKN.

Current paths
-------------

Every current in the leaf is a few tens of microamperes (49 to 57 uA from VDD at the three
corners, 25 uA of it the tester's bias diode), so minimum-width wiring holds it with a wide
margin. layout/detector.tcl writes detector.paths.csv as it draws, with 30 uA on each replica
path, 10 uA on each follower and 5 uA on the DET sink. The copy in design/current/detector.csv
is checked against the GDS by tests/test_current_paths.py. The least margin in the table is on
a single via2 or via3 cut (0.156 mA limit at 125 C against 0.030 mA).

Sign-off
--------

``signoff run signoff/detector.toml`` (2026-12-24, on the tree committed with this note) gave
SIGNOFF PASS.

- DRC: no violation in KLayout's deck or Magic's full rules.
- LVS: 12 devices and 10 ports match on the folded extraction.
- Extraction: 826.8 fF of wiring.

The bench benches/detector_alone.sp measures error_pct with the same lines as
benches/detector.sp, without the comparator. A kit MIM of 13 x 13 um (about 0.35 pF) on DET and
on DTH stands in for each comparator input gate (W 32, L 2 um), taken to ground as an upper
bound.

======  ====================  =====================
Corner  error_pct, extracted  error_pct, schematic
======  ====================  =====================
tt      6.14%                 4.68%
ss      5.95%                 not run
ff      6.41%                 not run
======  ====================  =====================

The limit is 10% at each corner. The extracted figures are the whole run's, and each corner gave
the same figure alone with ``signoff sim signoff/detector.toml detector --corner CORNER``. The
schematic figure comes from the same command at tt with ``--schematic``. The extracted
ratio falls from 0.957 to 0.940 at 1.2 V because of the wiring on the follower gates and on DET.

Planted fault
-------------

tests/faults/detector_replica_well_on_drain.patch ties the guard rings of both DREF replica
islands to the drain line (VDD) instead of the source line. DRC stays clean. The whole run
catches it with ``lvs:detector``, which finds the replica's body on VDD where the schematic has
it on DREF.

Failures met
------------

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
