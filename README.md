# khumbu-driver

khumbu-driver is a differential class-AB power-amplifier driver IP for the
2.496-2.69 GHz band of a TDD OFDM transmitter on SKY130. It delivers +14 dBm
output 1-dB compression or more into 50 ohm at 2.5 GHz. A differential LVT
common-source driver feeds a cascode power stage through a DC-coupled
interstage: the driver drains are the power-stage gates, so the driver rail,
brought in at the centre tap of its load inductor, is the power-stage gate
bias. A regulator with a replica of one power device inside its loop sets that
rail, and with it the power-stage quiescent current, at a fixed multiple of a
reference current over process, supply and temperature. The replica senses
the power gates themselves, so the quiescent point rests on the matching of
devices drawn side by side in the core. The loop runs fast from enable until
it has settled, then shifts to a slow gear whose crossover lies under 1 kHz,
so that above it the rail droops under drive through its load alone, by the
same amount at every envelope frequency, and the power-stage bias is a
function of the instantaneous envelope. After a power-up a hold cell keeps
the fast gear until both supplies have stopped rising. An LC lattice balun
combines the two drains into the single-ended output.

Every circuit is a hand-written SPICE subcircuit of transistors and PDK
passives under spice/. Inductors are ideal L with a series resistance of
omega L / 8 at 2.5 GHz, because the PDK has no inductor model. The power core
(khumbu_pa_core) is drawn by a klayout.db script, and every whole-amplifier
bench simulates its extraction.

## Block diagram

```
            vdd 1.62-1.98 V                                           vdd_pa 3.0-3.6 V
                 |                                                           |
 iref --> [khumbu_bias: cascode mirror, vbd, vcas generator and native follower, vref follower, islow] -- vcas
                 | irep             | vref                                   |
                 v                  v                                        v
          replica drain --> [khumbu_regulator: Miller OTA, fast and slow first stages, PMOS pass, rail load, preset]
                 ^                                    |
                 | gsense (filtered)                  +-- vrail, centre tap
                 |                                    |
 rf_inp --> [khumbu_driver: L-match, 29 ohm shunt, LVT pair, AM-PM varactors, CT load, gate sense] --> gp/gn
 rf_inn -->          | gmid (mean of the power gates)                                        |
                     +--> replica gate    gate R (drawn) --> [khumbu_pa_core, drawn: LVT CS, 5 V cascode,
                                                             common-centroid replica] --> dp/dn
                                                                                           |
 en --> [khumbu_enable: vcas power-good, loop gear timer] --> enq, gear --> [khumbu_hold: gear held while supplies rise, vbd rest level] --> slow
                                      [khumbu_output: feed L, 5 GHz traps, lattice balun] --> rf_out
```

## Results

Unless marked otherwise, each figure comes from `signoff run
signoff/khumbu.toml` on this revision at the five corners of the locked
limits: tt (1.8 V, 27 C, vdd_pa 3.3 V), ss_hot (1.62 V, 85 C, 3.0 V, poly and
MIM high), ss_cold (1.62 V, -40 C, 3.0 V, high), ss_hot_lowrc (1.62 V, 85 C,
3.0 V, low) and ff_cold (1.98 V, -40 C, 3.6 V, low), with 20 fixed-seed
mismatch samples at tt for the mismatch rows. In that run the power core is
the merged extraction of the drawn layout (capacitance only, each group of
parallel fingers written as one finger repeated by m, so that every finger
keeps its own substrate network) and the other blocks are schematics with
estimated route loads. The tables call this
"extracted core". CI reruns the same command on every landing.

