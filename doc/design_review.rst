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
     - loop.pm_deg (53.3 deg or more in the fast gear) and idle.settle_us
       (0.73 us or less) at every corner in the signoff run. The fast gear
       crosses over at 2.31-3.24 MHz, under its 2.5 MHz target at ss_hot,
       which is listed.
   * - R2
     - Enable at ff_cold: the pass gate starts at vdd, the OTA saturates and
       the rail slews to vdd, so the power stage draws about 0.4 A.
     - serious
     - Pass gate preset to a diode-connected copy at enable, rail clamp
       while disabled.
     - idle prints rail_peak_mv, gate_peak_v and spike_ratio at every corner
       (signoff run: rail 14 mV over final or less, 0.72 V or less, 1.26 or
       less) and at the crossings
       (make crossings).
   * - R3
     - Quiescent current 35-45 % below its ratio at ss_cold from the
       inductor DC drop, vref tied to vdd_pa and the mirror's compliance.
     - serious
     - Replica gate from gsense, vref from a g5v0d10v5 follower on vcas,
       vcas from the reference current.
     - idle.ratio_error_pct (stretch row, mismatch) and gate_offset_mv at
       every corner. The rail's copy (V1) took the ratio's 3 sigma to 53 %;
       with the replica on the power gates again (M1) it is -12.5 to
       +12.1 % over 20 mismatch samples at tt (signoff run), against the
       design target of 15 %.
   * - R4
     - OP1dB at ss_hot near 13.2 dBm with a 200 ohm load and a 0.5 mm
       cascode.
     - serious
     - Load from a load-pull at ss_hot and tt through the real feed, 1 mm
       cascodes. The lattice presents 90 + j74 ohm at tt (balun bench)
       against an optimum of 100 + j45 ohm with the extracted core and the
       drain traps.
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
     - compress.rail_drift_mv at every corner: 30-66 mV, over the 5 mV
       target, listed. Since V1 the droop is deliberate and flat: the loop
       no longer sees it, so it no longer depends on the step length.
       compress_32ns against compress at the five corners (make crossings)
       measures what is left, and the burst in the model bench and make
       imd3's asymmetry at three spacings bound the memory.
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
     - compress prints trough_driver_drain_v, driver_vdsat_trough_v (V3),
       driver_headroom_v, gate_amp_mv and op1db_dbm at every corner; listed
       as driver_headroom in signoff/pending.

The rail does not sit at 0.35 V in this design. The replica loop holds it at
0.61-0.71 V over the five corners, and the power-stage gate swing at OP1dB is
0.46-0.51 V (signoff run of the previous revision, extracted core). Raising the quiescent current, as the case suggests, lowered OP1dB
instead (13.7 dBm at 12 mA a side at tt), because the LVT transconductance
already flattens there. The power stage therefore runs at 5 mA a side, where
class-AB expansion offsets its compression, and the driver was widened to
240 um to lower its Vdsat. OP1dB is 16.3 dBm or more at every corner (signoff
run, extracted core). The mechanism of the case is real, however. Read at its
own trough (V3), the driver drain falls 0.04-0.11 V under the driver's Vdsat
there (0.10-0.19 V) at every corner but ss_cold, and the driver, not the
power stage, sets the 1-dB point. The rail's droop of 30-66 mV by that step
takes part of the headroom. This stays listed until the swing is smaller.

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
     - make crossings: vrail 0.54 V at ff, 85 C, against 0.61-0.71 V at the
       five corners.
   * - M2
     - LVT drain with the cascode off is worst at fast, 85 C, 3.6 V.
     - make crossings: lvt_drain_off_v 1.37 V at ff, 85 C, 3.6 V, and at
       most 1.58 V at any crossing (ss, 1.98 V, -40 C, 3.6 V, low RC).
   * - M3
     - op1db_error_db absolute and settle_us in us.
     - The model bench prints op1db_error_db as an absolute value; idle
       prints settle_us in us (signoff run).
   * - M4
     - Fault reruns and the drawn core were missing from the CPU budget.
     - Benches kept short (chain about 20 s a corner here). The drawn
       core's own sign-off runs its finger-by-finger extraction at five
       corners (about 4.5 minutes a corner); CI time is in the README.
   * - M5
     - Chain drive lowered to -20 dBm and not compared with S21.
     - bench/chain.spice.
   * - M6
     - OFDM record oversampled four times by zero-padding.
     - khumbu/ofdm.py with tests/test_ofdm.py; the model bench runs the
       oversampled record through the compiled model at every corner
       (signoff run).
   * - M7
     - AM-AM with an expansion term.
     - model/khumbu_pa.va: an early class-AB dip and a gain expansion under
       a Rapp knee. OP1dB agrees with the transistors within 0.03 dB at
       every corner (model.op1db_error_db, signoff run); the fit recovers a
       constructed table's coefficients in tests/test_model.py.
   * - M8
     - Replica of at least 10 fingers.
     - khumbu_pa_core: 10 fingers of 4 um.
   * - M9
     - Feed-inductor current in the PAE budget.
     - compress.pae_pct counts both supplies through the real feed.
   * - M10
     - iref from a 20 uA sink with 10 Mohm.
     - Every whole-amplifier bench.

