Design review
=============

The plan was reviewed before design work, and a second set of cases was raised against it
later. Each finding below keeps its failing case, its severity, the fix taken (or the reason
for none) and the test or run that covers it, with whether that run has been made. Runs named
"sim" are ``signoff sim signoff/mbaro_tank.toml BENCH --corner C`` on the schematic netlists;
all were made on 2026-12-23.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - Comparator with a PMOS input pair at ss, 1.62 V, -40 C accepts at most about 0.4 V while
       DET sits near 0.7 to 0.9 V, so FLAG never asserts.
     - blocks function
     - nfet_01v8_lvt input pair with a pfet_01v8_lvt mirror, body of the pair on its tail.
     - Comparator input-range sweep at ss 1.62 V -40 C and ff 1.98 V 125 C, made as hand DC
       sweeps: the DTH span of 0.57 to 0.97 V (ss) and 0.70 to 1.10 V (ff) is covered with
       under 2 mV of systematic offset. The macro bench's function row is met at ss (sim).
       The second cut's comparator decides a 5 mV input from 0.4 to 1.2 V of common mode at tt,
       at ss with 1.62 V and -40 or 125 C, and at ff with 1.98 V and 125 C (hand DC sweeps,
       2026-12-24).
   * - R2
     - Detector followers with their bodies on VSS give a transfer of 0.27 to 0.36 against 0.45
       and err by 11 to 17% over temperature.
     - blocks detector, flag_offset
     - Followers and replicas with their bodies on their own sources (isolated p-wells), followers
       in weak inversion with their drains on their own tank nodes, replicas at about six times
       the followers' average current density, transfer constant 0.5.
     - detector row at tt, ss and ff (sim, 2026-12-24): worst 4.76, 4.66 and 4.75%, and 4.67,
       4.73 and 4.10% at ss 1.98 V -40 C, ff 1.62 V 125 C and ss 1.62 V 125 C (design notes).
       Planted fault ``detector_replica_body`` puts a replica's body back on VSS.
   * - R3
     - A fully switched buffer pair at CODE 7 moves its common source by about 0.24 V at 2f0,
       and single-ended HD2 is about -16 dBc.
     - blocks second_harmonic
     - MIM gate dividers, a series device that isolates the tail capacitance from the common
       source, and 0.3 pF output shunts.
     - second_harmonic row, measured on each single-ended output at CODE 7, BAND 0 in the macro
       bench (sim): -23.9 dBc at tt, -24.2 at ss, -23.1 at ff.
   * - R4
     - The planned span misses 2.55 GHz at ss with high MIM and 2.30 GHz at ff with low MIM.
     - blocks band_high, band_low
     - Span budgeted in capacitance, tuning bench loaded by the real buffer and detector, BAND 0
       at 0.2 V run at CODE 7.
     - band rows at tt, ss and ff (sim): met, smallest margin 49 MHz on band_low at ff. The
       crossings were run by hand on signoff's ss and ff decks with the MIM and resistor corner
       swapped: ff transistors with high MIM give 2.061 to 2.658 GHz with 51 MHz of overlap, ss
       transistors with low MIM 2.251 to 2.946 GHz with 134 MHz. Both meet the rows.
   * - R5
     - An enable that acts through the tail gate filter either settles in microseconds or
       filters nothing, and an imbalance set at t = 0 decays before the loop gain passes 1.
     - blocks startup
     - EN switches every leg, the filter stays biased, the imbalance is applied at the EN edge,
       t90 is timed from EN's 50% point. We found that the legs' drain charge still kicked the
       filtered gate by 33 mV at the EN edge; a 0.17 pF cancelling MIM to the inverted enable
       removed that (design notes).
     - startup row at ss (sim), which prints the imbalance at the edge (10.0 mV).
   * - R6
     - With one code per clock, the synchroniser and comparator delay report k+2 or k+3, and
       the envelope overshoot after a code step can flag one code early.
     - blocks function
     - Dwell of 5 clocks per code, FLAG sampled at its last edge after a two-flop synchroniser,
       DET droop of about 3 V/us. The code legs are steered so that a code step does not kick
       the tail.
     - sequencer bench: late flag (250 ns), overshoot one code early and chattering flag cases
       pass. The macro bench prints DET minus DREF at the end of every code hold: the static holds
       and the search agree within 2 mV at tt, ss and ff (sim), against about 19 mV a code.
   * - R7
     - A wrapping counter never raises DONE, a saturating one reports 111 for a weak tank, and a
       typed start code lands on the flag at some corner.
     - blocks the production screen
     - Saturation at 7, found bit ahead of the code, DONE in every outcome, START_CODE sampled at
       reset release, and the macro bench finds the flag code in its own deck and starts two
       codes below it.
     - sequencer bench: every start code against every flag code, no flag, flag at the start,
       reset mid-search. Planted fault ``sequencer_wraps``. Macro function rows met at tt, ss and
       ff (sim). The testbench's tester measures DET at CODE 3 and 4 by a search of its own VREF
       and sets VREF between them, because one fixed VREF put the flag code at 1 at ff and 6 at
       ss.
   * - R8
     - A small-signal tank capacitance misses the large-signal frequency by about 2% at the lower
       knee at the top code.
     - likely misses model_frequency
     - Take tank capacitance and loss from large-signal block runs over VTUNE and amplitude.
     - model_frequency row. Not built yet: the model is later work.
   * - R9
     - At ff and 125 C the varactor bias resistors' FM noise and the mirror's reference noise
       leave 0 to 4 dB of phase-noise margin.
     - likely misses a margin
     - About 2 kohm per varactor gate (built), gate filter pole near 100 kHz (built, 97 kHz at
       tt), each term printed by the Leeson estimate.
     - phase_noise row. Not built yet: the model is later work.
   * - R10
     - The whole CI run may pass the 30 minute aim.
     - likely misses the aim
     - Pushing in one ngspice session from near the settled amplitude, faults aimed at short
       benches (detector and sequencer).
     - CI wall time is written in each landing's note.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - Loop gain budgeted at -40 C only; at slow transistors, high MIM and 125 C the gain may fall
       below 1.
     - blocks startup
     - CODE 0 raised to 3.0 mA and the pair sized for both points.
     - Small-signal loop gain at CODE 0, BAND 3 (hand deck ``t_loop.sp``): 1.88 at tt, 1.87 at
       ss -40 C, 1.44 at ss 125 C with high MIM. Start-up from EN at ss, high MIM, 125 C
       (``signoff sim ... startup --corner ss --at temp=125``): t90 20.2 ns against 13.1 ns at
       -40 C.
   * - S2
     - The amplitude was budgeted as (4/pi) I Rp; the right figure is (2/pi) I Rp, so the tank
       would sit at 0.21 to 0.50 V.
     - blocks the production screen
     - Held, and the formula corrected. The measured tank Rp in the upper bands is higher than
       the budget, so the tail runs 3.0 to 5.1 mA (not the suggested 3 to 7.2 mA, which gave
       2.09 V at CODE 7 in BAND 0).
     - The macro bench prints the amplitude at CODE 0, BAND 3 and CODE 7, BAND 0 (sim): 0.44 and
       1.23 V at tt, 0.38 and 1.11 V at ss, 0.49 and 1.36 V at ff. Both ends leave 0.4 to 1.2 V at
       some corner, so the case stays open on the pending list.
   * - S3
     - Output power and HD2 judged at one code, while the buffer's drive moves 3:1 over codes.
     - blocks output_power, second_harmonic
     - The macro bench takes output power at CODE 0, BAND 3 and HD2 at CODE 7, BAND 0; the buffer
       divider was sized for both.
     - output_power and second_harmonic rows at tt, ss and ff (sim): at least -14.2 dBm and at
       most -23.1 dBc.
   * - S4
     - CODE is undefined in normal operation, when TEST is low.
     - blocks normal operation
     - CODE follows START_CODE whenever TEST is low, including after a search, and until a search
       has loaded its start code.
     - Sequencer bench checks CODE against START_CODE with TEST low, at reset and after a search.
       The macro bench's static sweep runs in that mode.
   * - S5
     - The phase-noise estimate can't see whether the source filter works.
     - likely misses filter_benefit
     - Not built yet: the estimate will take the loss with the pair and filter at operating
       amplitude and F from .noise at frozen points of the cycle, filtered and shorted.
     - phase_noise and filter_benefit rows, with the model.
   * - S6
     - The flag threshold error is never measured at ss and ff.
     - likely misses flag_offset
     - The flag bench was run without mismatch at ss and ff at 0.4 and 1.2 V thresholds.
     - Hand runs with ``signoff sim ... flag --samples 0 --at threshold=T`` on the second cut
       (2026-12-24): ss 2.2% and 3.3%, ff 2.0% and 4.4% at 0.4 and 1.2 V. The tt mismatch runs
       (30 samples): worst 3.48% at 0.4 V and 4.47% at 1.2 V, against 9.99% at 0.4 V in the
       first cut.

