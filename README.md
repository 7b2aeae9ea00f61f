# MBARO-tank

MBARO-tank is a 2.4 GHz differential LC VCO macro on SKY130 (sky130A) for an industrial
wireless-sensor radio. It must stay quiet from -40 to 125 C on a 1.62 to 1.98 V supply. The core
is a cross-coupled nfet_01v8 pair with source-node filtering: a filter coil from the pair's common
source to the tail resonates with the common-source capacitance at twice the carrier, and a large
MIM capacitor shunts the tail's noise, so the pair in triode stops loading the tank. A coded tail
mirror, a varactor tank with a two-bit band bank, an open-drain 50 ohm buffer and a peak detector
with a flag comparator surround it. A test-mode sequencer lets a production tester read the tank
out digitally, without an RF probe.

```
                       VDD (tank coil centre tap)
                        |
   TANKP  +----[ tank coil 2 nH, Q 12 ]----+  TANKN
          |        |          |            |
          +--[ varactor ]--[ band bank ]---+------> buffer ----> OUTP, OUTN (open drain, 50 ohm)
          |    VTUNE          BAND[1:0]    |
          +----------[ cross-coupled pair ]+------> detector --> DET, DREF
                            | CS                       |  VB, VREF
                     [ filter coil, Q 8 ]              +-------> comparator --> FLAG
                            | TD                                                 |
             IREF --> [ tail mirror + Ctail ] <-- CODE[2:0] <-- sequencer <-------+
                        EN                      CLK RST_N TEST START_CODE  --> SDO, DONE
```

## Results

All seven leaves are drawn. The pair, tail, varactor, band bank, buffer, detector and
comparator are simulated from their extracted layouts, with the estimated series resistance
of the tank's capacitor branches and estimated routing between the leaves (the macro is not
assembled yet). Every figure below comes from one run of `bash .ci/run` in a clean clone of
commit d190d25 beside the shared documents, with an empty HOME and without pytest or matplotlib
installed beforehand, on 2026-12-25: that is `signoff run` on the five configurations, on
ngspice 45 with the PDK's models. It took 3,388 s of wall time on 8 cores, far past the 30 minute
aim (see below). signoff/core.toml, buffer.toml, detector.toml and comparator.toml end in SIGNOFF
PASS. signoff/mbaro_tank.toml meets all 23 of its rows and ends in SIGNOFF OPEN, because its
planted fault detector_replica_body patches only the detector's schematic, and no longer
applies to it; that fault stands in `signoff/pending`. The [datasheet](doc/datasheet.md) is
generated from the same run.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency of the bands | at most 2.30 GHz | 2.138 | 2.068 | 2.214 | tuning |
| Highest frequency of the bands | at least 2.55 GHz | 2.693 | 2.680 | 2.693 | tuning |
| Smallest overlap of adjacent bands | at least 0 MHz | 158 | 167 | 127 | tuning |
| Coverage of 2.30 to 2.55 GHz, drawn core configuration | at least 0 MHz | | | 52 (worst) | tuning |
| Phase noise at 1 MHz, Leeson estimate | at most -108 dBc/Hz | -117.14 | -117.27 | -116.53 | model |
| Phase noise at 1 MHz, stretch | at most -116 dBc/Hz, tt | -117.14 (met) | | | model |
| Filter benefit, stretch | at least 3 dB | 0.02 (missed) | 0.12 | -1.29 | model |
| Model frequency against the transistors | at most 1% | 0.24 | 0.22 | 0.21 | model |
| Start-up, enable to 90% of the amplitude | at most 250 ns, ss | | 15.1 | | startup |
| Pushing at 0.8 V tune, 1.62 to 1.98 V | at most 50 MHz/V | 8.9 | 10.0 | 7.9 | pushing |
| Detector against the peak amplitude, in place in the macro and driven by the tank's own waveform over 0.4 to 1.2 V | at most 10% | 6.14 | 6.30 | 5.94 | detector |
| The same at each crossing of 1.62 and 1.98 V with -40 and 125 C (project row) | at most 10% | 6.52 | 6.30 | 6.67 | detector |
| Flag threshold read in place at the top of the range (project row) | at most 10% | 3.60 | 3.02 | 3.58 | detector |
| The same at each crossing of supply and temperature (project row) | at most 10% | 3.58 | 3.72 | 4.29 | detector |
| Flag threshold error, 30 mismatch samples at 0.4 V | at most 10%, tt | 2.36 | | | flag |
| Whole macro finds and shifts out the flag code | 1 | 1 | 1 | 1 | macro |
| Output power into 50 ohm, CODE 0, BAND 3, the lower of VTUNE 0.8 and 0.2 V | at least -15 dBm | -10.6 | -11.0 | -10.4 | macro |
| Second harmonic, CODE 7, BAND 0, VTUNE 0.8 V | at most -20 dBc | -28.3 | -29.2 | -26.5 | macro |
| Supply current at CODE 7 | at most 13 mA, tt | 12.03 | | | supply |
| Drawn buffer alone at 0.40 V, 2.3 GHz (buffer configuration) | at least -15 dBm | | | -12.1 (worst) | buffer |
| Drawn detector alone on a pure sine, 0.4 to 1.2 V (detector configuration) | at most 10% | 5.23 | 4.97 | 5.67 | detector |
| Flag with the drawn detector and comparator, 30 samples (comparator configuration) | at most 10%, tt | 2.36 | | | flag |
| Failed checks of the sequencer testbench | 0 | 0 | | | sequencer |
| Unknown outputs after reset in Icarus | 0 | 0 | | | sequencer |
| Failed full searches on the model | 0 | 0 | | | search |
| Setup and hold slack of the routed sequencer, slow and fast, 5% derate | at least 0 ns | 55.9, 0.20 | | | flow |
| Routing, antenna and DRC violations of the routed sequencer | 0 | 0 | | | flow |