Review of the first whole circuit
---------------------------------

The first whole circuit was read netlist by netlist, its sign-off was
repeated, and its benches were run at the crossings and two supply sequences.
A second reading of the plan for the drawn core added the cases D and d.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - AM-PM at OP1dB of 15-19 deg at every corner, and a compress-table
       EVM of -24.6 dB at ss_hot, set by AM-PM.
     - serious
     - The power gates' first-harmonic capacitance falls with drive
       (D2). An AC-coupled anti-parallel pair of LVT MOS capacitors across
       the driver outputs gains capacitance with the swing and cancels
       part of it, and the interstage is retuned around it.
     - compress prints am_pm_deg, am_pm_max_deg and table_evm_db at every
       corner (signoff run); khumbu/linearity.py with
       tests/test_linearity.py. The targets are missed and listed:
       am_pm_max_deg 5.1-27.6 deg and table_evm_db -30.35 to -35.69 dB at
       the five corners, with the attempts in doc/notes/am-pm-interstage.rst
       and doc/notes/envelope-memory.rst. The model's evm row holds at every
       corner, -30.29 dB at worst (ss_hot_lowrc), within 0.16 dB of the
       table EVM, and the planted fault varactor_tap, a wrong tap of the
       varactor bias, fails it (signoff run).
   * - L2
     - ss_hot_lowrc: OP1dB 13.5 dBm, because vref, the LVT drain level the
       loop copies, was 30 uA through a poly resistor and fell to 0.63 V.
     - serious
     - vref and vcas sit on a diode-connected nfet_01v8 near its
       zero-temperature-coefficient point (0.82-0.90 V over corners and
       crossings). Load-pull rerun at ss_hot_lowrc.
     - Every row at ss_hot_lowrc (signoff run); compress prints
       trough_lvt_drain_v, the LVT drain's least value in the OP1dB step;
       make loadpull in doc/loadpull.
   * - L3
     - Bias loop at ss_hot_lowrc: 24 deg of margin, and the bench's guard
       stopped the run, because the OTA tails went into triode at the low
       vref.
     - serious
     - Mended with L2's vref. The loop bench prints tail_v,
       tail_margin_v and mirror_margin_v.
     - loop.pm_deg at every corner (signoff run); loop at the crossings,
       ss_cold_high and ss_cold_low among them (make crossings).
   * - L4
     - idle and loop read the core's currents through device probes, which
       an extraction renumbers.
     - serious
     - Power-device currents are read in the feed inductors of
       khumbu_output, the replica's at rep as the mirror switch's current
       less the replica-drain resistor's.
     - idle and loop at every corner with the core extracted (signoff
       run).
   * - L5
     - OP1dB depends on the step length (8 ns against 32 ns).
     - moderate
     - The row keeps the 8 ns bench. The 32 ns run is recorded.
     - compress_32ns at the five corners (make crossings). Since the loop
       no longer sees the rail's droop (V1), OP1dB agrees within 0.02 dB and
       the table EVM within 0.28 dB between 32 ns and 8 ns steps.
   * - L6
     - Both supplies ramping together with en tied high: rail overshoot and
       a vdd_pa current six times quiescent.
     - minor
     - Mended by the power-good enable of V4.
     - sequence bench at every corner and crossing (make crossings), see
       V4.
   * - L7
     - Current drawn with en low.
     - minor
     - Printed for the receive slots of a TDD frame.
     - idle prints idis_vdd_ua and idis_vdd_pa_ua (signoff run, make
       crossings): 39-43 uA and 74-83 uA at the five corners, the latter
       with 20 uA kept by the vcas follower while disabled.
   * - D1
     - A finger-by-finger extraction (731 devices) slows every bench eight
       to ten times.
     - serious
     - The models configuration simulates the project's merged extraction
       (layout/merge_fingers.py, make extract), which keeps Magic's wiring
       capacitance whole. The core's own configuration simulates Magic's
       netlist finger by finger.
     - tests/test_merge_fingers.py; signoff checks that the merged netlist
       matches the schematic and its capacitance against Magic's; CI time
       in the README. Merged against finger by finger: see
       doc/notes/extraction.rst.
   * - D2
     - The power-gate phase leads with drive, which a rising gate
       capacitance cannot cause.
     - serious
     - compress reads the gate's first-harmonic admittance through the
       series gate resistor. The capacitance falls by 110-150 fF a side by
       OP1dB, so the cure adds capacitance that rises with the swing.
     - compress prints gate_c_ss_ff, gate_c_op1db_ff, gate_r_ss_ohm and
       gate_r_op1db_ohm at every corner (signoff run).
   * - D3
     - Gate resistance is in no netlist.
     - serious
     - Gates contacted at both ends. The resistance worked from the drawn
       geometry (0.95 ohm a side at typical poly, cascodes 1.4 ohm) is held
       as series resistors in the top cell, and the driver is tuned with it.
     - S21, OP1dB and AM-PM at every corner (signoff run);
       layout/khumbu_pa_core.py prints the figure.
   * - D4
     - Cascode drain to gate reached 5.496 V at ff_cold, and 5.64 V with the
       new vref.
     - serious
     - compress fails when a device peak passes its rating. A series LC at
       5 GHz on each drain shorts the common-mode second harmonic.
     - compress at every corner (signoff run): cascode drain to gate at most 4.91 V
       (ff_cold), LVT gate at most 1.24 V, LVT drain at most 1.15 V, each on either side.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Case and fix
     - Covered by
   * - d1
     - The extracted drain capacitance does not follow the MIM corner.
       Load-pull rerun with the merged extraction of the drawn core.
     - make loadpull, doc/loadpull (optimum 100+j45 ohm at ss_hot).
   * - d2
     - Dummies that share a device's diffusion would be extra devices.
       Every dummy has all its terminals on vss or on rep.
     - LVS match in signoff run of signoff/khumbu_pa_core.toml.
   * - d3
     - Only nets labelled in the top cell can be probed under a layout
       fault. sp and sn are labelled on metal.
     - layout/khumbu_pa_core.py; the planted fault replica_gate_on_gp.
   * - d4
     - LVT drain with the cascode off near 1.8 V.
     - idle prints lvt_drain_off_v at every corner and crossing: at most
       1.58 V (make crossings).
   * - d5
     - ss, 1.62 V, -40 C, 3.0 V, low RC was missing from the crossings.
     - ss_cold_low in make crossings.

