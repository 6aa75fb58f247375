Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases by hand and reported only faults they could
show. Each serious finding was fixed in the plan before the first circuit. A
second reading of the plan against the specification added the cases marked
C. The table keeps each finding with the test or run that covers it in this
project. A run named "signoff run" is the sign-off of signoff/khumbu.toml at
the five corners of the locked limits, with the drawn core's merged
extraction in every whole-amplifier bench. "make crossings" is the recorded
run in doc/crossings.rst.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Replica loop at ss_cold: 30-60 dB of gain outside the OTA forces a
       kHz OTA that cannot slew, or leaves several poles under crossover.
     - serious
     - Rail load resistor, replica-drain resistor to vref, degenerated pass
       device, so the Miller pole is the only low pole.
     - loop.pm_deg (70.8 deg or more) and idle.settle_us (0.62 us or less) at
       every corner in the signoff run. Crossover is 2.0-2.8 MHz, under its
       2.5 MHz target at tt and ss_hot, and is listed.
   * - R2
     - Enable at ff_cold: the pass gate starts at vdd, the OTA saturates and
       the rail slews to vdd, so the power stage draws about 0.4 A.
     - serious
     - Pass gate preset to a diode-connected copy at enable, rail clamp
       while disabled.
     - idle prints rail_peak_mv (3 mV or less), gate_peak_v (0.71 V or less)
       and spike_ratio (1.03 or less) at every corner.
   * - R3
     - Quiescent current 35-45 % below its ratio at ss_cold from the
       inductor DC drop, vref tied to vdd_pa and the mirror's compliance.
     - serious
     - Replica gate from gsense, vref from a g5v0d10v5 follower on vcas,
       vcas from the reference current.
     - idle.ratio_error_pct (stretch row, mismatch) and gate_offset_mv at
       every corner.
   * - R4
     - OP1dB at ss_hot near 13.2 dBm with a 200 ohm load and a 0.5 mm
       cascode.
     - serious
     - Load from a load-pull at ss_hot and tt through the real feed, 1 mm
       cascodes. The lattice presents 89 + j76 ohm against an optimum of
       90 + j60 ohm at 5 mA a side, within 0.2 dB.
     - compress.op1db_dbm at every corner; make loadpull, recorded in
       doc/loadpull.
   * - R5
     - Common-mode K and B1 at rf_out pass whatever the power stage does,
       because the lattice is open to common mode.
     - serious
     - Second instance in the sparam bench with ports at the inputs and the
       drains, balun removed.
     - sparam.k_cc_min and b1_cc_min at every corner.
   * - R6
     - Common-mode oscillation of the cascode gate near 10 GHz at ff_cold
       with no vcas bypass.
     - serious
     - vcas MIM bypass in the core, rail capacitor at the centre tap, route
       R, L and C on vcas, vrail and the core ground.
     - sparam common-mode rows and chain at ff_cold.
   * - R7
     - Rail drift of 16-80 mV over a few 8 ns steps near OP1dB.
     - serious
     - Rail stiffened by its load, local centre-tap capacitor, drift printed.
     - compress.rail_drift_mv at every corner: 24-29 mV, over the 5 mV target,
       listed. The driver DC current rises with drive faster than the loop
       follows, so the 250 ohm rail load alone holds the rail over those
       steps. The 32 ns step run at ss_hot has not been made yet.
   * - R8
     - A sweep set from tt ends short of compression at ss_hot, and a failed
       measure prints a false OP1dB.
     - serious
     - One sweep from -30 to +8 dBm at every corner; the post script fails
       when the gain never drops 1 dB or the first three steps differ by more
       than 0.1 dB.
     - compress at every corner; tests/test_compress.py and
       tests/test_post.py (a sweep ending at 0.6 dB must fail).
   * - R9
     - A Q-4 series-resonant input overdrives the driver and leaves 50 dB of
       chain gain.
     - serious
     - Input network loaded by a poly shunt resistor that sets the gain near
       25 dB.
     - compress prints driver_vgs_amp_mv and gate_amp_mv; sparam s21, k_dd
       and k_cc at every corner.
   * - C1
     - The OP1dB gate swing (0.45 V in the plan's budget) does not fit between
       a 0.35 V rail and the driver's Vdsat at ss_hot, so the driver clips
       before 14 dBm.
     - serious
     - Partly holds. See the note below the table.
     - compress prints trough_driver_drain_v, driver_vdsat_v, gate_amp_mv and
       op1db_dbm at every corner; listed as driver_headroom in
       signoff/pending.

The rail does not sit at 0.35 V in this design. The replica loop holds it at
0.62-0.72 V over the four corners, and the power-stage gate swing at OP1dB is
0.36-0.44 V. Raising the quiescent current, as the case suggests, lowered OP1dB
instead (13.7 dBm at 12 mA a side at tt), because the LVT transconductance
already flattens there. The power stage therefore runs at 5 mA a side, where
class-AB expansion offsets its compression, and the driver was widened to
240 um to lower its Vdsat. OP1dB is 15.8 dBm or more at every corner (signoff
run, schematic). The mechanism of the case is real, however. At the OP1dB step
the driver drain trough (0.11-0.27 V) reaches the driver's Vdsat (0.08-0.14 V),
and the driver, not the power stage, sets the 1-dB point. The rail drift of
24-29 mV by that step takes part of the headroom. This stays listed until the
rail is stiffer or the swing smaller.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Case and fix
     - Covered by
   * - M1
     - vrail binds low at ss_hot and fast-hot, not ff_cold. Table corrected.
     - Crossing runs outside CI, not made yet.
   * - M2
     - LVT drain with the cascode off is worst at fast, 85 C, 3.6 V.
     - Crossing runs outside CI, not made yet.
   * - M3
     - op1db_error_db absolute and settle_us in us.
     - The model bench is not built yet; idle prints settle_us in us.
   * - M4
     - Fault reruns and the drawn core were missing from the CPU budget.
     - Benches kept short (chain about 20 s a corner here).
   * - M5
     - Chain drive lowered to -20 dBm and not compared with S21.
     - bench/chain.spice.
   * - M6
     - OFDM record oversampled four times by zero-padding.
     - khumbu/ofdm.py with tests/test_ofdm.py; the model bench is not built.
   * - M7
     - AM-AM with an expansion term.
     - Model not built yet.
   * - M8
     - Replica of at least 10 fingers.
     - khumbu_pa_core: 10 fingers of 4 um.
   * - M9
     - Feed-inductor current in the PAE budget.
     - compress.pae_pct counts both supplies through the real feed.
   * - M10
     - iref from a 20 uA sink with 10 Mohm.
     - Every whole-amplifier bench.
