khumbu-driver datasheet
=======================

khumbu-driver is a differential class-AB power-amplifier driver for the
2.496-2.69 GHz band of a TDD OFDM transmitter on SKY130. It takes a 100 ohm
differential input from the modulator and delivers +16.3 dBm or more output
1-dB compression into a single-ended 50 ohm load at every corner.

A differential LVT common-source driver feeds a cascode power stage through a
DC-coupled interstage. The driver drains are the power-stage gates, so the
driver rail at the centre tap of the driver's load inductor is the power-stage
gate bias. A regulator sets that rail with a replica of one power device in
its loop, which keeps the power-stage quiescent current at a fixed multiple of
the reference current. The replica's gate takes the mean of the power gates
through the driver's gate-sense network, so the quiescent point rests on the
matching of devices drawn side by side in the core. The loop runs fast from
enable until it has settled and then shifts to a slow gear, whose crossover
lies under 1 kHz. Above it the rail follows the pass device's held gate, so
under drive it droops through its 170 ohm load alone, by the same amount at
every envelope frequency, and that droop is part of the class-AB
linearisation. vcas is held by a native source follower. An LC
lattice balun combines the two drains into rf_out.

::

             vdd 1.62-1.98 V                                      vdd_pa 3.0-3.6 V
                  |                                                      |
  iref --> [khumbu_bias: mirror, vbd, vcas and follower, vref, islow] -- vcas
                  | irep          | vref                               |
                  v               v                                    v
           replica drain --> [khumbu_regulator: OTA with fast and slow stages, pass, rail load] --> vrail
                  ^                                                    | centre tap
                  | gsense (filtered)                                  v
  rf_inp --> [khumbu_driver: L-match, shunt R, LVT pair, varactors, CT load, gate sense] --> gp/gn
  rf_inn -->           | gmid                                                      |
                       +--> replica gate    [khumbu_pa_core, drawn: LVT CS, 5 V cascode, replica] --> dp/dn
                                                                                   |
  en --> [khumbu_enable: power-good, gear timer] --> enq, gear --> [khumbu_hold: supply hold, vbd rest] --> slow
                                  [khumbu_output: feed L, 5 GHz traps, lattice balun] --> rf_out

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Range
     - Function
   * - rf_inp, rf_inn
     - RF input
     - 100 ohm differential
     - from the modulator, DC-blocked inside
   * - rf_out
     - RF output
     - 50 ohm single-ended
     - to the antenna switch, DC-blocked inside
   * - en
     - CMOS input, vdd domain
     - 0 or vdd
     - transmit enable, high active; reaches the bias and regulator once vcas
       is valid
   * - iref
     - current input
     - 20 uA drawn out of the pin
     - reference from the bandgap
   * - vdd
     - supply
     - 1.62-1.98 V
     - bias, regulator and driver
   * - vdd_pa
     - supply
     - 3.0-3.6 V
     - power stage and cascode bias
   * - vss
     - ground
     - 0
     - every block

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.62-1.98 V
   * - vdd_pa
     - 3.0-3.6 V
   * - Junction temperature
     - -40 to 85 C
   * - Band
     - 2.496-2.69 GHz
   * - Reference current
     - 20 uA
   * - Source and load
     - 100 ohm differential in, 50 ohm out

The five corners of the sign-off cover these ranges: tt (1.8 V, 27 C, vdd_pa
3.3 V), ss_hot (1.62 V, 85 C, 3.0 V, poly and MIM high), ss_cold (1.62 V,
-40 C, 3.0 V, high), ss_hot_lowrc (1.62 V, 85 C, 3.0 V, low) and ff_cold
(1.98 V, -40 C, 3.6 V, low). Seven more crossings of supply, temperature and
passives, and two cold crossings at high supply for sparam alone, are recorded
in Crossings and supply sequences (`make crossings`).

Results
-------