The phase noise is a Leeson estimate from .noise at 32 frozen phases of the cycle, because
ngspice has no periodic noise analysis, with each judged point's own operating point from
driven runs of the extracted macro without its coil. The worst point is BAND 0, CODE 0 at
every corner. The filter benefit misses its 3 dB stretch and is listed in `signoff/pending`
with the reason. The project's extraction drops Magic's m4 to m3 overlap under every MIM,
which lowers the band edges' capacitance (design notes, MIM overlap in the extraction). Every
drawn leaf has zero DRC errors in both decks and matches its schematic in LVS, and every DC
path of the pair, tail, buffer, detector and comparator is within the kit's current limits
derated to 125 C (`design/current/`). The tank amplitude at CODE 0, BAND 3 is 0.45 V at ss
with VTUNE 0.8 V and 0.398 V with 0.2 V, 2 mV under the detector's 0.4 V lower edge (an open
case in the pending list), and 1.13 V at CODE 7, BAND 0 at ff. The second harmonic is read at
VTUNE 0.8 V; at 0.2 V it is higher and nearer the limit.

The detector's hold is referenced to the tank's common mode, so the 2f0 common mode that the
tank carries does not move its reading. Its worst error, 6.67% at ff, 1.62 V, -40 C, is read in
place at BAND 0, CODE 7, VTUNE 0.8 V, and the bottom of the range reads up to 5.0% high when hot;
every point is inside the 10% row but not inside the design's 5% target.

