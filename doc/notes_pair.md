# Pair: gates, currents and the filter in every band

## Layout

The pair is still one row of 26 two-finger units of 4/0.15 um (a dummy, ABBA BAAB three times, a dummy) with every source diffusion on CS, and the cell is still symmetric under a half turn that swaps TANKP and TANKN. Three things changed in `layout/pair.tcl`.

- **Gate contacts at both ends.** At the minimum finger pitch the kit's generator contacts the two fingers of a unit at opposite ends of the poly, and a second pad of its own size does not fit beside the neighbour's (0.15 um of poly space against 0.21 um). We merge the bare finger end into the other finger's pad as one poly bar, 0.745 um wide, and put a licon on it over the bare finger, set 0.035 um inward so that the bar keeps 0.215 um from the next unit's pad. An li bar over both licons joins the existing gate pickup, so the m1 and m2 gate wiring did not move. Every active finger now has one licon at each end.
- **Gates on their own ports.** The m3 straps that tied each gate bus to the opposite drain line are gone. The two buses of each gate net run past the row to m3 risers at both ends (GP inside on the left, GN inside on the right), which carry the GP and GN labels. The tie to the tank is left to the level above, where `spice/core.spice` puts the estimated gate resistance.
- **Current paths.** The m2 drain and CS lines are taller (1.55 and 1.3 um), so that every strip has four via1, and the S/D m1 strips are 0.28 um wide over their whole length. Each m2 line is lifted along its whole length by a via2 array into m3 (2.9 um for each drain, 1.0 um for CS), and CS goes on by a via3 array into a 3.2 um m4 trunk. TANKP and TANKN are labelled on their m3 lines and CS on its m4 trunk.

The cell is 29.4 by 11 um (323 um2 from signoff). DRC and LVS pass (`signoff run signoff/core.toml --only drc,lvs`, 2026-12-24), and `make extract` folds the 52 fingers into 3 devices as before.

| Wiring capacitance, folded extraction (fF) | Before | After |
|---|---|---|
| TANKP, TANKN, each | 49.2 | 43.1 |
| CS | 48.0 | 66.8 |
| GP, GN, each | (on TANKN, TANKP) | 31.0 |

Most of the added CS capacitance is to the tank lines (29.4 fF a side against 23.1 fF), from the m3 CS line beside the m3 drain lines and the m4 trunk over their inner edges. By a lumped estimate it lowers the filter's resonance by about 4% (see the filter section).

## Gate resistance

The kit's nfet_01v8 model has `rgatemod = 0`, so the gate resistance has to be put in the netlist. We estimated it from the drawn geometry with the typical values of the kit's Magic technology file: poly 48.2 ohm/sq, licon on poly 152 ohm, li 12.8 ohm/sq, mcon 9.3 ohm, via 4.5 ohm, via2 3.41 ohm, m2 0.125 ohm/sq. A finger of 4/0.15 um has 1285 ohm of poly over the channel. Fed at one end its distributed resistance is R/3, and fed at both ends R/12.

| Term, per finger | One end (before) | Both ends (after) |
|---|---|---|
| Poly over the channel | 1285 / 3 = 428 | 1285 / 12 = 107 |
| Poly from the channel to the licon, about 1.1 sq | 53 | 53 at each end |
| Licon | 152 | 152 at each end |
| Pickup: li 1.1 sq, mcon, via1 | 28 | 28 per unit end, shared by two fingers, so 56 at each end |
| Finger total | 661 | 107 + (53 + 152 + 56) / 2 = 238 |
| Device, 24 fingers | 27.5 ohm | 9.9 ohm |

After the redraw each gate net also has two m2 buses, 0.4 by 27.7 um, fed at both ends through two via2. Each bus adds about 1.6 ohm to the 24 finger ends that hang on it (R/12 of 8.7 ohm, and the via2 at both ends in parallel), which brings the device to 10.7 ohm. Before, the buses were tied to the drain lines at four places and added under 0.5 ohm. `spice/core.spice` joins GP to TANKP and GN to TANKN through 11 ohm resistors, which make thermal noise in .noise. The drain path estimate went from 1.8 to 1.7 ohm with the doubled via1 and the via2 arrays.

The frozen-phase noise factor at the worst tt point (BAND 0, CODE 7, VTUNE 0.2 V), 32 phases:

