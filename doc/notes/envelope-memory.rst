Envelope-rate memory of the power-stage bias
============================================

The rail copy described here cured the memory but left the quiescent point
to the copy's matching. It has since been replaced by a loop on the power
gates with a slow gear (note on quiescent accuracy under mismatch); the flat
rail load and the vcas follower stay.

The driver rail is the power-stage gate bias, so the bias that the power
devices see must depend on the instantaneous envelope alone, the same at every
envelope frequency from DC to 40 MHz. We keep the droop of the rail under
drive, because it is part of the class-AB linearisation, and make it flat: the
regulator no longer regulates the rail itself, and vcas is held by a buffer.

Design
------

The replica loop regulates a quarter-scale copy of the rail. The OTA drives
the pass device and a copy of it, a quarter of its width with four of its
degeneration resistors in series. The copy node carries a copy of every rail
load: four rail-load resistors in series, a quarter of the driver pair with its
gate on vbd, a quarter of the steered copy current, and a 6 ohm resistor that
copies the drop in the rail route and the load inductors, so that the replica
gate sits at the DC of the power gates. The replica gate hangs on the copy.
The rail itself follows the pass gate open loop, so the droop under drive is
the rail load and nothing else, and the loop never sees it.

- The rail load is 170 ohm, which with the driver's output resistance gives
  a droop impedance of 66-98 ohm over the corners. It sets how far the rail
  falls under drive, and so the linearisation (attempt 6).
- The 20 pF rail capacitor is removed. The centre tap keeps its 5 pF and
  10 ohm snubber in the driver for the RF.
- The copy node has 6 pF, which puts its pole near 60 MHz like the old rail's.
- The pass-gate preset is 1/25 of the pass device, 8.3 mA, which stays under
  the least the rail needs with its 170 ohm load. With the old 6.6 mA the
  settling from en took 0.87-0.88 us at ss_hot and ss_cold (idle), against
  0.71-0.73 us now.
- The driver's gate-sense network is removed. Nothing senses the power gates.
- The replica gate is fed from the copy through 1 kohm with 2 pF to the core
  ground, and the replica drain has 1 pF to the core ground. The core ground
  moves by up to 90 mV at 2f0 under drive, and without these the replica
  rectified it into the loop (attempt 5).
- vcas is driven by a native follower (nfet_05v0_nvt, 1000/1, 1.5 mA from
  vdd_pa). The generator stack ends in a native diode at the follower's
  density and body bias, so vcas stays one cascode Vgs above vx. The vref
  follower hangs on the buffered node. Only 20 uA of the follower's sink stays
  on while disabled.
- The generator's PMOS source is uncascoded, because the top of the stack
  stands within 0.3 V of vdd_pa at ss_cold. It is long and wide (256/2) so that
  it stays saturated there (attempt 3).

Port changes:

.. list-table::
   :header-rows: 1

   * - Block
     - Ports before
     - Ports now
   * - khumbu_regulator
     - en rep vref ibias vdd vss vrail
     - en rep vref ibias vbd vdd vss vrail vcopy
   * - khumbu_driver
     - inp inn outp outn vrail vbd gsense vss
     - inp inn outp outn vrail vbd vss

vcopy is the regulated copy node. The top-cell net gsense is now the filtered
replica gate.

The static point of the rail rests on matching, because a current error of the
copy against the rail appears at the rail through its load. This is the
hazard of the scheme, shown under mismatch below.

Results
-------

Every figure below comes from `signoff sim` at one corner on the final
design, extracted core. compress, compress_32ns, loop and the model bench were
run before the preset was raised to 8.3 mA. The preset carries no current once
the loop runs, so those figures stand. idle, chain, sparam and burst_floor
were run on the final files.