Review of the built specification
---------------------------------

With both sign-offs passing at the five corners, the revision was read
netlist by netlist, its CI repeated on a clean clone, and the transistors
driven by an OFDM burst, compress run at the upper band edge, and the supply
sequence run with vdd first. The cases below were found, each shown by such
a run. Figures in the last column are from this revision unless marked.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Envelope-rate memory. On a +5 dBm OFDM burst the transistors' in-band
       EVM was 0.9-4.1 dB worse than compress's own memoryless table on the
       same window, because the rail (the power-stage gate bias), vcas and
       the replica gate moved at envelope rates, and the rail's impedance
       ran from 30-55 ohm at 1 MHz (the loop) to 88-127 ohm near 5 MHz and
       59-73 ohm at 40 MHz. The droop of the rail under drive is part of the
       class-AB linearisation, so a stiff rail alone is worse.
     - serious
     - The droop is kept and made flat. The replica loop regulates a
       quarter-scale copy of the rail (pass device, rail load, driver pair
       and route drop copied), the replica gate hangs on the copy, and the
       rail follows the pass gate open loop with its 20 pF capacitor
       removed, so the droop is set by the 170 ohm rail load alone. vcas is
       driven by a native follower. The replica's gate and drain are filtered
       to the core ground, whose 2f0 bounce it used to rectify. The attempts
       are in doc/notes/envelope-memory.rst.
     - The model bench runs the burst on the transistors at every corner
       (signoff run): burst EVM -32.4 dB (ss_hot_lowrc) to -37.8 dB, within
       0.7-0.9 dB of the table and the model at ss_hot and ss_cold, 1.3 dB at
       ss_hot_lowrc, and 2.6 and 7.1 dB at tt and ff_cold, where the
       burst's linear floor (burst_floor, make crossings) lies near the
       table. Rail ripple 8.5-23 mV and vcas ripple under 1.3 mV (13-23 mV
       before). The loop bench prints the rail impedance, 58-97 ohm and
       1.05-1.45 dB from its largest to its least value between 0.1 and
       40 MHz (27.9 dB before), and vcas 40-57 ohm. The burst target
       (within 1 dB) and a flat rail stay listed.
   * - V2
     - The AM-PM varactors take their channel DC from a divider of the
       rail, so their foot tracks the power device rather than their own
       threshold, and AM-PM spreads over the corners.
     - moderate
     - Not changed in this revision. A replica of their own at a fixed
       current density stays the candidate.
     - compress am_pm_max_deg at every corner (signoff run): 5.1-27.6 deg,
       listed as am_pm.
   * - V3
     - The driver's Vdsat was read at the quiescent point, where it is
       smaller than at the drain trough.
     - moderate
     - compress saves both driver devices' Vdsat along the record and reads
       it at each side's own drain trough in the OP1dB step.
     - compress prints driver_vdsat_trough_v and driver_headroom_v at every
       corner (signoff run): the trough sits 0.11 V under Vdsat at
       ss_hot_lowrc and 0.009 V over it at ss_cold, listed as
       driver_headroom; tests/test_post.py.
   * - V4
     - vdd first, vdd_pa 5 us late, en tied high: with no vcas there is no
       vref, the loop drives the rail up, and the power stage drew 8.5-10
       times its final current when vdd_pa arrived.
     - serious
     - khumbu_enable qualifies en with a power-good detect on vcas and a
       1-3 us delay, so the bias and regulator start only once vcas is
       valid. The sequence bench adds vdd first and a 100 us ramp of both
       supplies.
     - sequence bench at every corner and crossing (make crossings,
       doc/crossings.rst), the three targets judged in every order: rail at
       most 50 mV over final, vdd_pa current at most 1.82 times final
       (ff_hot_high), and every order's final within 0.6 % of the first
       order's. The peak of 2.51 times at ff_cold came from the driver gate
       line starting at vss after a power-up; khumbu_hold now holds it at its
       rest level while disabled (doc/notes/supply-sequencing.rst).
   * - V5
     - OP1dB at the upper band edge: 13.0 dBm at 2.69 GHz and ss_hot
       against 15.9 dBm at 2.5 GHz.
     - moderate
     - Band benches at 2.496, 2.6 and 2.69 GHz on whole carrier periods.
       The output network is not the cause. Retuning the interstage
       inductors to 1.01 nH met 14 dBm at both edges at ss_hot in a
       diagnostic, but is not yet proven at every corner.
     - make crossings (band table): 13.95 dBm at 2.69 GHz and ss_hot, 15.24
       dBm or more elsewhere; the datasheet curve of OP1dB against frequency;
       listed as band_op1db with three attempts in doc/notes/band-edge.rst.
   * - V6
     - 2f0 at 2.69 GHz lies above the 5.0 GHz drain traps, so the device
       ratings could bind at the band edge.
     - minor
     - Ratings judged in every band run by the compress post script.
     - make crossings band table: cascode drain to gate 4.91 V at most
       (ff_cold, 2.496 GHz), LVT gate 1.25 V, LVT drain 1.21 V.
   * - V7
     - The small-signal S21 tilts across the occupied band, a linear EVM
       floor near -36 dB.
     - minor
     - The burst estimator removes one complex gain and one delay only, so
       the tilt counts as error. It prints the tilt it sees.
     - model bench burst_tilt_db at every corner (signoff run), 0.20-0.37 dB;
       burst_floor in make crossings; khumbu/burst.py with
       tests/test_burst.py.
   * - V8
     - A burst from PWL sources of about 1,900 breakpoints stopped with
       "timestep too small" in four of eight runs.
     - minor
     - The burst is held in behavioural sources, pwl(time, ...), which set
       no breakpoints. A run that stops, or whose record ends early, fails.
     - The burst at every corner (signoff run) and at 20 dB lower (make
       crossings); tests/test_burst.py.
   * - V9
     - Core as its fingers, stiff supplies, -40 C: the cascode bypass
       resonates with the ground return, K -87 at 8.4 GHz.
     - serious
     - 16 ohm poly resistor in series with the bypass.
     - sparam at every corner and crossing, both supply conditions.