| Netlist | F | Pair term (dBc/Hz) | Total (dBc/Hz) | Run |
|---|---|---|---|---|
| First layout, no gate resistance (what the benches saw) | 2.748 | -123.37 | -111.31 | model bench, tt |
| Redrawn layout, 11 ohm gate resistors | 2.938 | -123.05 | -111.18 | model bench, tt |
| Redrawn layout, no gate resistance | 2.611 | -123.58 | -111.21 | frozen_noise.py, tt |
| Redrawn layout, 11 ohm | 2.916 | -123.10 | -111.18 | frozen_noise.py, tt |
| Redrawn layout, 28 ohm (one-end contacts) | 3.384 | -122.45 | -111.14 | frozen_noise.py, tt |

The model bench rows are `signoff sim signoff/mbaro_tank.toml model --corner tt` before and after the change. The frozen_noise.py rows hold A 0.9361 V and f0 2.74503 GHz from the second model run and change only the gate resistors, with Rp taken as A / I1 of the frozen pair (249.9 ohm against the bench's 251.8 ohm, hence the small offset). On the redrawn layout, 28 ohm against none costs 1.1 dB of F (the design review's estimate was 1.3 dB), and contacting both ends takes F from 3.38 to 2.92, 0.65 dB on the pair term. Against the old netlist, which had no gate resistance at all, F rises from 2.75 to 2.94 (0.3 dB on the pair term), and the worst total moves by 0.13 dB because the tail FM term sets it.

## Current paths

The limits are the kit's figures at 90 C from its technology LEF, derated to 125 C by Black's equation with n = 2 and Ea = 0.8 eV, a factor of 0.325 (`design/current/limits.csv`). The RMS figures take the same factor. The LEF gives cuts no RMS figure, so a cut array is held to its DC figure against its DC current only.

The currents are the worst over the four bands and three tuning voltages at CODE 7 at ff (1.98 V, 125 C), from the filter bench below: 6.74 mA on CS, 3.36 mA of DC in each drain and 4.75 mA RMS, and 1.22 mA RMS in each gate net. A strip carries two fingers, 1/24 of the CS current or 1/12 of a drain's. The m2 and m3 lines that are lifted along their whole length carry one strip's current at most. The m1 strip carries the share of its contacts that lie beyond the via1, 8 of 11 on a drain strip and 4 of 11 on a source strip. A gate bus is given half its net's current, as if it were fed from one end only.

| Path | Layer | Drawn | Current (mA) | Limit at 125 C (mA) |
|---|---|---|---|---|
| CS strip contacts | mcon | 11 cuts | 0.281 | 1.287 |
| CS strip | met1 | 0.28 um | 0.102 | 0.255 |
| CS strip to line | via | 4 cuts | 0.281 | 0.377 |
| CS line | met2 | 1.3 um | 0.281 | 1.183 |
| CS line to m3 | via2 | 124 cuts | 6.74 | 19.35 |
| CS m3 line | met3 | 1.0 um | 0.281 | 2.211 |
| CS m3 to trunk | via3 | 124 cuts | 6.74 | 19.35 |
| CS trunk | met4 | 3.2 um | 6.74 | 7.074 |
| Drain strip contacts | mcon | 11 cuts | 0.280 | 1.287 |
| Drain strip, DC / RMS | met1 | 0.28 um | 0.204 / 0.288 | 0.255 / 0.555 |
| Drain strip to line | via | 4 cuts | 0.280 | 0.377 |
| Drain line, DC / RMS | met2 | 1.55 um | 0.280 / 0.396 | 1.411 / 3.074 |
| Drain line to m3 | via2 | 248 cuts | 3.36 | 38.70 |
| Drain m3 line, DC / RMS | met3 | 2.9 um | 3.36 / 4.75 | 6.411 / 14.05 |
| Gate bus, RMS | met2 | 0.4 um | 0.61 | 0.793 |
| Gate riser, RMS | met3 | 0.8 um | 1.22 | 3.875 |

TANKN's and GN's rows are the half-turn images of TANKP's and GP's. The tightest are the CS trunk (95% of its limit), the drain m1 strip (80%), the gate bus (77%) and the via1 on a strip (75%). The two via2 at each end of a gate bus carry no DC and are not in the table. `tests/test_current_paths.py` reads every `design/current/CELL.csv` against `build/layout/CELL.gds`. It measures each track's merged width across the segment at 21 points and counts the cuts in each box, recomputes each limit from what is drawn, and fails when a track is narrower than listed, a box holds fewer cuts, a current is over its limit, or a listed limit is more than 1% off. Its planted fault (`tests/cases/current_pair_narrow_cs.patch`) narrows the CS trunk to 2.4 um in a copy of the script, which Magic draws in a temporary folder in under a second, and the test must report `cs_m4` alone.