.. list-table:: compress and compress_32ns
   :header-rows: 1

   * - Corner
     - OP1dB 8 ns (dBm)
     - OP1dB 32 ns (dBm)
     - PAE (%)
     - Psat (dBm)
     - Table EVM 8 ns (dB)
     - Table EVM 32 ns (dB)
     - AM-PM max (deg)
     - Rail drift (mV)
     - Cascode D-G peak (V)
   * - tt
     - 18.20
     - 18.20
     - 31.6
     - 18.67
     - -34.26
     - -34.31
     - 13.5
     - -45.1
     - 3.91
   * - ss_hot
     - 16.00
     - 15.95
     - 25.3
     - 17.00
     - -33.47
     - -33.59
     - 5.1
     - -60.0
     - 3.13
   * - ss_cold
     - 18.08
     - 18.06
     - 33.1
     - 18.68
     - -33.80
     - -33.58
     - 17.4
     - -66.2
     - 3.31
   * - ss_hot_lowrc
     - 16.65
     - 16.64
     - 27.9
     - 17.17
     - -30.37
     - -30.46
     - 7.9
     - -45.9
     - 3.43
   * - ff_cold
     - 19.71
     - 19.71
     - 35.2
     - 19.97
     - -34.88
     - -34.67
     - 27.8
     - -30.0
     - 4.87

The table EVMs with 8 ns and 32 ns steps agree within 0.22 dB and the
OP1dB figures within 0.06 dB at every corner. Before this change the table
EVM was -31.9 and -29.4 dB at tt with the two step lengths, and the design
review (case V1) gives -28.4 and -26.0 dB at ss_hot_lowrc. The table EVM meets -31 dB at every
corner but ss_hot_lowrc (-30.37 dB, attempt 6).

.. list-table:: loop: phase margin and impedance in ohm, 0.1-40 MHz
   :header-rows: 1

   * - Corner
     - PM (deg)
     - Crossover (MHz)
     - Rail 1 MHz
     - Rail 5 MHz
     - Rail 10 MHz
     - Rail 20 MHz
     - Rail 40 MHz
     - Rail max
     - Rail min
     - vcas max, min
   * - tt
     - 78.6
     - 1.87
     - 80.4
     - 74.7
     - 71.8
     - 70.5
     - 68.5
     - 80.8
     - 68.5
     - 47.8, 46.6
   * - ss_hot
     - 78.8
     - 1.68
     - 96.8
     - 88.7
     - 85.6
     - 84.0
     - 80.1
     - 97.6
     - 80.1
     - 57.2, 55.7
   * - ss_cold
     - 80.2
     - 2.23
     - 83.2
     - 76.0
     - 73.0
     - 71.5
     - 69.0
     - 83.9
     - 69.0
     - 42.3, 41.5
   * - ss_hot_lowrc
     - 73.0
     - 2.24
     - 83.1
     - 78.5
     - 74.8
     - 72.8
     - 70.2
     - 83.3
     - 70.2
     - 57.5, 55.7
   * - ff_cold
     - 78.9
     - 2.16
     - 65.5
     - 61.9
     - 59.2
     - 58.0
     - 56.9
     - 65.8
     - 56.9
     - 40.2, 39.2

Impedances are in ohm. Before this change the rail read 4.3 ohm at 0.1 MHz,
42 ohm at 1 MHz and 106 ohm at 5 MHz at tt (loop, tt), and vcas 9.0 kohm at
0.1 MHz falling to 560 ohm at 40 MHz. The rail still falls by 1.2-1.7 dB from
DC to 40 MHz. Most of that is the driver's Cgd: the rail reaches the driver
gates, which sit behind their 2 kohm feed, and the driver's gm turns that into
conductance (attempt 4). The rest, above 20 MHz, is mostly the 5 pF
snubber at the centre tap.

.. list-table:: model, with the burst through the transistors, and burst_floor
   :header-rows: 1

   * - Corner
     - Burst EVM (dB)
     - Table on the burst (dB)
     - Model on the burst (dB)
     - Burst 20 dB lower (dB)
     - Model EVM row (dB)
     - OP1dB error (dB)
     - Rail ripple (mV)
     - vcas ripple (mV)
     - gsense ripple (mV)
   * - tt
     - -37.17
     - -39.71
     - -39.81
     - -42.92
     - -34.25
     - 0.003
     - 12.6
     - 0.57
     - 0.33
   * - ss_hot
     - -34.64
     - -35.27
     - -35.23
     - not run
     - -33.41
     - 0.003
     - 22.3
     - 0.71
     - 0.50
   * - ss_cold
     - -34.12
     - -34.63
     - -34.65
     - not run
     - -33.67
     - 0.004
     - 12.8
     - 0.49
     - 0.41
   * - ss_hot_lowrc
     - -32.45
     - -33.68
     - -33.69
     - -42.82
     - -30.31
     - 0.004
     - 17.0
     - 1.13
     - 0.42
   * - ff_cold
     - -37.58
     - -44.98
     - -44.84
     - -38.91
     - -34.82
     - 0.029
     - 8.5
     - 0.77
     - 0.32

