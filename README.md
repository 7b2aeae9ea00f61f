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

The pair, tail, varactor and band bank are simulated from their extracted layouts, with the
estimated series resistance of the tank's capacitor branches and the routing between the
leaves. The buffer, detector and comparator are schematics with estimated wire loads. Every
figure below comes from one run of `bash .ci/run` in a clean clone of commit 4b8bd8b beside
the shared documents, with an empty HOME and without matplotlib installed beforehand, on
2026-12-24: that is `signoff run` on both configurations, on ngspice 45 with the PDK's models.
Both end in SIGNOFF PASS, with all four planted faults caught, in 1,533 s of wall time on 8
cores. The [datasheet](doc/datasheet.md) is generated from the same run.

| Row | Limit | tt | ss | ff | Netlist | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency of the bands | at most 2.30 GHz | 2.142 | 2.074 | 2.217 | extracted core | tuning |
| Highest frequency of the bands | at least 2.55 GHz | 2.738 | 2.726 | 2.735 | extracted core | tuning |
| Smallest overlap of adjacent bands | at least 0 MHz | 162 | 171 | 130 | extracted core | tuning |
| Coverage of 2.30 to 2.55 GHz, drawn core configuration | at least 0 MHz | 158 | 171 | 83 | extracted core | tuning |
| Phase noise at 1 MHz, Leeson estimate | at most -108 dBc/Hz | -116.87 | -117.00 | -116.24 | model on the extracted core | model |
| Phase noise at 1 MHz, stretch | at most -116 dBc/Hz, tt | -116.87 (met) | | | model on the extracted core | model |
| Filter benefit, stretch | at least 3 dB | -0.03 (missed) | 0.07 | -1.33 | model on the extracted core | model |
| Model frequency against the transistors | at most 1% | 0.20 | 0.18 | 0.20 | model and extracted core | model |
| Start-up, enable to 90% of the amplitude | at most 250 ns, ss | | 15.6 | | extracted core | startup |
| Pushing at 0.8 V tune, 1.62 to 1.98 V | at most 50 MHz/V | 3.1 | 3.9 | 4.9 | extracted core | pushing |
| Detector against the peak amplitude, 0.4 to 1.2 V | at most 10% | 4.76 | 4.66 | 4.75 | schematic | detector |
| Flag threshold error, 30 mismatch samples at 0.4 V | at most 10%, tt | 3.48 | | | schematic | flag |
| Whole macro finds and shifts out the flag code | 1 | 1 | 1 | 1 | extracted core | macro |
| Output power into 50 ohm, CODE 0, BAND 3 | at least -15 dBm | -8.8 | -9.9 | -8.1 | extracted core | macro |
| Second harmonic, CODE 7, BAND 0 | at most -20 dBc | -28.3 | -27.7 | -27.6 | extracted core | macro |
| Supply current at CODE 7 | at most 13 mA, tt | 11.91 | | | extracted core | supply |
| Failed checks of the sequencer testbench | 0 | 0 | | | logic | sequencer |
| Unknown outputs after reset in Icarus | 0 | 0 | | | logic | sequencer |
| Failed full searches on the model | 0 | 0 | | | logic on the model | search |
| Setup and hold slack of the routed sequencer, slow and fast, 5% derate | at least 0 ns | 55.9, 0.20 | | | routed logic | flow |
| Routing, antenna and DRC violations of the routed sequencer | 0 | 0 | | | routed logic | flow |

The phase noise is a Leeson estimate from .noise at 32 frozen phases of the cycle, because
ngspice has no periodic noise analysis. Each judged point has its own operating point from
driven runs of the extracted macro without its coil: the amplitude between two drives 0.05 V
apart, Kv from two runs 10 mV apart and df/dI against the next code, all printed by the model
bench. The worst point is BAND 0, CODE 0 at every corner (VTUNE 0.2 V at tt and ff, 0.58 V at
ss), where the pair's Leeson term and the varactor bias resistors' FM term set the total; the
tail's FM term lies 14 dB or more below it. The phase-noise stretch row holds at tt. The filter
benefit is the shorted core's worst total less the filtered core's, each core at its own
operating points; it misses its 3 dB stretch and is listed in `signoff/pending` with the reason.
The shorted core runs at 16 frozen phases, and its worst point's F moved by at most 1.4% from
16 to 32 phases in this run. The drawn core's configuration (signoff/core.toml) has zero DRC
errors in both decks and LVS matched for all four leaves. Every DC path of the pair and tail is
within the kit's current limits derated to 125 C (`design/current/`). The tank amplitude is
0.49 V at CODE 0, BAND 3 and 1.01 V at CODE 7, BAND 0 at tt, 0.44 V and 0.90 V at ss, and
0.55 V and 1.12 V at ff, inside the detector's range of 0.4 to 1.2 V.

Outside CI, `make crossings` runs the short benches at five crossings of supply, temperature
and passives on commit 068c4f9, and every row holds there (doc/crossings.md). The design notes
record each run with its command.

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
| EN | in | logic | oscillator and buffer enable |
| IREF | in | 25 uA into the macro | bias of every mirror |
| VB, VREF | in | about 1.0 V, VB + threshold / 2 | detector bias and flag reference from the tester |
| OUTP, OUTN | out | open drain | into 50 ohm loads through bias tees to VDD |
| DET, DREF | out | DC | DET minus DREF is half the differential peak amplitude |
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
