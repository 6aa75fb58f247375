# khumbu-driver

khumbu-driver is a differential class-AB power-amplifier driver IP for the
2.496-2.69 GHz band of a TDD OFDM transmitter on SKY130. It delivers +14 dBm
output 1-dB compression or more into 50 ohm at 2.5 GHz. A differential LVT
common-source driver feeds a cascode power stage through a DC-coupled
interstage: the driver drains are the power-stage gates, so the driver rail,
brought in at the centre tap of its load inductor, is the power-stage gate
bias. A regulator with a replica of one power device inside its loop holds that
rail, and with it the power-stage quiescent current, at a fixed multiple of a
reference current over process, supply and temperature. An LC lattice balun
combines the two drains into the single-ended output.

Every circuit is a hand-written SPICE subcircuit of transistors and PDK
passives under spice/. Inductors are ideal L with a series resistance of
omega L / 8 at 2.5 GHz, because the PDK has no inductor model. The power core
(khumbu_pa_core) is drawn by a klayout.db script, and every whole-amplifier
bench simulates its extraction.

## Block diagram

```
            vdd 1.62-1.98 V                                        vdd_pa 3.0-3.6 V
                 |                                                        |
 iref --> [khumbu_bias: cascode mirror, vbd, vcas on a zero-TC diode, vref follower] -- vcas --+
                 | irep             | vref                            |     |
                 v                  v                                 v     v
          replica drain --> [khumbu_regulator: Miller OTA, PMOS pass, rail load, preset] --> vrail
                 ^                                                    |
                 | gsense                                    centre tap
 rf_inp --> [khumbu_driver: L-match, 29 ohm shunt, LVT pair, AM-PM varactors, CT load] --> gp/gn
 rf_inn -->                                                                                  |
                                       gate R (drawn) --> [khumbu_pa_core, drawn: LVT CS, 5 V cascode,
                                                           common-centroid replica] --> dp/dn
                                                                                         |
 en --> bias and regulator enable     [khumbu_output: feed L, 5 GHz traps, lattice balun] --> rf_out
```

## Results

Unless marked otherwise, each figure comes from `signoff run
signoff/khumbu.toml` on this revision at the five corners of the locked
limits: tt (1.8 V, 27 C, vdd_pa 3.3 V), ss_hot (1.62 V, 85 C, 3.0 V, poly and
MIM high), ss_cold (1.62 V, -40 C, 3.0 V, high), ss_hot_lowrc (1.62 V, 85 C,
3.0 V, low) and ff_cold (1.98 V, -40 C, 3.6 V, low), with 20 fixed-seed
mismatch samples at tt for the mismatch rows. In that run the power core is
the merged extraction of the drawn layout (capacitance only) and the other
blocks are schematics with estimated route loads. The tables call this
"extracted core". CI reruns the same command on every landing.

