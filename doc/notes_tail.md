# Tail, second pass

The tail now mirrors the local diode MNREF into legs of L 0.8 um at 1.6 times the width of the
first cut, so W/L and the code currents stay as they were (3.55 mA at CODE 0 and 0.35 mA a step
at tt). The gate filter resistor RFILT is 310 kohm, drawn as ten 31 um segments of res_high_po,
and with CFILT, the four MOS capacitors and the larger leg gates on NBF its pole sits near 9 kHz.
The switches take fingers of 6 um at L 0.3 um with the W/L of the first cut. CKICK grew from
9.22 to 15.5 um a side to cancel the larger gate-drain charge of the legs.

## Noise levers

We measured each lever with a .noise run of the tail alone at 1 MHz, TD held at 0.80 V (0.67 V at
ss), CODE 7, IREF from an ideal source with 10 Mohm across it, output the current into TD. The runs
use the schematic, except the last row (2026-12-24). "k" scales the length and width of MNREF and
every leg together, so W/L is kept.

| Lever | tt (pA/rtHz) | ss | ff | Note |
|---|---|---|---|---|
| As built (RFILT 62 kohm, L 0.5 um) | 274.1 | 292.5 | 248.3 | |
| RFILT 124 kohm | 204.3 | | | |
| RFILT 248 kohm | 176.0 | | | |
| k 2 (L 1 um) | 214.1 | | | base leg 1200 um, over the model's 1010 um limit |
| k 2, RFILT 124 kohm | 148.3 | | | same |
| k 2, RFILT 248 kohm | 119.3 | 124.0 | 113.4 | same |
| k 3, RFILT 248 kohm | 94.5 | | | same |
| k 4, RFILT 248 kohm | 80.1 | | | same, and 16 times the mirror's area |
| k 1.6, RFILT 186 kohm | 144.5 | | | |
| k 1.6, RFILT 248 kohm | 135.0 | 141.5 | 126.4 | |
| k 1.6, RFILT 310 kohm (built) | 129.7 | 135.8 | 121.5 | -6.5, -6.7 and -6.2 dB |
| Built, folded extraction | 129.1 | 135.8 | 120.7 | |

A group of parallel fingers folds into one device, and the model has no bin above 1010 um of
width, so the base leg (40 fingers of 24 um, 960 um) sets k at 1.6. A longer leg would need a
second base leg with its own switch. Source degeneration was not tried, because it costs TD
headroom at ss and the two levers above reached the 6 dB aim.

At tt the built tail's noise power is now 44% from the base leg's own noise (mostly flicker),
31% from the code legs, 18% from RFILT and 6% from the reference copy (MREF and MCOPY). More
filter alone gains little from here, and the next step is longer legs.

## Phase noise on the model bench

The first tail and the new one were both run on this branch's model bench
(`signoff sim signoff/mbaro_tank.toml model --corner C`, 2026-12-24), the first tail at tt only.
Its ss and ff figures are those of doc/attempts/phase_noise.md.

| Corner | pn_1mhz_dbc, first / new | Worst point, new | Tail noise at BAND 0, CODE 7, 0.2 V, first / new | Tail FM term there, first / new |
|---|---|---|---|---|
| tt | -111.31 / -115.73 | BAND 0, CODE 0, steepest tune | 267.1 / 123.9 pA/rtHz | -111.74 / -118.32 dBc/Hz |
| ss | -111.29 / -114.99 | not recorded, varactor FM term -115.84 dBc/Hz | 261 / 125.4 pA/rtHz | not rerun / -117.75 dBc/Hz |
| ff | -113.23 / -116.13 | BAND 0, CODE 0, steepest tune | 268 / 121.4 pA/rtHz | not rerun / -121.05 dBc/Hz |

At tt and ff the worst point has moved to BAND 0, CODE 0 at the band's steepest tuning, where
the varactor resistors' FM term sets the total (-117.15 dBc/Hz at tt with Kv -657 MHz/V, -118.11
at ff) and the tail's FM term is -129 dBc/Hz or lower. At ss the worst point's varactor term is
-115.84 dBc/Hz and its tail term -139.0. At BAND 0, CODE 7, 0.2 V the total
is now -116.6 at tt, -116.7 at ss and -117.5 at ff. The filter benefit reads 0.74, 0.60 and 0.96 dB.
The bench took 297 s of CPU at tt and 365 s at ff.

## Costs

| Check | Run (2026-12-24) | Before | Now | Limit |
|---|---|---|---|---|
| Supply current at CODE 7 | `supply`, tt | 12.05 mA | 11.92 mA | 13 mA |
| Current into TD, CODE 0 / CODE 7 | `tail`, tt | 3.538 / 5.988 mA | 3.552 / 6.020 mA | |
| Enable kick 300 ns after EN | `tail`, tt / ss / ff | 2.2 / 0.1 / 3.6% (ss and ff from the design notes) | 0.5 / -3.4 / 4.4% | 5% |
| Start-up t90 | `startup`, ss | 11.3 ns | 14.5 ns | 250 ns |
| Flag code found and shifted out | `macro`, tt | 4, 4 | 4, 4 | |
| Output power, HD2 | `macro`, tt | -8.32 dBm, -27.6 dBc | -8.44 dBm, -27.8 dBc | -15 dBm, -20 dBc |
| Flag code found and shifted out, output power, HD2 | `macro`, ss | not rerun | 4, 4, -9.64 dBm, -27.3 dBc | |
| Current into TD at CODE 7, TD 0.67 V against 0.80 V | own DC run, ss | 99.6% | 99.6% | |
| Same, TD 0.40 V | own DC run, ss | 95.9% | 97.1% | |