The table below gives every row of the specification at every corner. It is
generated from the values tables of the last `signoff run` of each
configuration (`make datasheet`). In those runs the power core is the merged
extraction of its drawn layout, capacitance only, with each group of parallel
fingers written as one finger repeated by m, so that every finger keeps its
own substrate network as in the layout. The other blocks are
schematics with their estimated route loads. The source column calls this
"schematic, extracted core". Rows from the behavioural model say "model". The
drawn core's own row is simulated finger by finger from its extraction and
says "extracted layout". The mismatch rows are run at tt with 20 fixed-seed
samples.

.. include:: datasheet/results.rst

The stretch row imd3 is not in these runs, because its bench runs only under
`make imd3`. Its recorded table, Two-tone intermodulation, gives -36.9 dBc at
tt and -31.4 dBc at worst (ss_hot_lowrc) against -40 dBc with the tones
10 MHz apart, on transistors with the extracted core, so it is met at ff_cold
alone. The two third-order products differ by 0.1-2.6 dB at that spacing,
against up to 5.2 dB before the loop moved onto the rail's copy. That record
was made on the rail-copy revision and has not been rerun with the slow gear.

Main curves
-----------

Every curve below is drawn by scripts/datasheet_plots.py from the run folders
of the same `signoff run signoff/khumbu.toml` (schematic with the extracted
core, or the model where marked). Each picture names its run in its footnote.

.. image:: datasheet/gain_am_pm.png

Gain and AM-PM against output power at 2.5 GHz, from the stepped drive of
compress. The class-AB gain first dips, by up to 0.8 dB at ss_cold, then
expands before it compresses. The phase leads by a few degrees near the
expansion peak and then lags, by up to 28 deg at ff_cold by OP1dB.

.. image:: datasheet/band_op1db.png

OP1dB across the band, from compress at 2.5 GHz and its runs at 2.496, 2.6 and
2.69 GHz in make crossings (steps on whole carrier periods), which the picture
names in its footnote. The line marks the 14 dBm design target. OP1dB falls
toward the upper edge, where the class-AB gain expansion weakens.

.. image:: datasheet/s21_s11.png

S21 from the differential input to rf_out and the differential S11 from 0.1 to
10 GHz, band shaded.

.. image:: datasheet/stability.png

Rollett K and B1 in differential and common mode. At each frequency every
curve is the lesser of two sweeps, one through the bench's 0.5 ohm and 0.5 nH
supply leads and one with stiff supplies. The common-mode pair is also the
lesser of the rf_out two-port and a second instance with its ports on the
drains, because the lattice is open to common mode. The least K is 240
differential and 7.98 common mode (ff_cold), and the least B1 0.066
(ss_hot_lowrc). The cascode gate bypass in the core returns to vss through a
16 ohm poly resistor, which damps its resonance with the core's ground return
near 8.5 GHz; without it K fell below 1 at the cold corners (note on the
cascode bypass resonance). The drain ports alone, with the balun removed, are
not unconditionally stable: their differential |S22| passes 1 from 7.1-7.9 GHz
upward and reaches 1.04-1.06 near 8.9-9.4 GHz (the sparam bench's drain-port
instance, signoff run), so the core is specified with its own output network
only.

.. image:: datasheet/bias_loop.png

Gain and phase of the replica loop, broken at the replica drain by a Tian
probe.

.. image:: datasheet/startup.png

Start-up from en: the rail and the power-stage current. The current settles
within 5 % of final in 0.30-0.73 us.

.. image:: datasheet/constellation.png

The seeded 64-QAM OFDM record through the behavioural model at its worst
corner, +5 dBm average output.

.. image:: khumbu_pa_core.png

The drawn power core, 295.9 x 44.7 um.

OFDM burst on the transistors
-----------------------------

The model bench drives a 2.6 us burst of the seeded OFDM record through the
transistors at +5 dBm average output: I and Q on the 2.5 GHz carrier, a
200 ns raised-cosine ramp-in, 400 ns to settle, then 2 us measured. The
estimator takes the complex envelopes of the source and of rf_out, removes
one complex gain and one delay, and gives the EVM in the occupied
subcarriers (+-9.19 MHz). It removes no other linear channel, so the gain's
tilt across the band counts as error. Compress's table and the fitted model
are played on the same source envelope and judged the same way.