| Row | Limit | Worst | Corner | Range over corners | Source |
|---|---|---|---|---|---|
| Whole amplifier from enable, gain at -20 dBm (chain) | >= 16 dB | 19.72 dB | ss_hot_lowrc | 19.72-24.56 dB (22.06 dB at tt) | extracted core, signoff run |
| OP1dB at 2.5 GHz (compress) | >= 14 dBm | 15.90 dBm | ss_hot | 15.90-19.55 dBm | extracted core, signoff run |
| PAE at OP1dB (compress) | >= 12 % | 26.7 % | ss_hot | 26.7-36.6 % | extracted core, signoff run |
| Psat, stretch, tt only (compress) | >= 17 dBm | 18.66 dBm | tt | | extracted core, signoff run |
| S21, 2.496-2.69 GHz (sparam) | >= 16 dB | 19.63 dB | ss_hot_lowrc | 19.63-24.81 dB | extracted core, signoff run |
| Differential K, 0.1-10 GHz (sparam) | > 1 | 227 | ff_cold | 227-809 | extracted core, signoff run |
| Differential B1 (sparam) | > 0 | 0.067 | ss_hot_lowrc | 0.067-0.104 | extracted core, signoff run |
| Common-mode K, rf_out and drain ports (sparam) | > 1 | 5.54 | ff_cold | 5.54-10.8 | extracted core, signoff run |
| Common-mode B1 (sparam) | > 0 | 0.067 | ff_cold | 0.067-0.105 | extracted core, signoff run |
| Bias-loop phase margin (loop) | >= 45 deg | 64.0 deg | ss_hot_lowrc | 64.0-71.1 deg | extracted core, signoff run |
| Settling from en to 5 % (idle) | <= 1 us | 0.64 us | ss_cold | 0.32-0.64 us | extracted core, signoff run |
| Quiescent power, tt (idle) | <= 170 mW | 51.5 mW | tt | | extracted core, signoff run |
| Quiescent power, 20 mismatch samples (idle) | <= 170 mW | 56.8 mW | tt, sample 18 | 44.2-56.8 mW | extracted core, signoff run |
| Replica ratio error, 3 sigma, stretch (idle) | none | -14.5 to +11.4 % | tt | | extracted core, signoff run |
| Drawn core alone, OP1dB (core) | >= 14 dBm | 16.06 dBm | ss_hot | 16.06-19.53 dBm | core finger by finger, signoff run of signoff/khumbu_pa_core.toml |
| Drawn core, DRC (KLayout deck and Magic), LVS | clean | 0 errors, LVS match | | | layout, signoff run of signoff/khumbu_pa_core.toml |
| Model against transistors, OP1dB difference (model) | <= 0.5 dB | 0.009 dB | tt | 0.002-0.009 dB | model fitted to the extracted core's compress run, signoff run |
| Model EVM, 64-QAM OFDM at +5 dBm average (model) | <= -28 dB | -28.34 dB | ss_hot_lowrc | -34.47 to -28.34 dB | model, signoff run |
| Two-tone IMD3 at +4 dBm a tone, stretch (twotone) | <= -40 dBc | -30.4 dBc | ss_hot | -38.9 to -30.4 dBc, missed at every corner | extracted core, make imd3 (doc/imd3.rst) |

The sign-offs of signoff/khumbu.toml and signoff/khumbu_pa_core.toml both end
in SIGNOFF PASS. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. signoff/pending still lists the design targets
below and the stretch row imd3, which are printed but gate nothing; CI prints
that list.

The behavioural model (model/khumbu_pa.va, compiled by OpenVAF) is fitted at
each corner to that corner's compress run on the transistors. Its EVM agrees
with the table EVM of compress within 0.08 dB at every corner and its OP1dB
with the transistors' within 0.01 dB. The datasheet (doc/datasheet.rst) gives
every row at every corner, the main curves, the model's equations and the
supply sequencing.

Design targets that are printed but are no rows, from the same run:

| Figure | Target | This revision | Source |
|---|---|---|---|
| AM-PM, largest up to OP1dB (compress am_pm_max_deg) | <= 8 deg | 6.6-25.0 deg (worst ff_cold) | extracted core, signoff run |
| Table EVM at +5 dBm average (compress table_evm_db) | <= -31 dB | -28.4 dB (ss_hot_lowrc) to -34.5 dB (ff_cold) | extracted core, signoff run |
| Rail drift by the OP1dB step (compress rail_drift_mv) | 5 mV | 29-67 mV | extracted core, signoff run |
| Loop crossover (loop crossover_mhz) | 2.5-5 MHz | 1.96-2.67 MHz | extracted core, signoff run |
| Cascode drain to gate peak (compress) | < 5.5 V rating | 4.93 V at ff_cold | extracted core, signoff run |
| Driver drain trough at OP1dB against its Vdsat (compress) | above Vdsat | 0.06-0.12 V against 0.08-0.14 V | extracted core, signoff run |

