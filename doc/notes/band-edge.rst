OP1dB at the upper band edge
============================

The locked OP1dB row is judged at 2.5 GHz, but the part is sold for
2.496-2.69 GHz, and we hold it to a design target of 14 dBm across the band at
every corner. At 2.69 GHz and ss_hot the amplifier gives 13.02 dBm against
15.90 dBm at 2.5 GHz, so the target is missed at the upper edge.

Every figure below is from `signoff sim mk/crossings.toml BENCH --corner ss_hot`
on the extracted core, unless the attempt says otherwise. compress_2690 is the
compress stimulus at 2.69 GHz with its start and steps on whole carrier
periods (54 and 22).

.. list-table::
   :header-rows: 1

   * - Run
     - OP1dB (dBm)
     - PAE (%)
     - Psat (dBm)
     - Small-signal gain (dB)
     - Gate swing at OP1dB (mV)
     - Rail drift at OP1dB (mV)
   * - compress, 2.5 GHz
     - 15.90
     - 26.7
     - 17.01
     - 20.43
     - 465
     - -56
   * - compress_2690
     - 13.02
     - 17.6
     - 15.11
     - 19.42
     - 392
     - -77

The device peaks at 2.69 GHz stay well inside their ratings: cascode drain to
gate 3.14 V, LVT gate 1.09 V and LVT drain 1.09 V.

Across the band at the five corners (compress and the band group of
make crossings, extracted core), only ss_hot misses the target:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.496 GHz
     - 2.5 GHz
     - 2.6 GHz
     - 2.69 GHz
     - PAE at 2.69 GHz (%)
   * - tt
     - 18.07
     - 18.07
     - 17.46
     - 15.94
     - 25.9
   * - ss_hot
     - 15.90
     - 15.90
     - 15.07
     - 13.02
     - 17.6
   * - ss_cold
     - 17.91
     - 17.92
     - 17.20
     - 15.49
     - 24.7
   * - ss_hot_lowrc
     - 16.54
     - 16.54
     - 16.16
     - 15.14
     - 26.1
   * - ff_cold
     - 19.55
     - 19.55
     - 19.08
     - 17.93
     - 32.5

OP1dB is in dBm. Over all these runs the cascode drain to gate peaks at 4.94 V
(ff_cold, 2.496 GHz), the LVT gate at 1.31 V and the LVT drain at 1.18 V, all
under their ratings.

Cause
-----
The output network is not what limits the upper edge.

- The balun bench at tt gives a differential drain load of 89.9 + j73.7 ohm at
  2.5 GHz and 111.7 + j69.9 ohm at 2.69 GHz. With the 0.35 pF of differential
  drain capacitance that resonates it at 2.5 GHz, its magnitude is 150 ohm at
  both frequencies, and the network loses 1.84 dB and 1.73 dB.
- The power stage and output network alone, driven at the gates by ideal
  sources (output_band at ss_hot), reach an OP1dB of 17.58, 17.58, 17.54 and
  17.26 dBm at 2.496, 2.5, 2.6 and 2.69 GHz, with a flat Psat of 18.2-18.3 dBm.

The chain compresses earlier at 2.69 GHz because it loses the class-AB gain
expansion that carries OP1dB at 2.5 GHz. At 2.5 GHz the gain rises 0.5 dB above
its small-signal value near +10 dBm output before it falls, and at 2.69 GHz only
0.1 dB. The power gates lose 140-170 fF a side of capacitance by OP1dB. The
attempts below show that the interstage tank (the driver's centre-tapped load
with the power gates and the AM-PM varactors) resonates below 2.5 GHz, so that
loss moves its resonance up toward the carrier and lifts the gain. At 2.69 GHz
the carrier lies further above the resonance, and the same shift lifts the
gain much less.

Attempts
--------
1. Higher drain load (output network). The lattice arms were raised by 1.2
   times (6.2 to 7.44 nH, 0.64 to 0.53 pF), which takes the load from 150 to
   190 ohm across the band (balun bench). The small-signal gain rose 0.65 dB at
   both frequencies, but the drains reached their knee sooner. compress_2690
   gave 12.87 dBm and compress 15.68 dBm with a Psat of 16.67 dBm, all worse,
   so the change was not kept.
2. Interstage tuned to the band centre (driver, diagnostic). With a copy of
   khumbu_driver whose load inductors lla and llb are 0.97 nH instead of
   1.05 nH, and their series resistance scaled with them, 2.69 GHz gains 0.7 dB
   of expansion and gives 14.66 dBm. At 2.5 GHz the gain then falls from the
   first step, and OP1dB drops to 8.61 dBm. The driver is not changed here.
3. Interstage between the two (driver, diagnostic). With 1.01 nH, compress_2690
   gives 14.02 dBm (PAE 20.1 %, Psat 15.62 dBm) and compress 15.07 dBm (PAE
   24.4 %, Psat 16.88 dBm, AM-PM up to 8.4 deg, table EVM -30.3 dB). Both edges
   then meet the target at ss_hot, with 0.02 dB to spare at 2.69 GHz.

With the rail copy
------------------

The attempts above were made before the loop was moved onto a copy of the
rail (doc/notes/envelope-memory.rst). make crossings on this revision gives
the band at the five corners (band group of doc/crossings.rst, extracted
core):

.. list-table:: OP1dB (dBm)
   :header-rows: 1

   * - Corner
     - 2.496 GHz
     - 2.5 GHz
     - 2.6 GHz
     - 2.69 GHz
   * - tt
     - 18.21
     - 18.20
     - 17.59
     - 15.95
   * - ss_hot
     - 15.99
     - 16.00
     - 15.29
     - 13.46
   * - ss_cold
     - 18.07
     - 18.08
     - 17.66
     - 16.61
   * - ss_hot_lowrc
     - 16.65
     - 16.65
     - 16.19
     - 14.84
   * - ff_cold
     - 19.72
     - 19.71
     - 19.24
     - 18.06

ss_hot at 2.69 GHz rose from 13.02 to 13.46 dBm and still misses the target.
PAE there is 17.0 %, and the device peaks stay inside their ratings at every
corner and frequency (cascode drain to gate 4.88 V at most, ff_cold).

Status
------
The target is missed. With the committed design the least OP1dB across the band
at ss_hot is 13.46 dBm at 2.69 GHz, and no change of the output network raises
it. The other four corners meet it with at least 0.84 dB to spare. The cure
lies in the interstage: a load inductor near 1.01 nH a side, or an interstage
whose gain expansion does not depend on the carrier's place in the band. Either
must be confirmed at every corner and across the band, together with AM-PM and
table EVM, before it lands with the driver.
