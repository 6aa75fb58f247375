vref followed the poly corner
=============================

The replica loop copies vref onto the LVT drains of the power stage. vref is a
g5v0d10v5 follower on vcas at the cascodes' current density, so it sits one
cascode Vgs under vcas, and vcas is built from the reference current. At
ss_hot_lowrc (ss, 1.62 V, 85 C, vdd_pa 3.0 V, poly and MIM low) the compress
bench gave an OP1dB of 13.53 dBm with a drain swing of 1.78 V, and the loop
bench stopped on its own phase guard (-155 deg at 1 kHz, crossover 8.3 MHz,
24 deg of margin), both on the schematic.

Cause
-----
vcas was one cascode Vgs over 30 uA in a 30 kohm res_high_po. The reference
current is fixed, so vref moved with the poly sheet resistance: 0.83 V at
ss_hot but 0.63 V at ss_hot_lowrc. With the lower vref the LVT drains reached
their Vdsat at the current peak, and the OTA input pair took its tails into
triode, where they shunt the degeneration resistor (see the note on the OTA
tails).

Fix
---
The resistor is replaced by a diode-connected nfet_01v8 (6/2 um) at 30 uA.
At 10 uA a square it sits near its zero-temperature-coefficient point, so its
Vgs stays within 0.82-0.89 V over process and -40 to 85 C and has no poly
term. vcas still comes from the reference current, so vref does not follow
vdd_pa. The loop bench now prints the OTA tail voltage and two headroom
margins, each Vds over Vdsat: the lower OTA tail (tail_margin_v) and the
replica mirror's output cascode (mirror_margin_v, which must exceed 0.1 V so
that rep can rise 0.1 V over vref).

Results from the loop, idle and compress benches on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - vref (V)
     - pm_deg
     - Crossover (MHz)
     - tail_margin_v
     - mirror_margin_v
     - lvt_drain_off_v
     - op1db_dbm
   * - tt
     - 0.864
     - 72.7
     - 2.14
     - 0.187
     - 0.423
     - 1.468
     - 17.53
   * - ss_hot
     - 0.836
     - 72.9
     - 1.96
     - 0.150
     - 0.208
     - 1.469
     - 16.00
   * - ss_cold
     - 0.867
     - 73.9
     - 2.48
     - 0.151
     - 0.270
     - 1.548
     - 17.45
   * - ss_hot_lowrc
     - 0.837
     - 66.4
     - 2.67
     - 0.150
     - 0.267
     - 1.469
     - 15.92
   * - ff_cold
     - 0.868
     - 73.0
     - 2.47
     - 0.201
     - 0.668
     - 1.438
     - 17.93
   * - ss_cold_high (ss, 1.98 V, -40 C, 3.6 V, low)
     - 0.897
     - 69.0
     - 3.56
     - 0.180
     - 0.656
     - 1.578
     - 18.07
   * - ss_cold_low (ss, 1.62 V, -40 C, 3.0 V, low)
     - 0.867
     - 66.3
     - 3.43
     - 0.151
     - 0.328
     - 1.548
     - 17.52

Over mismatch at tt (20 samples) the vref spread fell from 50 mV to 14 mV
sigma, because a diode's Vgs moves far less than I R with the mirror's current
error. The LVT drain's least value in the OP1dB step of compress is
0.13-0.21 V at the five corners (0.135 V before at ss_hot_lowrc, at 2.4 dB
less power).

With vref held, the cascode drain-to-gate peak at Psat rose where the low RC
corner used to pull vref down: 5.64 V at ff_cold (5.50 V before) and 5.53 V
at ss_cold_high, against the 5.5 V rating. A smaller diode current density
that lowers vref everywhere trades it for OP1dB at ss_hot_lowrc (5.49 V and
14.25 dBm with a 24 um diode), so we left the bias at the zero-TC point. The
peak was then taken down at the drains instead, by the second-harmonic traps
in khumbu_output (4.95 V at ff_cold in the compress bench, extracted core).