| Row | Limit | Worst | Corner | Range over corners | Source |
|---|---|---|---|---|---|
| Whole amplifier from enable, gain at -20 dBm (chain) | >= 16 dB | 19.64 dB | ss_hot_lowrc | 19.64-24.52 dB (22.01 dB at tt) | extracted core, signoff run |
| OP1dB at 2.5 GHz (compress) | >= 14 dBm | 16.33 dBm | ss_hot | 16.33-19.69 dBm | extracted core, signoff run |
| OP1dB, 20 mismatch samples at tt (compress) | >= 14 dBm | 17.72 dBm | tt, sample 3 | 17.72-18.61 dBm | extracted core, signoff run |
| PAE at OP1dB (compress) | >= 12 % | 27.5 % | ss_hot | 27.5-36.0 % | extracted core, signoff run |
| PAE, 20 mismatch samples at tt (compress) | >= 12 % | 31.2 % | tt, sample 3 | 31.2-33.6 % | extracted core, signoff run |
| Psat, stretch, tt only (compress) | >= 17 dBm | 18.71 dBm | tt | | extracted core, signoff run |
| S21, 2.496-2.69 GHz, supply leads and stiff supplies (sparam) | >= 16 dB | 19.59 dB | ss_hot_lowrc | 19.59-24.80 dB | extracted core, signoff run |
| Differential K, 0.1-10 GHz, the lesser of supply leads and stiff supplies (sparam) | > 1 | 240 | ff_cold | 240-847 | extracted core, signoff run |
| Differential B1 (sparam) | > 0 | 0.066 | ss_hot_lowrc | 0.066-0.102 | extracted core, signoff run |
| Common-mode K, rf_out and drain ports (sparam) | > 1 | 7.98 | ff_cold | 7.98-25.1 | extracted core, signoff run |
| Common-mode B1 (sparam) | > 0 | 0.066 | ss_hot_lowrc | 0.066-0.103 | extracted core, signoff run |
| Bias-loop phase margin, lower of the two gears (loop) | >= 45 deg | 53.3 deg | ss_hot_lowrc | 53.3-59.1 deg fast gear, 88.6-89.0 deg slow gear | extracted core, signoff run |
| Settling from en to 5 % (idle) | <= 1 us | 0.73 us | ss_cold | 0.30-0.73 us | extracted core, signoff run |
| Settling from en to 5 %, 20 mismatch samples at tt (idle) | <= 1 us | 3.00 us, missed | tt, sample 2 | 0.37-3.00 us, 9 samples over 1 us | extracted core, signoff run |
| Quiescent power, tt (idle) | <= 170 mW | 58.7 mW | tt | | extracted core, signoff run |
| Quiescent power, 20 mismatch samples (idle) | <= 170 mW | 62.3 mW | tt, sample 1 | 56.4-62.3 mW | extracted core, signoff run |
| Replica ratio error, 3 sigma, stretch (idle) | none | -12.5 to +12.1 % | tt | | extracted core, signoff run |
| Drawn core alone, OP1dB (core) | >= 14 dBm | 16.33 dBm | ss_hot | 16.33-19.69 dBm | core finger by finger, signoff run of signoff/khumbu_pa_core.toml |
| Drawn core, DRC (KLayout deck and Magic), LVS | clean | 0 errors, LVS match | | | layout, signoff run of signoff/khumbu_pa_core.toml |
| Model against transistors, OP1dB difference (model) | <= 0.5 dB | 0.028 dB | ff_cold | 0.000-0.028 dB | model fitted to the extracted core's compress run, signoff run |
| Model EVM, 64-QAM OFDM at +5 dBm average (model) | <= -28 dB | -30.29 dB | ss_hot_lowrc | -35.64 to -30.29 dB | model, signoff run |
| Two-tone IMD3 at +4 dBm a tone, stretch (twotone) | <= -40 dBc | -31.40 dBc | ss_hot_lowrc | -43.97 to -31.40 dBc at 10 MHz spacing on the previous revision (rail copy), not rerun | extracted core, make imd3 (doc/imd3.rst) |

The sign-off of signoff/khumbu_pa_core.toml ends in SIGNOFF PASS. That of
signoff/khumbu.toml ends in SIGNOFF OPEN, because the locked row
settle_mismatch is missed in 9 of its 20 samples and is listed in
signoff/pending; every other row is met. The last line of a sign-off run is
its verdict, and only SIGNOFF PASS is signed off. signoff/pending also lists
the design targets below, the stretch row imd3 and the drawn driver, which is
not built yet; CI prints that list.