.. list-table:: Burst at +5 dBm (signoff run of signoff/khumbu.toml, schematic with extracted core; table and model columns played on the burst's source)
   :header-rows: 1

   * - Corner
     - Transistors (dB)
     - Table (dB)
     - Model (dB)
     - Tilt (dB)
     - Rail ripple (mV)
     - vcas ripple (mV)
     - vdd, vdd_pa power (mW)
   * - tt
     - -36.75
     - -39.39
     - -39.48
     - 0.28
     - 12.7
     - 0.41
     - 19.1, 53.5
   * - ss_hot
     - -33.58
     - -34.45
     - -34.42
     - 0.24
     - 22.6
     - 1.23
     - 16.6, 48.9
   * - ss_cold
     - -34.21
     - -34.92
     - -34.92
     - 0.20
     - 13.0
     - 0.64
     - 17.7, 48.3
   * - ss_hot_lowrc
     - -32.35
     - -33.67
     - -33.68
     - 0.37
     - 17.2
     - 0.76
     - 18.2, 48.4
   * - ff_cold
     - -37.81
     - -44.87
     - -44.87
     - 0.34
     - 8.5
     - 0.42
     - 21.8, 58.3

The transistors meet -31 dB at every corner. At ss_hot and ss_cold they lie
within 0.87 dB of the table, so what is left of the envelope-rate memory is
small, and 1.32 dB at ss_hot_lowrc. At tt and ff_cold the table on this window
lies near or below the burst's linear floor (-42.9 dB at tt and
-39.0 dB at ff_cold with the same burst 20 dB lower, burst_floor, make
crossings), and the transistors cannot come within 1 dB of it without a
flatter gain across the band. The ripple is the peak-to-peak of each node
below 60 MHz over the window. The burst starts from the settled slow gear of
the bias loop.

The bias nodes are held as follows, in the enabled idle state with the loop
in its slow gear (loop bench, signoff run). The rail's impedance is 58-97 ohm
and varies by 1.05-1.45 dB from 0.1 to 40 MHz. vcas is 40-57 ohm, flat.

Behavioural model
-----------------

model/khumbu_pa.va is a memoryless complex-envelope block, compiled by OpenVAF
(`make model`). Its inputs are I and Q of the differential source EMF and its
outputs I and Q of the voltage at rf_out, both in peak volts. With A the input
amplitude, the output amplitude and phase are

.. math::

   |y| = g_0 A \, k(A) \left(1 - \mathrm{dip} \frac{A^2}{A^2 + a_\mathrm{dip}^2}
         + \mathrm{expand} \frac{A^2}{A^2 + a_\mathrm{expand}^2}\right),
   \qquad k(A) = \left(1 + (A / a_\mathrm{sat})^{2p}\right)^{-1/2p}

.. math::

   \varphi = \mathrm{lead} \, (A / a_\mathrm{sat})^2 \, k(A)^2
           - \mathrm{lag} \frac{A^4}{A^4 + a_\mathrm{lag}^4}

The dip term is the early compression of a class-AB pair at small drive, the
expansion term the gain that rises as the conduction angle narrows, and k the
Rapp knee of the drain swing. The phase lead grows with drive power and levels
off in compression, and the lag sets in near the knee.

The model bench fits these ten parameters at each corner to that corner's own
compress run on the transistors. The fit weighs the complex gain over the OFDM
record's envelope at +5 dBm average output and holds the gain in dB on every
step up to two past the 1-dB step. The same stepped drive then runs through
the compiled model in ngspice for OP1dB, and the OFDM record (2048-point FFT
at 22.4 MHz, 1681 used subcarriers, 1/8 cyclic prefix, four symbols, four
times oversampled) runs through it as PWL I and Q for EVM.

