# Phase noise at 1 MHz: first estimate and the mend

The phase_noise row holds the Leeson estimate of the model bench (`signoff sim
signoff/mbaro_tank.toml model --corner C`) to -108 dBc/Hz or less at tt, ss and ff. It is an
estimate from .noise at 32 frozen phases of the cycle, because ngspice has no periodic noise
analysis.

## First estimate (2026-12-24, commit 834191f)

| Corner | pn_1mhz_dbc | Worst point | Tail-current FM term | Tail noise at 1 MHz |
|---|---|---|---|---|
| tt | -107.49 | BAND 0, CODE 7, VTUNE 0.2 V | -107.66 | 429 pA/rtHz |
| ss | -107.49 | BAND 0, CODE 7, VTUNE 0.2 V | -107.60 | 414 pA/rtHz |
| ff | -109.62 | BAND 0, CODE 7, VTUNE 0.2 V | -110.04 | 435 pA/rtHz |

The row missed by 0.5 dB at tt and ss. At the worst point the amplitude turns the varactor
through its C-V knee, so df/dI is -13.7 GHz/A at tt, against about 6 GHz/A at 0.8 V. The
tail's output noise at 1 MHz came from the reference copy (MREF and MCOPY, 5 um by 0.5 um at
25 uA, mostly flicker, 2 x 6.2e-20 A2/Hz at the tank), the gate filter resistor RFILT
(3.0e-20) and the legs' own flicker (2.7e-20 in all), out of 18.4e-20. The reference path
reaches the legs through a current gain of about 240, and the gate filter (31 kohm with about
47 pF, a pole near 108 kHz) takes only a factor of nine off it at 1 MHz.

## Attempt 1: a longer gate filter resistor (met)

The reference copy's devices must keep the unit reference's 0.5 um length, because NBIAS also
biases the buffer and detector mirrors. The filter was made slower instead: RFILT went from 31
to 62 kohm, drawn as two 31 um segments in series, so the pole is near 54 kHz. That divides the
reference path's noise at 1 MHz by four and RFILT's own by two.

| Corner | pn_1mhz_dbc | Tail noise at 1 MHz |
|---|---|---|
| tt | -111.31 | 267 pA/rtHz |
| ss | -111.29 | 261 pA/rtHz |
| ff | -113.23 | 268 pA/rtHz |

DRC and LVS stay clean, and the macro bench at tt (flag code 4 found, -8.32 dBm, -27.6 dBc)
and the start-up at ss (11.3 ns) did not move. The legs' own flicker is now the largest
share, so the stretch row (-116 at tt) would need longer legs, which this attempt did not try.

## Second pass: the corrected estimate

The estimate had three faults worth a few dB each (design review R22 to R24). The model bench
now takes df/dI from a local fit between driven amplitudes 0.05 V apart that bracket each code's
own amplitude, and stops when a code's amplitude falls outside its drives. Kv comes from driven
runs 10 mV apart at the point's own amplitude. Each frozen phase holds CS and TD at their
driven-run waveform through a 1 H choke. The core with its filter coil shorted gets its own
driven runs and frozen-phase noise at all 32 points, and filter_gain_db is its worst total less
the filtered core's worst total. The pair's gate resistance (11 ohm a device with the gates
contacted at both ends) is in the core from attempt 3 on.

The corrected estimate of the design as it stood (commit d0cad86 with the corrected model bench,
`signoff sim signoff/mbaro_tank.toml model --corner C`, 2026-12-24) is the baseline of the
second pass:

| Corner | pn_1mhz_dbc | Worst point | Pair | Varactor FM | Tail FM | Kv driven / table (MHz/V) | df/dI (GHz/A) | filter_gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | -113.04 | BAND 0, CODE 7, 0.2 V | -123.45 | -123.63 | -113.90 | -311 / -230 | -10.8 | 1.52 |
| ss | -113.94 | BAND 0, CODE 7, 0.8 V | -128.28 | -121.29 | -115.02 | -442 / -414 | +10.2 | 2.88 |
| ff | -113.61 | BAND 0, CODE 7, 0.2 V | -123.47 | -121.42 | -114.98 | -366 / -313 | -9.4 | -0.12 |

The terms are in dBc/Hz at the worst point. At BAND 0, CODE 0 and the steepest tune the total
was -115.62 (tt), -115.19 (ss) and -116.26 dBc/Hz (ff), with the varactor FM term at -117.2 (tt)
and -116.1 (ss), as the review's R32 expected.

## Attempt 2: varactor bias resistors halved