The behavioural model (model/khumbu_pa.va, compiled by OpenVAF) is fitted at
each corner to that corner's compress run on the transistors. Its EVM agrees
with the table EVM of compress within 0.16 dB at every corner and its OP1dB
with the transistors' within 0.03 dB. The model bench also drives a 2.6 us
burst of the same seeded OFDM record through the transistors at +5 dBm
average output and compares them with the table and the model on the same
2 us window, in the occupied band, after one complex gain and one delay are
removed.

| Corner | Burst, transistors | Table on the burst | Model on the burst | Model EVM row | Rail ripple | vcas ripple |
|---|---|---|---|---|---|---|
| tt | -36.75 dB | -39.39 dB | -39.48 dB | -33.88 dB | 12.7 mV | 0.41 mV |
| ss_hot | -33.58 dB | -34.45 dB | -34.42 dB | -32.17 dB | 22.6 mV | 1.23 mV |
| ss_cold | -34.21 dB | -34.92 dB | -34.92 dB | -33.47 dB | 13.0 mV | 0.64 mV |
| ss_hot_lowrc | -32.35 dB | -33.67 dB | -33.68 dB | -30.29 dB | 17.2 mV | 0.76 mV |
| ff_cold | -37.81 dB | -44.87 dB | -44.87 dB | -35.64 dB | 8.5 mV | 0.42 mV |

All from the model bench of the signoff run, extracted core (the table and
model columns play compress's table and the fitted model on the burst's own
source envelope). The burst starts from the settled slow gear, so these are
the figures of a burst sent after the gear shift. The loop that regulated the
rail itself gave -31.7 dB at tt and -27.7 dB at ss_hot_lowrc on the same
burst; the rail copy that followed gave -37.2 and -32.4 dB. The same burst
20 dB lower, where the transistors are linear, gives -42.9, -48.6, -42.1, -42.7 and -39.0 dB at tt,
ss_hot, ss_cold, ss_hot_lowrc and ff_cold (burst_floor, make crossings), the
floor set by the gain's tilt across the occupied band. At tt and ff_cold the
table lies near or below that floor. The datasheet (doc/datasheet.rst) gives
every row at every corner, the main curves, the model's equations and the
supply sequencing.

Design targets that are printed but are no rows, from the same run unless
marked:

| Figure | Target | This revision | Source |
|---|---|---|---|
| OP1dB and PAE rows in every mismatch sample, five corners (compress) | met | every sample at tt, ss_hot, ss_hot_lowrc and ff_cold (15.27 dBm and 24.2 % at worst, ss_hot); 18 of 20 at ss_cold, where samples 3 and 16 find their 1-dB point in the early gain dip (7.2-7.7 dBm) | extracted core, make mismatch (doc/mismatch.rst) |
| Replica ratio error, 3 sigma over 20 samples at tt (idle) | <= 15 % | 12.5 % (53 % with the rail copy) | extracted core, signoff run |
| Quiescent current moved by the gear shift (idle shift_step_pct) | small | -0.16 to -0.04 % | extracted core, signoff run |
| Quiescent current moved over 5 ms after the shift at 85 C (idle drift_5ms_pct) | <= 5 % | -0.56 to +0.61 % at the five corners; -11.4 to +8.1 % under mismatch at tt, -12.6 to +9.2 % over the five corners | extracted core, signoff run; make mismatch |
| Slow-gear crossover (loop slow_crossover_khz) | < 10 kHz | 0.34-0.83 kHz, phase margin 88.6 deg or more | extracted core, signoff run |
| Burst EVM on the transistors (model burst_evm_db) | <= -31 dB | -32.4 dB (ss_hot_lowrc) to -37.8 dB | extracted core, signoff run |
| Burst against the table on the same window (model burst_memory_db) | <= 1 dB | 0.71-0.87 dB at ss_cold and ss_hot; 1.32 dB at ss_hot_lowrc; 2.6 and 7.1 dB at tt and ff_cold | extracted core, signoff run |
| Table EVM, 32 ns against 8 ns steps (compress_32ns, compress) | within 0.5 dB | table EVM within 0.28 dB (ss_cold) and OP1dB within 0.02 dB at every corner | extracted core, make crossings |
| Rail impedance, 0.1-40 MHz, slow gear (loop rail_z_flatness_db) | flat | 1.05-1.45 dB from largest to least, 58-97 ohm | extracted core, signoff run |
| vcas impedance, 0.1-40 MHz (loop vcas_z_max_ohm) | low | 40-57 ohm | extracted core, signoff run |
| IM3 asymmetry, 5, 10 and 20 MHz spacing (twotone) | <= 1 dB | 0.08-2.63 dB at 10 MHz on the rail-copy revision, not rerun | extracted core, make imd3 |
| OP1dB across 2.496-2.69 GHz (compress_2496, _2600, _2690) | >= 14 dBm | 13.95 dBm at 2.69 GHz and ss_hot; 15.24 dBm or more at the other corners and frequencies | extracted core, make crossings |
| Supply sequences: rail peak over final, vdd_pa current over final | <= 0.1 V, <= 2 times | met in every order at every corner and crossing: rail within 50 mV, current at most 1.82 times (ff_hot_high) | extracted core, make crossings |
| Supply sequences: each order's final vdd_pa current against the first order's | within 5 % | within 0.6 % at every corner and crossing; the 100 us ramp runs past the gear shift, which the supply hold keeps until 0.2-0.8 ms after the supplies stop | extracted core, make crossings |
| Supply hold node after a power-up (khumbu_hold), and the regulator's preset node at each enable (khumbu_regulator) | within the 1.8 V devices' rating | hold node 2.04-2.06 V, 0.42-0.44 V over a 1.62 V vdd, for 0.2-0.8 ms; At each enable the regulator's preset node vcs rises above vdd for a few nanoseconds before its sink conducts, so xmc and xmsr stand over the 1.8 V devices' rating at ff_cold and ss_cold. | extracted core, scratch runs of the sequence bench recorded in doc/notes/supply-sequencing.rst (hold node) |
| Quiescent current after a 50 mV step of vdd in the slow gear (supply_step) | within 5 % (burst budget) | +12.3 to +18.1 % 10 us after it, +1.0 to +4.5 % after 0.5 ms | extracted core, make crossings |
| AM-PM, largest up to OP1dB (compress am_pm_max_deg) | <= 8 deg | 5.1-27.6 deg (worst ff_cold) | extracted core, signoff run |
| Table EVM at +5 dBm average (compress table_evm_db) | <= -31 dB | -30.35 dB (ss_hot_lowrc) to -35.69 dB (ff_cold) | extracted core, signoff run |
| Rail droop by the OP1dB step (compress rail_drift_mv) | 5 mV | 31-67 mV, deliberate and flat | extracted core, signoff run |
| Fast-gear crossover (loop crossover_mhz) | 2.5-5 MHz | 2.31 MHz (ss_hot) to 3.24 MHz | extracted core, signoff run |
| Cascode drain to gate peak (compress) | < 5.5 V rating | 4.91 V at ff_cold | extracted core, signoff run |
| Driver drain trough less its Vdsat at that instant (compress driver_headroom_v) | above 0 | -0.11 V (ss_hot_lowrc) to +0.009 V (ss_cold) | extracted core, signoff run |

doc/notes/bias-accuracy.rst records the loop's slow gear, the track and hold
it was weighed against, and the attempts. With the replica on the power gates
again the quiescent point rests on the drawn core's own matching. The slow
stage has an offset of its own, so under mismatch the quiescent current moves
from the fast gear's value to the slow gear's over the first millisecond
after the shift (-11.4 to +8.1 % at tt), which is listed in signoff/pending. The
AM-PM and table EVM targets are missed with three recorded attempts and more
(doc/notes/am-pm-interstage.rst and doc/notes/envelope-memory.rst), and the
band edge with three (doc/notes/band-edge.rst).