.. list-table:: Model against transistors (signoff run of signoff/khumbu.toml, model and schematic with extracted core)
   :header-rows: 1

   * - Corner
     - OP1dB transistors (dBm)
     - OP1dB model (dBm)
     - Model EVM (dB)
     - Table EVM of compress (dB)
   * - tt
     - 18.26
     - 18.26
     - -33.88
     - -33.89
   * - ss_hot
     - 16.33
     - 16.33
     - -32.17
     - -32.24
   * - ss_cold
     - 18.15
     - 18.14
     - -33.47
     - -33.63
   * - ss_hot_lowrc
     - 16.71
     - 16.71
     - -30.29
     - -30.35
   * - ff_cold
     - 19.69
     - 19.66
     - -35.64
     - -35.69

The model's EVM agrees with the table EVM of compress within 0.16 dB at every
corner, and its OP1dB with the transistors' within 0.03 dB. The worst corner
is ss_hot_lowrc, with 2.29 dB of margin under the -28 dB limit. At ff_cold the
dip term sits on its upper bound of 0.9, where it and the expansion term
nearly cancel. Neither the OP1dB nor the EVM agreement suffers there.

The model has no memory. The burst above checks it on the transistors: on
the same window the model's EVM follows the table's within 0.09 dB, and the
transistors' lies 0.71-1.32 dB above it at ss_hot, ss_cold and ss_hot_lowrc
(model_burst_error_db).

The planted fault varactor_tap takes the AM-PM varactors' channel bias from the
wrong tap of its divider. The model EVM then reads -21.4 to -26.3 dB and the
evm row fails, as the sign-off's fault check shows.

Enable, supplies and sequencing
-------------------------------

With en low the IP draws 40-43 uA from vdd and 74-83 uA from vdd_pa at the five
corners (idle, signoff run), which matters in the receive slots of a TDD
frame. The vdd_pa figure includes 20 uA that the vcas follower keeps while
disabled. At fast devices and 85 C the vdd current rises to 279-337 uA
(ff_hot_low and ff_hot_high, idle, make crossings).

The bias loop runs fast from the qualified enable, with a crossover of
2.3-3.2 MHz, and its timer shifts it to a slow gear 0.79-1.42 us after en
(idle shift_us), with a crossover of 0.34-0.83 kHz (loop bench, signoff run).
The shift moves the quiescent current by -0.16 to -0.04 %, and over the 5 ms after
it at 85 C the current moves by -0.56 to +0.61 % (idle, signoff run). Drive should
start at least 1.5 us after en. Drive that arrives before the shift is taken
by the fast gear as a lower rail: at tt a -4 dBm tone across the shift left
the quiescent current at 12.2 mA against 4.9 mA once it stopped, and the slow
gear returns it over about a millisecond (note on quiescent accuracy under
mismatch).

When en rises, the pass device's gate is preset to the bias of a
diode-connected copy, so the rail does not overshoot. The en pin reaches the
bias cell and the regulator only once vcas has been valid for 1-3 us
(khumbu_enable), so en may be tied high while the supplies ramp, in any order.
khumbu_hold then keeps the loop in its fast gear until both supplies have
stopped rising, and shifts it some 0.2-0.8 ms after they stop; while disabled
it holds the driver gate line near its threshold, so that a power-up starts
from where an en edge does. With vdd_pa 5 us ahead of vdd, vdd 5 us ahead of
vdd_pa (both in 2 us), or both together in 2 us or 100 us, the rail peaks at
most 50 mV over its final value and the vdd_pa current at most 1.82 times its
final value (ff_hot_high), 1.66 times at ff_cold (sequence bench, make
crossings, extracted core). The 100 us ramp runs on past the gear shift and
ends within 0.6 % of the 2 us orders' final current at every corner and
crossing. The LVT gate peaks at 0.73 V, the LVT drain at 1.60 V and the
cascode drain to gate at 3.46 V over every order and crossing. By its
coupling against its sink the hold should cover ramps of up to about 0.2 ms,
an estimate, since the slowest ramp run is 100 us; where a supply ramps more
slowly, en should rise only once it has settled, because the slow gear
follows vdd (below). A late vdd_pa alone, ramped over 100 us 0.7 ms after
vdd, also holds the gear until vref has settled (scratch runs at tt, ss_cold
and ff_hot_high, note on supply sequencing).