Review of the first cut and of the plan for the layout and the model
----------------------------------------------------------------------

Runs named "sim" are ``signoff sim CONFIG BENCH --corner C`` made on 2026-12-24, on the drawn
core unless they say otherwise. The design notes give each run in full.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R11
     - Flag threshold error at tt, 0.4 V, 30 samples: worst 9.99%, no margin.
     - blocks flag_offset
     - The contributors were found one device at a time (DET sink, DTH replica and its sink,
       followers, comparator pair and mirror) and resized: long sinks, larger followers and
       replicas, a larger comparator pair and mirror. Sigma of the trip fell from 11.7 to 4.8 mV.
     - flag row with 30 samples (sim, schematic detector): worst 3.48%, mean 1.49% at 0.4 V, and
       worst 4.47% at 1.2 V. The flag row in CI.
   * - R12
     - Output power at ss, CODE 0, BAND 3 at -14.2 dBm, and lower still with the drawn core and
       at ss, 1.62 V, 125 C.
     - blocks output_power
     - Band bank switches six times wider, buffer tail 740 to 1300 units and a smaller shunt in its
       gate divider, a low-loss varactor, and the tail a sixth higher once the drawn core's
       estimated series resistance went in.
     - Buffer bench of design/runs.toml at every corner and crossing (crossings table): -12.4 dBm
       at ss, 1.62 V, 125 C. The output_power row in CI.
   * - R13
     - A FLAG that starts high is printed but judged by nothing.
     - weakens flag_offset
     - The flag bench stops with an error and prints no threshold figure when FLAG is high before
       the ramp, so the run is void.
     - ``flag --samples 2 --at ramp_start=1.5`` (sim): both samples stopped and the row was not
       measured.
   * - R14
     - Filter coil sized for 0.14 pF on CS; the drawn pair moves that capacitance.
     - weakens the technique
     - CS capacitance of the extracted pair measured (230 fF), coil retuned from 7.85 to 4.79 nH
       for 4.8 GHz at Q 8.
     - filter bench of design/runs.toml at tt (sim): 4.80 GHz. The band-centre 2f0 runs from
       4.35 to 5.13 GHz over the four bands.
   * - R15
     - signoff's extraction writes every finger, about 1,500 devices for the core.
     - blocks CI
     - Tail redrawn with 30 um fingers (142 devices in signoff's extraction); pair, varactor and
       band bank signed off on the project's own extraction with fingers folded (3, 14 and 18
       devices).
     - Macro bench at tt on the drawn core (sim): 1,265 s of CPU against about 820 s on the
       schematic. The whole CI run took 2,068 and 2,206 s on 8 cores (two runs, 2026-12-24), past the 30 minute aim,
       and the macro bench is its longest chain.
   * - R16
     - Varactor bias resistors' FM noise at the peak tuning gain, about -117 dBc/Hz.
     - likely misses phase_noise margin and the stretch
     - Gain swept over VTUNE in each band and the resistors' noise read in .noise; the resistors
       now have half the squares (1.08 kohm), for -119.3 dBc/Hz at the first cut's peak gain.
       Spreading the C-V transition is not done.
     - kv and varnoise benches of design/runs.toml at tt (sim), design notes. The model bench
       prints the FM term at each band's steepest tuning (-117.1 dBc/Hz at BAND 0, CODE 0, tt).
       Spreading the C-V transition is still not done.
   * - R17
     - model_frequency compared at the table's own points cannot fail.
     - check cannot fail
     - The tank table comes from driven runs of the macro without its coil, so the coil enters
       only the model, and the model is compared with the oscillating transistors at five points
       off the table's grid and codes.
     - model_frequency row at every corner in CI (0.17, 0.12, 0.18%); the model fault moves
       phase_noise to -99.9 dBc/Hz.
   * - R18
     - Tank C with no amplitude axis; df/dI of the model is zero.
     - likely misses phase_noise
     - The table has two amplitudes, each at its own code. Kv comes from the table's slope at
       each point's amplitude, and df/dI from driven runs at two codes one step apart. Both are
       printed.
     - phase_noise row at every corner, with each term printed (df/dI -13.7 GHz/A at the worst
       point, tt).
   * - R19
     - Model bench and its fault as about 48 oscillating runs a corner.
     - likely misses the 30 minute aim
     - Short driven runs in two ngspice sessions at a time, five oscillating runs for the
       comparison only. The search bench makes a table of its one band.
     - About 5 CPU minutes a corner; CI wall time 1,783 s with the model fault.
   * - R20
     - Capacitor branches of the tank are lossless in simulation.
     - likely misses output_power in silicon
     - Series resistance of each branch estimated from the drawn geometry and put at each leaf's
       tank port in spice/core.spice (varactor 0.35, band bank 0.45, pair 1.8 ohm a side with the
       bus). The varactor was redrawn with short fingers to bring its branch from about 1.9 to
       under 0.5 ohm.
     - Every bench of the macro's configuration runs with the estimates in; buffer at ss, 1.62 V,
       125 C: -12.4 dBm.
   * - R21
     - Eight frozen phases move F by 3 to 4 dB.
     - weakens phase_noise_typical and filter_benefit
     - 32 phases over the cycle, with the 8, 16 and 32 phase results printed.
     - Model bench output: F is 4.13, 2.79 and 2.75 at 8, 16 and 32 phases at the worst tt point.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The runs named below were made on 2026-12-24 with ``signoff sim signoff/mbaro_tank.toml BENCH