The AM-PM and EVM targets are missed with three recorded attempts and more
(doc/notes/am-pm-interstage.rst). The power gates lose 110-150 fF a side of
capacitance by OP1dB, and biased MOS varactors across the driver outputs
cancel it well at the hot corners but overshoot at the cold ones, where
their C-V foot is sharper. The model's EVM at ss_hot_lowrc (-28.34 dB) meets
its -28 dB limit with 0.34 dB to spare.

The crossings (slow and cold at either supply, fast and hot at low and high
supply, fast and cold with high RC, typical and hot at low supply, and slow
and cold at low vdd with high vdd_pa), the two supply sequences and the 32 ns
step run of compress are in doc/crossings.rst (`make crossings`, extracted
core). Every locked row holds at every crossing. With both supplies ramping
together in 2 us and en tied high, the rail overshoots to at most 1.01 V and
the vdd_pa current peaks at up to ten times its final value (ss_hot_lowrc),
while the LVT gate stays near 1.0 V, under its 1.8 V rating. With en low the
IP draws 39-42 uA from vdd and 50-59 uA from vdd_pa at the five corners, and
up to 300 uA from vdd at ff, 85 C (idle, make crossings).

## Drawn core

![khumbu_pa_core](doc/khumbu_pa_core.png)

layout/khumbu_pa_core.py draws the core finger by finger on the SKY130
layers: two mirrored halves, each an LVT array of 250 fingers of 4 um under
a cascode array of 100 fingers of 10 um in its thick-oxide region, the
replica's ten fingers spread through both LVT arrays in common centroid with
dummies, the vcas bypass on the centre line, gates in at the bottom edge and
drains out at the top on wide upper metal. The core measures 295.9 x 44.7 um
(13,237 um2, signoff run of signoff/khumbu_pa_core.toml). Both gate ends are
contacted, which leaves 0.95 ohm a side of gate resistance at typical poly;
the extraction and the models hold none, so the top cell carries it as series
resistors. doc/notes/extraction.rst gives what extraction moved, and
doc/ratio_mismatch.rst splits the replica ratio's spread by its causes
(`make mismatch`). Of a 3 sigma of 12.9 %, 7.8 % follows the replica drain
offset that the OTA sets and 10.6 % is the replica's own mismatch.

## Pins

| Pin | Kind | Range | Function |
|---|---|---|---|
| rf_inp, rf_inn | RF input | 100 ohm differential | from the modulator |
| rf_out | RF output | 50 ohm single-ended | to the antenna switch |
| en | CMOS input, vdd domain | 0 or vdd | transmit enable, high active |
| iref | current input | 20 uA drawn out of the pin | reference from the bandgap |
| vdd | supply | 1.62-1.98 V | regulator, driver, bias |
| vdd_pa | supply | 3.0-3.6 V | power stage, vcas |
| vss | ground | 0 | every block |

## Changes from the 0.18 um original

The design follows the transmitter amplifier of the CMOS power amplifier and
transmitter front-end thesis (section 4.2.2).

- The thick-oxide power devices become 1 mm LVT common-source devices under
  1 mm nfet_g5v0d10v5 cascodes, because SKY130's thin oxide stands only 1.8 V
  while the drains swing past 5 V.
- The open-loop gate-control buffer becomes a closed replica loop, so the
  quiescent current holds at 5.05-5.11 mA a side over the five corners and at
  5.02-5.33 mA over the crossings (idle, signoff run and make crossings,
  extracted core) instead of following the LVT threshold. The LVT drain level
  that the loop copies sits on a diode near its zero-temperature-coefficient
  point, so it follows neither the poly corner nor vdd_pa.
- The balun inductors carry a Q of 8, and the lattice is designed from a
  load-pull through the real feed inductors and the extracted core
  (`make loadpull`, results in doc/loadpull). The output network loses about
  1.84 dB at tt (balun bench). Series LC traps at 5 GHz on the drains short the
  common-mode second harmonic, which keeps the cascode drain-to-gate peak
  under its rating at Psat.