The crossings (slow and cold at either supply, fast and hot at low and high
supply, fast and cold with high RC, typical and hot at low supply, and slow
and cold at low vdd with high vdd_pa), the four supply sequences, the 32 ns
step run of compress, the band and the burst's linear floor are in
doc/crossings.rst (`make crossings`, extracted core). sparam also runs at
two more cold crossings at high supply, ss_cold_high_highrc (poly and MIM
high) and tt_cold_high. Every locked row that those benches judge holds at
every crossing: OP1dB is 16.23 dBm or more (ff_hot_low), settling 0.78 us or
less (ss_cold_split), common-mode K 6.32 or more (ss_cold_high), B1 0.066
or more and loop phase margin 49.6 deg or more (ss_cold_low). With en tied
high the supplies may ramp in any order: the rail rises at most 50 mV over
its final value and the vdd_pa current peaks at most 1.82 times its final
value (ff_hot_high), and a 100 us ramp ends within 0.6 % of a 2 us one,
because khumbu_hold keeps the loop in its fast gear until the supplies have
stopped rising. A 50 mV step of vdd in the slow gear still moves the
quiescent current by 12.3-18.1 % (supply_step, listed as slow_gear_supply).
With en low the IP draws 40-43 uA from vdd and 74-83 uA from vdd_pa at the
five corners, and up to 337 uA from vdd at fast devices and 85 C (idle, make
crossings).

## Drawn core

![khumbu_pa_core](doc/khumbu_pa_core.png)

layout/khumbu_pa_core.py draws the core finger by finger on the SKY130
layers: two mirrored halves, each an LVT array of 250 fingers of 4 um under
a cascode array of 100 fingers of 10 um in its thick-oxide region, the
replica's ten fingers spread through both LVT arrays in common centroid with
dummies, the vcas bypass on the centre line, gates in at the bottom edge and
drains out at the top on wide upper metal. The bypass reaches vss through a
16 ohm poly resistor under the vss bar, which damps its resonance with the
core's ground return near 8.5 GHz (doc/notes/core-stability.rst). The core
measures 295.9 x 44.7 um (13,237 um2, signoff run of
signoff/khumbu_pa_core.toml). Both gate ends are
contacted, which leaves 0.95 ohm a side of gate resistance at typical poly;
the extraction and the models hold none, so the top cell carries it as series
resistors. doc/notes/extraction.rst gives what extraction moved, and
doc/ratio_mismatch.rst splits the replica ratio's spread by its causes
(`make mismatch`, this revision). There, of a 3 sigma of 12.3 %, 5.3 %
follows the replica drain offset that the OTA sets and 11.4 % the replica's own
mismatch. doc/mismatch.rst records compress and idle under 20 samples at each
of the five corners.

## Pins