The varactor's bias resistors went from 1.08 to 0.55 kohm (L 3.5 to 1.2 um at W 1.41 um), which
halves their FM term at every Kv. It costs about 5% of amplitude (design notes, varactor bias
resistors). Run: the same bench on commit 4c9a1bc, 2026-12-24.

| Corner | pn_1mhz_dbc | Worst point | Pair | Varactor FM | Tail FM | filter_gain_db |
|---|---|---|---|---|---|---|
| tt | -114.48 | BAND 0, CODE 7, 0.2 V | -122.53 | -126.74 | -115.54 | 2.52 |
| ss | -114.66 | BAND 0, CODE 7, 0.8 V | -127.54 | -124.19 | -115.44 | 3.01 |
| ff | -115.07 | BAND 0, CODE 7, 0.2 V | -122.51 | -124.10 | -116.66 | 0.88 |

The tail-current FM term still sets the worst point at every corner, 0.7 to 1.6 dB from -116.

## Attempt 3: quieter tail, on top of attempt 2 (met)

The tail's mirror went to L 0.8 um at 1.6 times the width, and its gate filter to 310 kohm with a
pole near 9 kHz (design notes, Tail, second pass). The pair was redrawn with its gates contacted
at both ends, and its remaining gate resistance (11 ohm a device) is in the core with its thermal
noise. The tail's own 1 MHz noise into TD, from .noise of the tail alone at CODE 7 on the
schematic (2026-12-24):

| Tail | tt (pA/rtHz) | ss | ff |
|---|---|---|---|
| First (RFILT 62 kohm, L 0.5 um) | 274.1 | 292.5 | 248.3 |
| RFILT 248 kohm alone | 176.0 | | |
| L 1 um, W twice, RFILT 248 kohm (base leg over the model's widest bin) | 119.3 | 124.0 | 113.4 |
| L 0.8 um, W 1.6 times, RFILT 248 kohm | 135.0 | 141.5 | 126.4 |
| L 0.8 um, W 1.6 times, RFILT 310 kohm (built) | 129.7 | 135.8 | 121.5 |

The whole design on the corrected bench (commit a706abf, `signoff sim signoff/mbaro_tank.toml
model --corner tt,ss,ff`, 2026-12-24):

| Corner | pn_1mhz_dbc | Worst point | A (drives) V | Pair | Varactor FM | Tail FM | Kv driven / table (MHz/V) | filter_gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | -116.87 | BAND 0, CODE 0, 0.2 V | 0.498 (0.45 to 0.50) | -117.36 | -128.78 | -131.20 | -240 / -161 | -0.03 |
| ss | -117.00 | BAND 0, CODE 0, 0.58 V (steepest) | 0.577 (0.55 to 0.60) | -121.69 | -118.83 | -147.92 | -815 / -840 | 0.07 |
| ff | -116.24 | BAND 0, CODE 0, 0.2 V | 0.546 (0.50 to 0.55) | -117.29 | -123.59 | -132.06 | -400 / -367 | -1.33 |

The estimate is now -116 dBc/Hz or lower at every corner over all 32 points, so the stretch row
phase_noise_typical (-116 at tt) is met, with 0.87 dB to spare at tt and 0.24 dB at ff. The tail
noise at the worst point is 93 pA/rtHz at tt, and the worst point has moved to CODE 0, where the
small amplitude (0.50 V) makes the pair's own Leeson term the largest at tt and ff, and the
varactor FM term at ss. The other 31 points at tt lie between -117.36 and -126.55 dBc/Hz. The
bench took 666, 672 and 641 CPU seconds at tt, ss and ff.

The costs were checked with `signoff sim` on 2026-12-24: supply current 11.92 mA at tt (limit
13), enable kick 0.5, -3.4 and 4.4% at tt, ss and ff, start-up 14.5 ns at ss, and the macro
bench's search found and shifted out the flag code at tt and ss (design notes, Tail, second
pass).

## The filter benefit

The filter_benefit stretch row (3 dB, every corner) is missed. With the corrected estimate it was
1.52, 2.88 and -0.12 dB at tt, ss and ff on the baseline, 2.52, 3.01 and 0.88 dB after attempt 2,
and -0.03, 0.07 and -1.33 dB after attempt 3. A filter coil of 4.35 nH in place of 4.79 nH, which
moves the filter about 5% up, gave -0.08 dB at tt (model bench on commit a706abf with the coil
changed for the run only, 2026-12-24), so the benefit does not hinge on the filter's tuning.
Once the tail's noise fell, the pair's Leeson term sets the worst point of both cores, and the
shorted core's larger amplitude offsets the filter's lower noise factor. The row stays in
signoff/pending with its figure.
