khumbu-driver datasheet
=======================

khumbu-driver is a differential class-AB power-amplifier driver for the
2.496-2.69 GHz band of a TDD OFDM transmitter on SKY130. It takes a 100 ohm
differential input from the modulator and delivers +15.9 dBm or more output
1-dB compression into a single-ended 50 ohm load at every corner.

A differential LVT common-source driver feeds a cascode power stage through a
DC-coupled interstage. The driver drains are the power-stage gates, so the
driver rail at the centre tap of the driver's load inductor is the power-stage
gate bias. A regulator holds that rail with a replica of one power device in
its loop, which keeps the power-stage quiescent current at a fixed multiple of
the reference current. An LC lattice balun combines the two drains into
rf_out.

::

             vdd 1.62-1.98 V                                      vdd_pa 3.0-3.6 V
                  |                                                      |
  iref --> [khumbu_bias: mirror, vbd, vcas, vref follower] --- vcas ---+ |
                  | irep          | vref                               | |
                  v               v                                    v v
           replica drain --> [khumbu_regulator: OTA, pass, rail load] --> vrail
                  ^                                             | centre tap
                  | gsense                                      v
  rf_inp --> [khumbu_driver: L-match, shunt R, LVT pair, varactors, CT load] --> gp/gn
  rf_inn -->                                                                       |
                               [khumbu_pa_core, drawn: LVT CS, 5 V cascode, replica] --> dp/dn
                                                                                   |
  en --> bias and regulator       [khumbu_output: feed L, 5 GHz traps, lattice balun] --> rf_out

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
     - transmit enable, high active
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
passives are recorded in Crossings and supply sequences (`make crossings`).

Results
-------

The table below gives every row of the specification at every corner. It is
generated from the values tables of the last `signoff run` of each
configuration (`make datasheet`). In those runs the power core is the merged
extraction of its drawn layout, capacitance only, and the other blocks are
schematics with their estimated route loads. The source column calls this
"schematic, extracted core". Rows from the behavioural model say "model". The
drawn core's own row is simulated finger by finger from its extraction and
says "extracted layout". The mismatch rows are run at tt with 20 fixed-seed
samples.

.. include:: datasheet/results.rst

The stretch row imd3 is not in these runs, because its bench runs only under
`make imd3`. Its recorded table, Two-tone intermodulation, gives
-36.2 dBc at tt and -30.4 dBc at worst (ss_hot) against -40 dBc, on
transistors with the extracted core, so it is missed at every corner. The
upper third-order product is up to 5.2 dB stronger than the lower one. That
asymmetry is the envelope-rate memory of the driver rail, which the
memoryless model leaves out.

Main curves
-----------

Every curve below is drawn by scripts/datasheet_plots.py from the run folders
of the same `signoff run signoff/khumbu.toml` (schematic with the extracted
core, or the model where marked). Each picture names its run in its footnote.

.. image:: datasheet/gain_am_pm.png

Gain and AM-PM against output power at 2.5 GHz, from the stepped drive of
compress. The class-AB gain first dips by up to 0.5 dB, then expands by
0.2-1.2 dB before it compresses. The phase leads by 1.4-6.7 deg near the
expansion peak and then lags.

.. image:: datasheet/band_op1db.png

OP1dB across the band, from compress at 2.5 GHz and its runs at 2.496, 2.6 and
2.69 GHz in make crossings (steps on whole carrier periods), which the picture
names in its footnote. The line marks the 14 dBm design target. OP1dB falls
toward the upper edge, where the class-AB gain expansion weakens.

.. image:: datasheet/s21_s11.png

S21 from the differential input to rf_out and the differential S11 from 0.1 to
10 GHz, band shaded.

.. image:: datasheet/stability.png

Rollett K and B1 in differential and common mode. The common-mode pair is the
lesser of the rf_out two-port and a second instance with its ports on the
drains, because the lattice is open to common mode.

.. image:: datasheet/bias_loop.png

Gain and phase of the replica loop, broken at the replica drain by a Tian
probe.

.. image:: datasheet/startup.png

Start-up from en: the rail and the power-stage current. The current settles
within 5 % of final in 0.32-0.64 us.

.. image:: datasheet/constellation.png

The seeded 64-QAM OFDM record through the behavioural model at its worst
corner, +5 dBm average output.