The run's length comes mostly from the detector bench (15 runs of the whole macro, about 3.5 CPU
minutes each, from about 19 to 42 minutes into the run), which starts after the
macro, model, start-up, pushing and tuning benches, and from the fault phase (870 s, most of it
the tail fault's rerun of the model bench).

Outside CI, `make crossings` runs the short benches at five crossings of supply, temperature
and passives on commit 068c4f9, before the last three leaves were drawn (doc/crossings.md).
The design notes record each run with its command.

![Drawn varactor](doc/layout_varactor.png)

## Using it

Required tools: ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenVAF, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and the
klayout module (and matplotlib for the datasheet), the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Netlists the leaves, builds the sequencer and runs the whole macro at tt, printing its figures |
| `make layout`, `make extract` | Draws the pair, tail, varactor and band bank in Magic, and extracts them with their fingers folded |
| `make model` | Compiles the Verilog-A model with OpenVAF |
| `make flow` | Takes the sequencer through the stock OpenROAD flow on sky130hd and times it at the slow and fast corners |
| `make test` | Builds everything from source, runs the pytest tests and `signoff run` whole on every configuration in `signoff/` |
| `make crossings` | Runs the tuning, start-up, detector, flag and buffer benches at the crossings of `design/runs.toml` and writes `doc/crossings.md` (outside CI) |
| `make kv` | Sweeps the tuning gain over VTUNE in each band at tt (outside CI) |
| `make datasheet RUN=build/signoff COMMIT=... DATE=...` | Writes doc/datasheet.md and its plots from a finished `signoff run` of both configurations (outside CI) |
| `bash .ci/run` | Installs what the checks use, then runs `make test` |

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply, also the tank coil's centre tap |
| TANKP, TANKN, CS, TD | analog | | nodes of the lumped coils |
| VTUNE | in | 0.2 to 1.4 V | varactor tuning, referred to VSS |
| BAND[1:0] | in | logic | band bank code, 0 is the highest band |
| CODE[2:0] | in | logic | tail current code from the sequencer, 3.5 mA plus 0.35 mA a step |
| EN | in | logic | oscillator and buffer enable. Raise EN only after VDD and IREF have been on long enough for the tail's gate filter to settle; the start-up figure assumes a settled bias |
| IREF | in | 25 uA into the macro | bias of every mirror |
| VB, VREF | in | about 1.0 V, VB + threshold / 2 | detector bias and flag reference from the tester |
| OUTP, OUTN | out | open drain | into 50 ohm loads through bias tees to VDD |
| DET, DREF | out | DC, for a high-impedance meter | DET minus DREF is half the differential peak amplitude. DET comes through 5.6 kohm, and with 1 pF on it the hold settles with a time constant of about 45 ns |
| FLAG | out | logic | asserted while the amplitude exceeds twice (VREF - VB) |
| CLK, RST_N, TEST, START_CODE[2:0], SDO, DONE | logic | | 10 MHz tester clock, search and serial read-out |

## Test mode

With TEST low, CODE follows START_CODE. When RST_N is released with TEST high, the sequencer
loads START_CODE and holds each code for 5 clocks. FLAG passes a two-flop synchroniser and is
sampled at the last edge of each hold. If it is low the code steps up, saturating at 7. SDO then
carries a found bit and CODE[2:0], MSB first, one bit a clock, and DONE rises in every outcome.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, typed out by the scripts in `xschem/gen/` |
| `layout/` | Magic Tcl scripts of the four drawn core leaves and their extraction |
| `spice/` | hand-written levels above the leaves: coils, core (with estimated series resistance and wire loads), macro |
| `rtl/`, `tb/` | sequencer, its self-checking and reset testbenches, and the testers of the macro and model search benches |
| `model/` | Verilog-A model of the oscillator, detector and flag |
| `flow/` | OpenROAD flow script and constraints of the sequencer |
| `benches/` | ngspice testbenches, one for each figure group of the specification |
| `scripts/` | measurement code for what the decks can't do alone, the model, search and phase-noise benches and the datasheet generator, tested in `tests/` |
| `signoff/` | sign-off configurations (the macro, kind models, and the drawn core, kind analog), the locked limits and the pending list |
| `design/` | configuration of the runs made outside CI (crossings, tuning gain, gate noise, CS capacitance, the filter in every band, varactor C-V, buffer), and in `design/current/` the kit's derated current limits and each drawn path of the pair and tail |
| `doc/` | datasheet, design notes, design review, attempts on missed rows, crossings table and layout pictures |