--corner C`` unless another command is given.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R22
     - df/dI read as a chord across drives that did not bracket every code's amplitude.
     - wrong figure on the main row
     - Drives every 0.05 V, added until two adjacent ones bracket each code's amplitude, a local
       fit between them, and a stop when none do.
     - The model bench prints each amplitude with its drive range (0.9456 V between 0.90 and
       0.95 V at the baseline's worst tt point, df/dI -10.8 GHz/A against -13.7 before).
       tests/test_model_noise.py holds an amplitude outside its drives to an error.
   * - R23
     - Kv at VTUNE 0.2 V read from the table's first grid point.
     - wrong figure on the main row
     - Kv from driven runs 10 mV apart at the point's own amplitude.
     - The model bench prints both (baseline worst tt point: -311 driven, -230 from the table).
   * - R24
     - The shorted filter reused the filtered point's tank, and CS followed the tank in every
       frozen .op.
     - stretch row measured wrongly
     - The shorted core gets its own driven runs and frozen .noise at all 32 points, and each
       frozen phase holds CS and TD at their driven waveform through a 1 H choke.
     - filter_benefit row at every corner, with the least per-point benefit and each band's
       printed. It is 1.52 dB at tt on the baseline and -0.03 dB on the built design, which
       misses the stretch (signoff/pending).
   * - R25
     - The tail's 1 MHz noise (267 pA/rtHz) set the total at every corner.
     - misses the stretch row
     - Mirror at L 0.8 um with 1.6 times the width, gate filter of 310 kohm (pole near 9 kHz),
       enable-kick MIM retuned; the varactor bias resistors halved for the varactor term (R32).
     - phase_noise -116.87, -117.00 and -116.24 dBc/Hz at tt, ss and ff, so the stretch row
       holds at tt; tail noise 93 pA/rtHz at the worst tt point. Macro search found the flag
       code at tt and ss, start-up 14.5 ns at ss, supply 11.92 mA at tt.
   * - R26
     - The phase-noise plot scaled every term as 1/f^2.
     - misleading plot
     - The low-offset .noise runs sweep 10 kHz to 10 MHz at the worst point, and each FM term is
       plotted from its own density, the Leeson terms as 1/f^2. The caption gives the offsets.
     - tests/test_datasheet.py; the datasheet is generated from the last CI run.
   * - R27
     - The 6 mA tail path ran in 0.32 um of m2 with single vias, and Ctail hung on long thin m4.
     - fails in the field, weakens the filter
     - Every DC path of the tail and pair sized from the kit's limits derated to 125 C (factor
       0.325), with via arrays, and Ctail on a metal5 sheet landing on the TD spine (about 0.07
       ohm in series, against 2.8).
     - design/current/*.csv and tests/test_current_paths.py, which reads the GDS and fails on a
       narrower track or fewer cuts, with a narrowed CS trunk as its failing case. The tightest
       paths sit at 95% of their limits.
   * - R28
     - The pair's gate fingers were contacted at one end, about 25 ohm a device, in no netlist.
     - phase noise optimistic
     - Gates contacted at both ends, brought out on GP and GN, and joined to the tank through
       11 ohm resistors in spice/core.spice, which make noise.
     - Frozen-phase F at the worst tt point: 2.75 before, 2.94 with 11 ohm, 3.38 with 28 ohm
       (design notes, Pair: gates, currents and the filter in every band).
   * - R29
     - Magic's 84 aF/um2 of m4 to m3 overlap under every MIM was kept, which flatters the low
       band edge where it binds at ff.
     - check optimistic where it binds
     - scripts/fold_fingers.py takes 84.03 aF/um2 times each MIM's area off the capacitance
       between its plates (734, 679 and 123 fF from the tail, varactor and band bank).
     - tests/test_fold_fingers.py. At ff band_low moves from 2.217 to 2.245 GHz and
       core_coverage from 83.5 to 54.5 MHz (tuning bench of both configurations at ff).
   * - R30
     - The band bank's switches were drawn as 10 and 20 fingers of 24 um against a schematic of
       60 and 120 fingers of 4 um, which LVS matched after merging.
     - schematic and layout differ
     - The schematic carries the drawn fingers, and the folding script stops when a folded
       device's finger width differs by more than 1% from the schematic's at its model and
       length.
     - tests/test_fold_fingers.py holds a schematic finger 3% off to an error; make extract
       passes on every drawn leaf.
   * - R31
     - .ci/run did not install matplotlib.
     - blocks CI on a fresh machine
     - .ci/run installs it.
     - The CI run of this landing, in a clean clone with an empty HOME.
   * - R32
     - Once the tail term fell, the varactor FM term at BAND 0, CODE 0, steepest tune, set
       -115.9 (tt) and -114.9 dBc/Hz (ss).
     - likely misses the target
     - Varactor bias resistors halved to 0.55 kohm, at about 5% of amplitude.
     - The varactor FM term at the ss worst point (BAND 0, CODE 0, 0.58 V) is -118.8 dBc/Hz and
       the total -117.0 (model bench at ss).
   * - R33
     - CI time: the macro bench's corners queued behind the short benches, the tail filter fault
       reran the model bench, and the shorted core's runs were paid twice.
     - likely misses the 30 minute aim and 150 CPU minutes
     - The shorted core runs at 16 frozen phases; its worst point is run again at 32 in every
       run, and every shorted point goes to 32 phases if F moves by more than 5%. The tail
       filter fault judges phase_noise alone. signoff starts the corners in the order of the
       specification's rows, so the bench list's order does not move the macro bench (tried in
       4b8bd8b and put back).
     - CI run of 4b8bd8b in a clean clone, 2026-12-24: 1,533 s of wall time on 8 cores, within
       the 30 minutes. The macro bench's corners ran from 431 to 1,058 s; the fault phase took
       452 s. About 132 CPU minutes in all (design notes, CI run time after the second
       phase-noise pass). The shorted core's worst F moved by 1.0%, 1.4% and 0.03% from 16 to
       32 phases at tt, ss and ff.
   * - R34
     - The macro's output power was measured only at VTUNE 0.8 V, though its smallest amplitude
       is at 0.2 V.
     - weakens output_power
     - The macro bench steps VTUNE to 0.2 V at CODE 0, BAND 3 and records a second power window
       after 100 ns of settling; pout_dbm is the lower of the two.
     - tests/test_posts.py picks the lower window in both orders and fails on a missing one.
       At ss the macro bench gives -9.78 dBm at 0.8 V and -10.62 dBm at 0.2 V (0.398 V of
       tank amplitude). The buffer-alone bench at 0.40 V waits for the drawn buffer.
   * - R36
     - flag_drawn with the comparator alone drawn would judge schematic followers, the main
       offset source.
     - weakens flag_drawn
     - signoff/comparator.toml lists the drawn detector and the drawn comparator.
     - flag_drawn row; 3.24% at tt without mismatch (signoff sim on that configuration).
   * - R47
     - In place, the detector's error followed the tank's 2f0 common mode (ss: -9.5% to +3.7%).
     - locked row at risk
     - Hold MIM referenced to the tank's common mode.
     - In-place and tank-waveform detector bench, every corner and crossing.
   * - D1
     - Pushing was read from a 0.15 V start while the frequency still drifted: 2.5 against 8.5 MHz/V at tt.
     - documented figure low
     - Start from the operating point with a kick; read 150 to 300 cycles.
     - pushing row, every corner.