## Filter in every band

`benches/filter_bands.sp` measures the filter with the extracted pair in the oscillating core, at CODE 7. Each run oscillates for 45 ns and measures f0 over 20 periods. The tank nodes and CS are then frozen at 16 instants evenly spaced over one period (the tank held by sources, CS pinned through 1 H), and .ac injects a current into CS at each instant. The mean of the 16 admittances is the zeroth term of the periodic small-signal model, so it holds the pair's capacitance and conductance over the cycle.

- The filter resonance is where the mean susceptance crosses zero, which counts the coil, Ctail, the wiring and the pair's source capacitance over the cycle.
- |Zf| is the filter network alone with that mean susceptance: its own loss, read with the pair off (gates at CS), and the mean susceptance. Its peak and its value at 2f0 show how far off tune the filter is.
- |Z| is the full mean impedance, with the pair's channel conductance. The conducting pair holds CS near 21 ohm at every frequency from 3 to 7 GHz, so this impedance has no visible peak.

At tt (`signoff sim design/runs.toml filter_bands --corner tt`):

| BAND | VTUNE (V) | f0 (GHz) | 2f0 (GHz) | Filter (GHz) | 2f0 off filter | Zf at 2f0 / peak (ohm) | Z at 2f0, pair conducting (ohm) |
|---|---|---|---|---|---|---|---|
| 0 | 0.2 | 2.735 | 5.469 | 4.995 | +9.5% | 696 / 1129 (0.62) | 22.1 |
| 0 | 0.8 | 2.472 | 4.944 | 4.986 | -0.9% | 1094 / 1126 (0.97) | 20.9 |
| 0 | 1.4 | 2.400 | 4.801 | 4.987 | -3.7% | 923 / 1127 (0.82) | 20.7 |
| 1 | 0.2 | 2.595 | 5.189 | 4.995 | +3.9% | 1021 / 1129 (0.90) | 22.1 |
| 1 | 0.8 | 2.363 | 4.727 | 4.989 | -5.3% | 820 / 1127 (0.73) | 21.5 |
| 1 | 1.4 | 2.306 | 4.612 | 4.989 | -7.6% | 679 / 1128 (0.60) | 21.3 |
| 2 | 0.2 | 2.472 | 4.945 | 4.993 | -1.0% | 1091 / 1128 (0.97) | 22.1 |
| 2 | 0.8 | 2.266 | 4.531 | 4.991 | -9.2% | 597 / 1128 (0.53) | 21.8 |
| 2 | 1.4 | 2.219 | 4.438 | 4.992 | -11.1% | 519 / 1128 (0.46) | 21.7 |
| 3 | 0.2 | 2.370 | 4.741 | 4.990 | -5.0% | 838 / 1126 (0.74) | 22.0 |
| 3 | 0.8 | 2.183 | 4.366 | 4.992 | -12.5% | 470 / 1128 (0.42) | 21.9 |
| 3 | 1.4 | 2.143 | 4.286 | 4.993 | -14.2% | 423 / 1128 (0.37) | 21.9 |

The filter sits at 4.99 GHz in every band at tt, so the pair's mean source capacitance hardly moves with the band or the swing. That is above the 4.8 GHz that the coil was sized for, mostly because of the gate resistance (below). 2f0 is within 5% of it in BAND 0 at 0.8 and 1.4 V and in BAND 1 and 2 at 0.2 V. The worst phase-noise point (BAND 0, VTUNE 0.2 V) has 2f0 9.5% above the filter, where |Zf| is 0.62 of its peak. In BAND 3 at 0.8 and 1.4 V, 2f0 is 12 to 14% below it, and |Zf| falls to 0.37 to 0.42 of the peak.

At ff (`--corner ff`) the filter sits at 5.07 GHz, with the same pattern:

| BAND | VTUNE (V) | f0 (GHz) | 2f0 (GHz) | Filter (GHz) | 2f0 off filter | Zf at 2f0 / peak (ohm) | Z at 2f0, pair conducting (ohm) |
|---|---|---|---|---|---|---|---|
| 0 | 0.2 | 2.732 | 5.464 | 5.078 | +7.6% | 819 / 1185 (0.69) | 22.2 |
| 0 | 0.8 | 2.515 | 5.030 | 5.073 | -0.9% | 1148 / 1183 (0.97) | 20.4 |
| 0 | 1.4 | 2.457 | 4.913 | 5.072 | -3.1% | 1005 / 1182 (0.85) | 20.3 |
| 1 | 0.2 | 2.609 | 5.218 | 5.079 | +2.7% | 1130 / 1185 (0.95) | 22.4 |
| 1 | 0.8 | 2.418 | 4.837 | 5.076 | -4.7% | 888 / 1184 (0.75) | 21.1 |
| 1 | 1.4 | 2.370 | 4.739 | 5.075 | -6.6% | 756 / 1183 (0.64) | 21.0 |
| 2 | 0.2 | 2.499 | 4.999 | 5.079 | -1.6% | 1113 / 1185 (0.94) | 22.5 |
| 2 | 0.8 | 2.329 | 4.657 | 5.077 | -8.3% | 660 / 1184 (0.56) | 21.6 |
| 2 | 1.4 | 2.288 | 4.575 | 5.076 | -9.9% | 581 / 1184 (0.49) | 21.6 |
| 3 | 0.2 | 2.408 | 4.816 | 5.079 | -5.2% | 855 / 1185 (0.72) | 22.6 |
| 3 | 0.8 | 2.252 | 4.504 | 5.077 | -11.3% | 524 / 1184 (0.44) | 22.0 |
| 3 | 1.4 | 2.216 | 4.433 | 5.076 | -12.7% | 475 / 1184 (0.40) | 22.0 |

At ss (`--corner ss`) the filter sits at 4.88 GHz:

| BAND | VTUNE (V) | f0 (GHz) | 2f0 (GHz) | Filter (GHz) | 2f0 off filter | Zf at 2f0 / peak (ohm) | Z at 2f0, pair conducting (ohm) |
|---|---|---|---|---|---|---|---|
| 0 | 0.2 | 2.723 | 5.447 | 4.886 | +11.5% | 593 / 1063 (0.56) | 21.2 |
| 0 | 0.8 | 2.434 | 4.868 | 4.889 | -0.4% | 1049 / 1065 (0.98) | 21.1 |
| 0 | 1.4 | 2.349 | 4.698 | 4.894 | -4.0% | 868 / 1067 (0.81) | 21.0 |
| 1 | 0.2 | 2.567 | 5.135 | 4.881 | +5.2% | 896 / 1060 (0.85) | 21.1 |
| 1 | 0.8 | 2.313 | 4.626 | 4.887 | -5.3% | 781 / 1064 (0.73) | 21.0 |
| 1 | 1.4 | 2.247 | 4.494 | 4.894 | -8.2% | 628 / 1067 (0.59) | 21.2 |
| 2 | 0.2 | 2.433 | 4.867 | 4.874 | -0.2% | 1047 / 1057 (0.99) | 20.9 |
| 2 | 0.8 | 2.208 | 4.415 | 4.883 | -9.6% | 563 / 1061 (0.53) | 20.9 |
| 2 | 1.4 | 2.155 | 4.310 | 4.889 | -11.8% | 480 / 1064 (0.45) | 21.0 |
| 3 | 0.2 | 2.321 | 4.642 | 4.866 | -4.6% | 820 / 1054 (0.78) | 20.8 |
| 3 | 0.8 | 2.120 | 4.240 | 4.877 | -13.1% | 441 / 1058 (0.42) | 20.8 |
| 3 | 1.4 | 2.075 | 4.151 | 4.880 | -15.0% | 392 / 1060 (0.37) | 20.9 |

The filter's tuning depends on the gate resistance. With the gates contacted through resistance, a CS swing reaches the gate only through Cgs and the gate resistor, so the conducting device's source current lags, and the source looks inductive (about -gm Rg Cgs in parallel). Removing the 11 ohm resistors (tt, same bench, with the resistors set to 1 mohm for the run) moves the filter from 4.99 down to 4.65 GHz:

| BAND | VTUNE (V) | f0 (GHz) | 2f0 (GHz) | Filter (GHz) | 2f0 off filter | Zf at 2f0 / peak (ohm) | Z at 2f0, pair conducting (ohm) |
|---|---|---|---|---|---|---|---|
| 0 | 0.2 | 2.741 | 5.483 | 4.654 | +17.8% | 403 / 1011 (0.40) | 22.1 |
| 0 | 0.8 | 2.477 | 4.955 | 4.687 | +5.7% | 839 / 1025 (0.82) | 20.8 |
| 0 | 1.4 | 2.404 | 4.809 | 4.698 | +2.4% | 1005 / 1029 (0.98) | 20.6 |
| 1 | 0.2 | 2.601 | 5.201 | 4.647 | +11.9% | 550 / 1008 (0.55) | 22.1 |
| 1 | 0.8 | 2.369 | 4.737 | 4.671 | +1.4% | 1014 / 1018 (1.00) | 21.4 |
| 1 | 1.4 | 2.310 | 4.620 | 4.682 | -1.3% | 973 / 1023 (0.95) | 21.2 |
| 2 | 0.2 | 2.478 | 4.956 | 4.641 | +6.8% | 769 / 1006 (0.76) | 22.1 |
| 2 | 0.8 | 2.270 | 4.541 | 4.657 | -2.5% | 905 / 1013 (0.89) | 21.7 |
| 2 | 1.4 | 2.223 | 4.445 | 4.664 | -4.7% | 777 / 1016 (0.77) | 21.7 |
| 3 | 0.2 | 2.375 | 4.751 | 4.633 | +2.5% | 975 / 1003 (0.97) | 22.0 |
| 3 | 0.8 | 2.187 | 4.375 | 4.646 | -5.8% | 706 / 1008 (0.70) | 21.9 |
| 3 | 1.4 | 2.147 | 4.293 | 4.650 | -7.7% | 613 / 1009 (0.61) | 21.9 |

So the filter's place is known only as well as the gate resistance, which is an estimate from sheet and contact figures. A 30% error on the 11 ohm moves the filter by roughly 2%. Without gate resistance, the first layout's CS (19 fF less, about 8% of the 230 fF) would put the filter near 4.65 x 1.04, about 4.84 GHz, which matches what the coil was sized for. The balanced frozen state agrees with the two-state bench (`signoff sim design/runs.toml filter --corner tt`: 259 fF balanced, 238 fF switched, mean 248 fF, 4.62 GHz with the coil alone). Its switched state, which holds the pair's nodes on ideal sources with no gate or drain resistance, reads 238 fF against 213 fF in the core with them.

## Runs

All on 2026-12-24 in this worktree.

| Command | Corner | Result |
|---|---|---|
| `signoff run signoff/core.toml --only drc,lvs` | | DRC and LVS pass on all four leaves |
| `signoff sim signoff/mbaro_tank.toml model` | tt | F and totals above, before and after |
| `SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 python3 scripts/frozen_noise.py --band 0 --code 7 --vtune 0.2 --amplitude 0.9361 --f0 2.74503e9 --kv=-224.4e6 --dfdi=-13.887e9` with the model run's header and netlist, on copies of `scripts/` and `spice/` with the gate resistors changed | tt | F with 0, 11 and 28 ohm |
| `signoff sim design/runs.toml filter_bands` | tt, ss, ff | filter tables, currents (ff) |
| same, with the gate resistors of `spice/core.spice` set to 1 mohm for the run | tt | filter without gate resistance |
| `signoff sim design/runs.toml filter` | tt | two-state CS capacitance |
| `signoff sim signoff/mbaro_tank.toml tuning` | tt | bands 2.143 to 2.734 GHz, smallest overlap 161 MHz (CI of b41fb6f: 2.148 to 2.746, 162) |
| same | ss | 2.075 to 2.723 GHz, 171 MHz (CI: 2.079 to 2.734, 172) |
| same | ff | 2.217 to 2.732 GHz, 129 MHz (CI: 2.223 to 2.743, 130) |
| `signoff sim signoff/mbaro_tank.toml startup` | ss | t90 11.8 ns (CI of b41fb6f: 11.3 ns, limit 250) |
| `signoff sim design/runs.toml buffer` | ss_lv_hot (ss, 1.62 V, 125 C) | CODE 0, BAND 3 at 0.481 V and -12.1 dBm, HD2 at CODE 7, BAND 0 -24.3 dBc (margins -13 dBm and -23 dBc) |