The macro bench took 13.6 CPU minutes at tt and 16.9 at ss. Its static holds read CODE 3 at
327.2 mV coming from CODE 0 and CODE 7 and 329.2 mV coming from CODE 2 at tt, 1.9 mV apart
against about 25 mV a code step.

The longer legs have more output resistance, so the tail's compliance did not suffer. The enable
kick now decays with the filter's time constant of about 18 us instead of 3 us, so the residual
that CKICK leaves stays on the current for longer. CKICK was swept on the schematic (12.4, 14, 15
and 16 um a side) and 15.5 um centres the spread of the three corners.

## Layout

The mirror is one generated row of 76 fingers of 24 um at L 0.8 um. MNREF's four fingers sit at
the centre and the legs' drain strips are interleaved about it in mirror image, with two dummy
fingers at each end. Fingers of 24 um keep every diffusion within 15 um of the row's guard ring,
and the two NBF gate groups join on one track above the row. The ten RFILT segments follow in the
same row. The switches are one row of multi-finger devices, each finger carrying one mirror
finger's current.

Below L 0.3 um the generator contacts every other gate from below, where the strips leave for the
channel, so a 3 um switch finger at L 0.15 um shorted its strips to its gates. At L 0.3 um every
gate is contacted on top.

Every strip that carries current leaves its row through a 0.3 um metal1 stub and a via1 array of
at least three cuts. Each track is sized for the whole current of its net in its channel, and each
spine for every track of a port net or the largest track of an inner net, with via2 arrays as tall
as the track. The VSS and TD spines are the first two on the left.

Ctail is six 30 um units in the two columns of the MIM block next to the spines, three rows of two,
each row with a CFILT unit on its left. CC and CKICK form the bottom row. Each Ctail top plate has a via4 array of 306 cuts to a
metal5 sheet of 82 by 114 um, which lands on the TD spine at each row through 133 via3 and 25
via4 cuts. The bottom plates of a row share one metal3 sheet, 30.4 um tall, that runs into the
VSS spine. The TD port label sits on the middle landing.

The cell is 343 by 186 um (63,800 um2, 49,300 before), mostly because of the wider tracks and
the ten filter segments. `signoff run signoff/core.toml --only drc,lvs` passes both decks and
matches the tail (2026-12-24), and `make extract` folds 251 fingers into 85 devices.

## Current table

design/current/tail.csv lists every DC path as drawn: each strip's stub, via1 array, generator
strip and contacts, each track, its via2 array and each spine, 915 rows. Currents are the worst DC
currents at ff, 1.98 V, 125 C from a DC run of the tail with TD at 0.80 V: CODE 7 for TD, the
mirror and the legs (6.03 mA into TD, 3.545 mA in the base leg), CODE 0 for the dump switches to
VDD (2.48 mA). One finger of the mirror or a switch carries 0.0886 mA. Limits are the kit's DC
limits at 90 C derated by 0.32 for 125 C.

| Path | Drawn | Current (mA) | Limit (mA) |
|---|---|---|---|
| VSS track, mirror sources | met2, 7.48 um | 6.379 | 6.702 |
| VSS spine | met3, 3.2 um | 6.439 | 6.963 |
| TD track | met2, 7.07 um | 6.025 | 6.335 |
| TD spine | met3, 3.0 um | 6.025 | 6.528 |
| TD track to spine | via2, 119 cuts | 6.025 | 18.278 |
| XB track (each of two channels) | met2, 4.16 um | 3.544 | 3.727 |
| VDD track, dump switches | met2, 2.91 um | 2.481 | 2.607 |
| Mirror drain strip, stub and via1 | met1 0.3 um, 3 cuts | 0.177 | 0.269, 0.278 |
| Mirror drain strip above its stub | met1 0.23 um | 0.089 | 0.206 |

The most loaded path is the VSS track at 95% of its limit. The layout script writes the table
while it draws (build/layout/tail.paths.csv) and stops on any path over its limit. A separate check
with KLayout found every listed width present and every cut count equal to the drawing.

## Ctail strap resistance

From the drawn geometry, with the kit's sheet and contact resistances (metal3 and metal4
0.047 ohm/sq, metal5 0.029 ohm/sq, via3 3.41 ohm and via4 0.38 ohm a cut): the landing at the
middle row is 0.041 ohm (133 via3 and 25 via4 cuts), the metal5 sheet about 0.01 ohm from the
units to that landing, and the via4 arrays on the top plates 0.0002 ohm for the six units
together. On the VSS side each row's metal3 sheet is about 0.026 ohm to the VSS spine, 0.009 ohm
for the three rows. Ctail then has about 0.06 ohm in series on the TD side and 0.01 ohm up to the
VSS spine, against about 2.8 ohm before.

## Planted fault

With the quieter tail, the old fault (the four MOS capacitors' gates on VSS) raises the tail's
noise only to 250 pA/rtHz at tt (own .noise run, schematic), about what the first tail gave, and
the estimate would stay inside -108 dBc/Hz. tests/faults/tail_filter_caps.patch now ties the legs'
gates to NREF, ahead of the filter, in the generator, the schematic and the layout alike. The
tail's noise is then 3.1 nA/rtHz at tt, and with the patch applied the model bench gives
-89.65 dBc/Hz at tt (3.3 nA/rtHz at the worst point) while LVS still matches (2026-12-24).