In the slow gear the quiescent current follows vdd through the pass device's
output conductance: a 50 mV step of vdd moves it by 12.3-18.1 % 10 us after
the step and by 1.0-4.5 % after 0.5 ms (supply_step bench, make crossings),
against the 5 % budget for a burst. vdd should be held steady through a burst.

Changes from the 0.18 um original
---------------------------------

The design follows the transmitter amplifier of the CMOS power amplifier and
transmitter front-end thesis (section 4.2.2), with three changes.

- Thin-oxide LVT power devices under 5 V cascodes. SKY130's thin oxide stands
  1.8 V while the drains swing past 5 V at Psat. The 1 mm LVT common-source
  devices give the transconductance, and nfet_g5v0d10v5 cascodes of 1 mm take
  the swing. The cascode drain-to-gate peak is 4.91 V at ff_cold against its
  5.5 V rating, held down by 5 GHz traps on the drains.
- A closed replica loop in place of the open-loop gate-control buffer. The
  regulator copies the power devices' drain level onto a replica inside its
  loop, so the quiescent current holds at 5.06-5.10 mA a side over the five
  corners instead of following the LVT threshold. Once settled the loop
  shifts to a slow gear, so that it does not undo the rail's droop under
  drive.
- Balun inductors with a Q of 8. The PDK has no inductor model, so every
  inductor is ideal L with a series resistance of omega L / 8 at 2.5 GHz. The
  lattice and the load it presents were chosen by load-pull through the real
  feed inductors and the extracted core, and the output network loses about
  1.84 dB at tt.

Open items
----------

- Under 20 mismatch samples at tt the quiescent current settles within 5 % of
  its settled value 0.37-3.0 us after en, and 9 samples take longer than the
  locked 1 us (row settle_mismatch, signoff run), because the fast gear's
  first stages carry offsets of their own and the current steps at the shift.
- The drawn driver, with its own configuration and row, is not built yet.
- Under mismatch the slow stage's offset differs from the fast stage's, so
  the quiescent current moves from the fast gear's value to the slow gear's
  over the first millisecond after the shift, by -11.4 to +8.1 % at tt (make
  mismatch), against the 5 % budget for a burst.
- On the burst, the transistors lie 2.6 and 7.1 dB above the table at tt and
  ff_cold, where the linear floor of the band's gain tilt sets them, and
  1.32 dB at ss_hot_lowrc, against a design target of 1 dB.
- The rail's impedance varies by 1.05-1.45 dB from 0.1 to 40 MHz.
- OP1dB falls to 13.95 dBm at 2.69 GHz and ss_hot, against a design target
  of 14 dBm across the band.
- Two-tone IMD3 misses its stretch limit at four corners, and the IM3
  asymmetry reaches 2.8 dB against a design target of 1 dB (rail-copy
  revision, not rerun).
- AM-PM reaches 5.1-27.6 deg up to OP1dB against a design target of 8 deg, and
  the table EVM of compress is -30.35 dB at ss_hot_lowrc against -31 dB.
- The driver's drain trough falls under its Vdsat at the OP1dB step at four
  corners, so the driver sets the 1-dB point.
- The rail droops 31-67 mV by the OP1dB step against the old target of 5 mV,
  now by design.
- The bias loop's fast gear crosses over at 2.31 MHz at ss_hot against
  2.5-5 MHz (2.69-3.24 MHz at the other corners).
- After a power-up the supply hold's node peaks at 2.04-2.06 V, 0.42-0.44 V
  over a 1.62 V vdd, over the 1.8 V devices' rating for the hold's
  0.2-0.8 ms (scratch runs, note on supply sequencing).
- At each enable the regulator's preset node vcs rises above vdd for a few
  nanoseconds before its sink conducts, so xmc and xmsr stand over the 1.8 V
  devices' rating at ff_cold and ss_cold.
- In the slow gear the rail follows vdd through the pass device's output
  conductance: a 50 mV step of vdd moves the vdd_pa current by 12.3-18.1 %
  10 us after it and still 1.0-4.5 % after 0.5 ms (supply_step bench, make
  crossings), against the 5 % budget for a burst.

signoff/pending lists these with their figures.