## Use

The project needs these tools on PATH: `signoff` (the sign-off tool), ngspice
45, OpenVAF, Magic, netgen, KLayout and make, with the SKY130 PDK under $PDK_ROOT,
python3, and KLayout's Python module in $PYTHON_EXE. The Python packages
(numpy, scipy, scikit-rf, matplotlib, pytest) are installed by the make
targets from requirements.txt. Only a last line of SIGNOFF PASS from
`signoff run` is signed off.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, draws and extracts the core, then simulates the whole amplifier at tt (chain and compress benches) |
| `make test` | installs the Python packages, runs the known-answer tests, then `signoff run` on every configuration in signoff/ (about 9.5 minutes on 8 cores, 40 CPU minutes, in a clean-clone run of .ci/run) |
| `make layout` | draws khumbu_pa_core into build/gds (`make layout-picture` remakes doc/khumbu_pa_core.png) |
| `make extract` | extracts the core with `signoff extract` and merges its fingers into build/merged |
| `make crossings` | runs idle, loop, compress, sparam and the supply sequences at the five corners and seven crossings, and compress with 32 ns steps, into doc/crossings.rst (about 3 minutes on 8 cores) |
| `make loadpull` | reruns the load-pull of the power stage at tt, ss_hot and ss_hot_lowrc into doc/loadpull (about 4 minutes on 3 cores) |
| `make mismatch` | splits the replica ratio's spread over 20 samples by its causes into doc/ratio_mismatch.rst |
| `make compare` | runs compress, sparam and loop with the schematic and the extracted core into doc/extraction.csv |
| `make touchstone` | runs sparam at the five corners into build/touchstone/run and writes Touchstone files into build/touchstone, one set for each corner: the whole amplifier (rf_inp, rf_inn, rf_out) and the drain-port instance (inp, inn, dp, dn), single-ended and mixed mode (about 15 s on 3 cores) |
| `make model` | compiles model/khumbu_pa.va with OpenVAF into build/model (make test does this first) |
| `make imd3` | runs the two-tone bench at the five corners with +4 dBm a tone at rf_out into doc/imd3.rst (about 6.5 minutes on 5 cores, 5.3 CPU minutes a corner) |
| `make datasheet` | after `make test`, draws the datasheet curves into doc/datasheet from the run folders of the last sign-off run (`make datasheet-plots` alone) and writes the results table doc/datasheet/results.rst from the values tables of both sign-off runs |

`signoff sim signoff/khumbu.toml BENCH --corner tt` runs one bench at one
corner while designing.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top cell khumbu with its route loads and the drawn gate resistance |
| layout/ | the klayout.db script of khumbu_pa_core and the finger merger of its extraction |
| bench/ | ngspice decks: chain, compress (its stimulus in compress.inc, shared with core, compress_32ns and the model bench), sparam, loop, idle, sequence, twotone, the model's stepped-drive and OFDM decks, and the design benches balun and output |
| model/ | the Verilog-A behavioural model |
| khumbu/ | measurement code: ngspice output reading, tone power, compression and PAE, AM-PM and table EVM, mixed-mode S and stability factors, OFDM and EVM, mismatch splitting, worst-corner picking, Touchstone files, the curves of the datasheet, the behavioural model's equations and fit, the model bench, and the post scripts of compress, sparam and twotone |
| tests/ | known-answer tests (pytest), inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole amplifier, drawn core), the locked limits and the pending list |
| scripts/, mk/ | the load-pull, crossings, mismatch and comparison runs, the datasheet curves, their make targets, and mk/crossings.toml, which adds the crossings to the sign-off configuration for make crossings |
| doc/ | datasheet with its curves and results table, design review, recorded runs (crossings, load-pull, ratio mismatch, extraction comparison, two-tone intermodulation), the layout picture and one note for each design failure met |