.. image:: khumbu_pa_core.png

The drawn power core, 295.9 x 44.7 um.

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
     - 18.06
     - 18.07
     - -31.89
     - -31.93
   * - ss_hot
     - 15.90
     - 15.90
     - -30.55
     - -30.61
   * - ss_cold
     - 17.92
     - 17.92
     - -33.91
     - -33.99
   * - ss_hot_lowrc
     - 16.54
     - 16.54
     - -28.34
     - -28.40
   * - ff_cold
     - 19.55
     - 19.54
     - -34.47
     - -34.49

The model's EVM agrees with the table EVM of compress within 0.08 dB at every
corner, and its OP1dB with the transistors' within 0.01 dB. The worst corner
is ss_hot_lowrc, with 0.34 dB of margin under the -28 dB limit. At ff_cold the
dip term sits on its upper bound of 0.9, where it and the expansion term
nearly cancel. Neither the OP1dB nor the EVM agreement suffers there.

The model has no memory. The driver rail drifts by 29-67 mV over the steps of
compress, so OP1dB reads 0.4-0.9 dB higher with 32 ns steps than with 8 ns,
and the two-tone products differ by up to 5.2 dB. The EVM of a real OFDM burst
can therefore differ from the model's by an amount that these two records
bound but do not give.

The planted fault varactor_tap takes the AM-PM varactors' channel bias from the
wrong tap of its divider. The model EVM then reads -21.4 to -26.3 dB and the
evm row fails, as the sign-off's fault check shows.

Enable, supplies and sequencing
-------------------------------

With en low the IP draws 39-42 uA from vdd and 50-59 uA from vdd_pa at the five
corners, which matters in the receive slots of a TDD frame. At fast devices,
85 C and 1.62-1.98 V the vdd current rises to 250-300 uA (idle, make
crossings).

When en rises, the pass device's gate is preset to the bias of a
diode-connected copy, so the rail does not overshoot. The en pin reaches the
bias cell and the regulator only once vcas has been valid for 1-3 us
(khumbu_enable), so en may be tied high while the supplies ramp, in any order.
With vdd_pa 5 us ahead of vdd, vdd 5 us ahead of vdd_pa (both in 2 us), or
both together in 2 us or 100 us, the rail peaks at most 12 mV over its final
0.61-0.71 V and the vdd_pa current at most 1.03 times its final 10.5-10.6 mA at
the five corners. The LVT drain peaks at 1.50 V and the cascode drain to gate
at 3.15 V (sequence bench, make crossings' configuration, extracted core).

Changes from the 0.18 um original
---------------------------------

The design follows the transmitter amplifier of the CMOS power amplifier and
transmitter front-end thesis (section 4.2.2), with three changes.

- Thin-oxide LVT power devices under 5 V cascodes. SKY130's thin oxide stands
  1.8 V while the drains swing past 5 V at Psat. The 1 mm LVT common-source
  devices give the transconductance, and nfet_g5v0d10v5 cascodes of 1 mm take
  the swing. The cascode drain-to-gate peak is 4.93 V at ff_cold against its
  5.5 V rating, held down by 5 GHz traps on the drains.
- A closed replica loop in place of the open-loop gate-control buffer. The
  regulator copies the power devices' drain level onto a replica inside its
  loop, so the quiescent current holds at 5.05-5.11 mA a side over the five
  corners instead of following the LVT threshold.
- Balun inductors with a Q of 8. The PDK has no inductor model, so every
  inductor is ideal L with a series resistance of omega L / 8 at 2.5 GHz. The
  lattice and the load it presents were chosen by load-pull through the real
  feed inductors and the extracted core, and the output network loses about
  1.84 dB at tt.

Open items
----------

- AM-PM reaches 6.6-25 deg up to OP1dB against a design target of 8 deg, and
  the table EVM of compress is -28.4 to -34.5 dB against a target of -31 dB.
- The driver's drain trough reaches its Vdsat at the OP1dB step, so the driver
  sets the 1-dB point.
- The rail drifts 29-67 mV by the OP1dB step against a target of 5 mV.
- The bias loop crosses over at 1.96-2.67 MHz against 2.5-5 MHz.
- Two-tone IMD3 misses its stretch limit at every corner.

signoff/pending lists these with their figures.