| Pin | Kind | Range | Function |
|---|---|---|---|
| rf_inp, rf_inn | RF input | 100 ohm differential | from the modulator |
| rf_out | RF output | 50 ohm single-ended | to the antenna switch |
| en | CMOS input, vdd domain | 0 or vdd | transmit enable, high active; passed to the bias and regulator once vcas is valid; drive may start 1.5 us after it rises |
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
  quiescent current holds at 5.00-5.17 mA a side over the five corners (idle,
  signoff run, extracted core) instead of following the LVT threshold. Once
  settled the loop shifts to a slow gear, so that it does not undo the rail's
  droop under drive. The LVT drain level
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
| `make test` | installs the Python packages, runs the known-answer tests, then `signoff run` on every configuration in signoff/, side by side (.ci/run on a clean clone with an empty HOME took 32.8 and 37.6 minutes on 8 cores of an otherwise idle machine in two runs of this revision's circuit, past the 30-minute aim; the planted faults, led by varactor_tap, which reruns the model bench with its OFDM burst at the five corners two at a time, take the last 16-20 minutes) |
| `make layout` | draws khumbu_pa_core into build/gds (`make layout-picture` remakes doc/khumbu_pa_core.png) |
| `make extract` | extracts the core with `signoff extract` and merges its fingers into build/merged (`signoff sim signoff/khumbu.toml BENCH -D core=extracted` runs a bench on the finger-by-finger netlist instead) |
| `make crossings` | runs idle, loop, compress, sparam and the four supply sequences at the five corners and seven crossings, sparam at two more cold crossings at high supply, and at the five corners compress with 32 ns steps, compress at 2.496, 2.6 and 2.69 GHz, the OFDM burst 20 dB lower and the 50 mV vdd step in the slow gear, into doc/crossings.rst (about 90 CPU minutes; this revision's run took 23 minutes on 5 jobs beside make compare) |
| `make loadpull` | reruns the load-pull of the power stage at tt, ss_hot and ss_hot_lowrc into doc/loadpull (about 4 minutes on 3 cores) |
| `make mismatch` | runs compress and idle under 20 mismatch samples at each of the five corners into doc/mismatch.rst, and splits the replica ratio's spread at tt by its causes into doc/ratio_mismatch.rst (about two CPU hours, on MISMATCH_JOBS cores, all of them by default; this revision's run took 27 minutes on 4 jobs beside other runs) |
| `make compare` | runs compress, sparam and loop with the schematic core, the merged extraction and the finger-by-finger extraction into doc/extraction.csv (this revision's run took 31 minutes on 5 jobs beside make crossings) |
| `make touchstone` | runs sparam at the five corners into build/touchstone/run and writes Touchstone files into build/touchstone, one set for each corner and each supply condition of the bench (khumbu_leads_tt.s3p, khumbu_stiff_tt.s3p and so on): the whole amplifier (rf_inp, rf_inn, rf_out) and the drain-port instance (inp, inn, dp, dn), single-ended and mixed mode (about 15 s on 3 cores) |
| `make model` | compiles model/khumbu_pa.va with OpenVAF into build/model (make test does this first) |
| `make imd3` | runs the two-tone bench at 5, 10 and 20 MHz spacing at the five corners with +4 dBm a tone at rf_out into doc/imd3.rst (about 250 CPU minutes; its last run, on the rail-copy revision, took 73 minutes on 4 jobs beside other runs, and its 5 MHz run at ss_hot passed signoff's time-out) |
| `make datasheet` | after `make test` and `make crossings`, draws the datasheet curves into doc/datasheet from the run folders of the last sign-off run and of make crossings (`make datasheet-plots` alone) and writes the results table doc/datasheet/results.rst from the values tables of both sign-off runs |

`signoff sim signoff/khumbu.toml BENCH --corner tt` runs one bench at one
corner while designing.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top cell khumbu with its route loads and the drawn gate resistance |
| layout/ | the klayout.db script of khumbu_pa_core and the finger merger of its extraction |
| bench/ | ngspice decks: chain, compress (its stimulus in compress.inc, shared with core, compress_32ns, the band decks compress_2496, _2600 and _2690 and the model bench), sparam, loop, idle, sequence, twotone at three spacings (twotone.inc), the OFDM burst (burst.inc), the model's stepped-drive and OFDM decks, and the design benches balun, output and output_band |
| model/ | the Verilog-A behavioural model |
| khumbu/ | measurement code: ngspice output reading, tone power, compression and PAE, AM-PM and table EVM, mixed-mode S and stability factors, OFDM and EVM, mismatch samples and their splitting, worst-corner picking, Touchstone files, the curves of the datasheet, the behavioural model's equations and fit, the OFDM burst's envelope and in-band EVM estimator, the model and burst benches, and the post scripts of compress, sparam and twotone |
| tests/ | known-answer tests (pytest), inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole amplifier, drawn core), the locked limits and the pending list |
| scripts/, mk/ | the load-pull, crossings, mismatch and comparison runs, the datasheet curves, their make targets, and mk/crossings.toml, which adds the crossings to the sign-off configuration for make crossings |
| doc/ | datasheet with its curves and results table, design review, recorded runs (crossings, load-pull, ratio mismatch, extraction comparison, two-tone intermodulation), the layout picture and one note for each design failure met |