The burst rows come from the model bench (a 2.6 us seeded burst at +5 dBm,
2 us measured, one gain and one delay removed) and from burst_floor, the same
burst 20 dB lower, where the transistors are linear and what is left is the
small-signal tilt across the band. Before this change the burst EVM was
-31.7 dB at tt and -27.7 dB at ss_hot_lowrc, 3.2-8.6 dB worse than the table
on the same window, with 10-28 mV of rail ripple and 13-23 mV of vcas ripple
(model bench on the previous design, same seed). The burst now meets -31 dB
at every corner. It is within 1 dB of the table and the model at ss_hot and
ss_cold and 1.2 dB off at ss_hot_lowrc. At tt and ff_cold the table on the
burst window lies at -39.7 and -45.0 dB, near or below the linear floor
(-42.9 and -38.9 dB), so
the burst cannot come within 1 dB of it there without a flatter gain across
the band. Adding the floor's error power to the table's gives -38.0 dB at
tt, -33.2 dB at ss_hot_lowrc and -38.0 dB at ff_cold, and the burst lies
0.8, 0.7 and 0.4 dB beyond that. What remains of the memory is below 1 dB at
those corners.

.. list-table:: idle, chain and sparam
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Quiescent power (mW)
     - Iq a side (mA)
     - Replica gate less power gates (mV)
     - Chain gain (dB)
     - S21 min (dB)
     - K, B1 diff
     - K, B1 cm
   * - tt
     - 0.53
     - 62.8
     - 5.09
     - -0.10
     - 21.71
     - 22.09
     - 799, 0.084
     - 5.82, 0.085
   * - ss_hot
     - 0.71
     - 56.1
     - 5.17
     - -0.98
     - 20.27
     - 20.04
     - 607, 0.104
     - 8.82, 0.105
   * - ss_cold
     - 0.73
     - 57.1
     - 5.09
     - -0.22
     - 24.00
     - 24.88
     - 359, 0.104
     - 3.93, 0.105
   * - ss_hot_lowrc
     - 0.51
     - 57.3
     - 5.05
     - 0.64
     - 19.37
     - 19.57
     - 374, 0.067
     - 12.87, 0.067
   * - ff_cold
     - 0.39
     - 69.4
     - 5.00
     - 0.44
     - 22.69
     - 23.14
     - 225, 0.067
     - 3.62, 0.067

Under mismatch (idle, tt, 20 samples) the quiescent power spans 49.2-77.3 mW
against the 170 mW limit, but the replica gate stands off the power gates by
12.8 mV rms, the quiescent current a side spans 2.97-7.01 mA, and the replica
ratio error has a 3 sigma of 62 %, against 12.9 % with the rail in the loop.
The operating point of one sample of attempt 2, worked through, showed the
pass device 0.3 % above four copies, the driver pair 0.5 % under four copies
and the rail load 0.6 % off, each worth 15-30 uA at the rail. Every copy element would need several times its area to
halve this.

Attempts
--------

Each attempt names its runs: bench and corner, extracted core.

1. Tenth-scale copy, the replica gate on the copy node with no route drop, the
   rail capacitor removed, and the native vcas buffer. The rail impedance
   became 96 ohm at 1 MHz and 80 ohm at 40 MHz, vcas 60-62 ohm (loop, tt).
   The table EVM went from -31.9 to -35.4 dB with 8 ns steps and to -38.2 dB
   with 32 ns, but OP1dB fell from 17.5 to 16.0 dBm with the longer steps
   (compress and compress_32ns, tt). The quiescent current was 4.66 mA a side
   against 5.09, a ratio error of -8.4 % (idle, tt), because the copy missed
   the 6 mV drop of the route and load inductors.