Review of the memory cure
-------------------------

The rail copy that cured the envelope-rate memory was read again with the
transistors under mismatch and on a burst window that the project does not
use.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Rail copy against mismatch: with the loop on a quarter-scale copy and
       the rail open loop, the rail's DC rests on the copy's matching.
       compress under 10 samples gave OP1dB down to 9.6 dBm and PAE down to
       8.8 %, and the lock's rows op1db_mismatch and pae_mismatch failed at
       tt sample 10 (11.73 dBm, 11.88 %).
     - serious
     - The copy is removed and the replica senses the power gates again. The
       loop runs fast until settled and then shifts to a slow gear (crossover
       under 1 kHz), so that the envelope meets only the rail load's flat
       droop; a track and hold was run as well and left aside
       (doc/notes/bias-accuracy.rst). The fault slow_stage_left_out leaves
       the slow stage out and fails settle.
     - op1db_mismatch and pae_mismatch (signoff run, 20 samples at tt):
       met, OP1dB 17.72-18.61 dBm and PAE 31.2-33.6 %; make mismatch at the five corners (doc/mismatch.rst): every sample meets OP1dB and PAE at tt, ss_hot, ss_hot_lowrc and ff_cold; 18 of 20 at ss_cold, where two samples find their 1-dB point in the early gain dip (7.2-7.7 dBm), listed as mismatch_ss_cold;
       idle shift_step_pct and drift_5ms_pct at every corner: step -0.16 to -0.04 % and drift -0.56 to +0.61 % at the corners; drift -12.6 to +9.2 % under mismatch, listed as gear_drift_mismatch.
   * - M2
     - On a 2 us burst window that the project does not use, the memory was
       0.46-1.03 dB, but the absolute EVM read -26.3 dB at ff_cold, because
       the memoryless table itself reads -27.0 dB on that peaky window.
     - information
     - None to the circuit. A 2 us window is 2 % of a symbol, so its EVM is
       a statistic of the window; the whole-symbol table EVM of compress is
       the figure of the model row. AM-PM at ff_cold sets the peaky-window
       figure, which the am_pm target covers.
     - compress table_evm_db and am_pm_max_deg at every corner, and the burst
       on the project's window (model bench, signoff run): burst -32.4 to -37.8 dB, table EVM -30.35 to -35.69 dB, AM-PM 5.1-27.6 deg.
   * - M3
     - Supply ramp under the slow gear: with en tied high and both supplies
       ramped over 100 us, the enable comes while they still rise and the
       gear timer shifts the loop 1.3 us later, so the vdd_pa current ends
       the 140 us record at 1.5-111.6 mA (36.0 mA at tt) against
       11.6-12.4 mA after 2 us ramps, and returns over milliseconds.
     - serious
     - khumbu_hold passes the gear timer's shift on only once vdd and vcas
       have stopped rising: both couple a hold node up against a 5-8 nA
       sink, and the gear shifts 0.2-0.8 ms after the supplies stop. A
       longer power-good delay was tried first and left aside, because
       ngspice's 10 us transient fallback for the operating point then left
       the IP disabled (doc/notes/supply-sequencing.rst). A supply step in
       use still moves the bias, because the slow gear's rail follows vdd
       through the pass device's output conductance; two attempts at that
       are recorded there. The hold's node stands up to 0.44 V over a 1.62 V
       vdd after a power-up, listed as hold_node_rating.
     - The sequence bench in make crossings (doc/crossings.rst), whose 100 us
       order runs past the gear shift and whose verdict judges each order's
       final current against the first order's within 5 %: within 0.6 % at
       every corner and crossing. The supply_step bench in make crossings
       gives the step's effect at the locked corners, listed as
       slow_gear_supply in signoff/pending.
