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