2. Quarter-scale copy with the 6 ohm drop resistor. Iq came back to 5.086 mA
   and the ratio error to -0.08 % (idle, tt). The mismatch spread did not
   shrink with the larger copy (gate offset 13.7 mV rms against 12.5 mV).
3. At ss_cold the loop bench showed a phase of -180 deg at DC, positive
   feedback. The rail moved the power current, the bench's vdd_pa resistance
   turned that into a vdd_pa step, and the generator's PMOS source, at
   0.26 V of drain against 0.23 V of Vdsat, passed 0.14 V/V of it to vcas and
   so to vref. The source was made 256/2, deep in weak inversion, and the
   loop shows -96 deg at 1 kHz and 83 deg of margin (loop, ss_cold).
4. compress and compress_32ns still disagreed at tt (OP1dB 17.29 against
   15.22 dBm, table EVM -38.9 against -37.3 dB). We flattened the rail
   impedance at the driver gates in three ways (loop, compress,
   compress_32ns and idle, tt):

   - 50 pF on the gate common-mode node behind the 2 kohm feed: 0.77 dB from
     DC to 40 MHz, but settling from en took 1.24 us and the rail overshot by
     748 mV, because the driver gates settle slowly behind it and the open-loop
     rail rises while the driver draws little.
   - 50 pF behind a 200 ohm feed: 0.77 dB, settling 0.54 us, but still 407 mV
     of rail overshoot and a current spike 16 times final.
   - a 200 ohm feed with the 1.8 pF: flat to 5 MHz, 1.57 dB to 40 MHz.

   In every case OP1dB with 32 ns steps stayed 1.4-2.1 dB under that with
   8 ns, so the impedance was not the cause.

5. A transient of compress_32ns at tt with the bias nodes saved showed the
   replica drain falling 35 mV and the pass gate rising 18 mV under drive
   while the replica gate held, and the core ground carrying 90 mV of RF.
   The replica rectified that bounce, and the loop then lowered the rail over
   hundreds of nanoseconds. With the replica gate and drain filtered to the
   core ground, OP1dB is 17.97 and 17.96 dBm and the table EVM -36.75 and
   -36.94 dB with 8 and 32 ns steps (compress and compress_32ns, tt), with the
   original 2 kohm gate feed, which we kept for its clean start-up.

6. With the rail load at 250 ohm the gain at ss_cold dipped 0.99 dB below its
   small-signal value at mid drive before it expanded again, 0.01 dB short of
   the 1 dB that would put OP1dB at 7.4 dBm. compress_32ns at ss_cold, whose
   dip was 0.01 dB deeper, printed exactly that. The droop sets the dip, so we
   lowered the rail load (compress, ss_cold and tt, with ss_hot_lowrc from the
   final runs):

   .. list-table::
      :header-rows: 1

      * - Rail load
        - Dip at ss_cold (dB)
        - Table EVM tt (dB)
        - Table EVM ss_cold (dB)
        - Table EVM ss_hot_lowrc (dB)
      * - 250 ohm
        - 0.99
        - -36.75
        - -32.16
        - -32.57
      * - 170 ohm
        - 0.76
        - -34.26
        - -33.80
        - -30.37
      * - 130 ohm
        - 0.63
        - not run
        - -34.03
        - not run

   We chose 170 ohm. It gives up the -31 dB table EVM target at ss_hot_lowrc
   to keep the OP1dB row well away from the dip.

Still open
----------

- The table EVM at ss_hot_lowrc is -30.37 dB against the -31 dB target
  (attempt 6). The burst there meets it at -32.45 dB.
- The burst is 1.2 dB off the table at ss_hot_lowrc and 2.5 and 7.4 dB off at
  tt and ff_cold, where the linear floor of the band's tilt sets it.
- The rail falls 1.2-1.7 dB from DC to 40 MHz. Attempt 4 shows two ways to
  flatten it, and both cost start-up.
- The spread of the quiescent current under mismatch.
- AM-PM at ff_cold is 27.8 deg, against 25.0 deg before.
- IM3 asymmetry has not been run (make imd3).
