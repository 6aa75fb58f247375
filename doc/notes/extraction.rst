What extraction moved
=====================

Every whole-amplifier bench simulates the drawn core from its extraction
(capacitance only, Magic). The models configuration uses the project's merged
netlist (layout/merge_fingers.py), which keeps all of Magic's wiring
capacitance and merges the 720 parallel fingers into six devices, each one
finger repeated by m. The core's own configuration simulates Magic's netlist
finger by finger, and `-D core=extracted` runs any bench of the models
configuration on it.

Same circuit, schematic against extracted
-----------------------------------------
The driver was tuned on the schematic core first. Dropping the extraction
into that same circuit moved these figures (compress and sparam, runs named
in the notes on the gate wiring and on AM-PM):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic core
     - Extracted core
   * - small-signal gain, compress
     - tt
     - 21.79 dB
     - 21.04 dB (19.60 dB with the first gate mesh)
   * - OP1dB, compress
     - tt
     - 17.49 dBm
     - 18.54 dBm
   * - power-gate capacitance a side, compress
     - tt
     - 1444 fF
     - 1761 fF
   * - S21 least value in band, sparam
     - ss_hot
     - 18.7 dB
     - 14.8 dB
   * - AM-PM largest magnitude, compress
     - ss_cold
     - 7.0 deg
     - 8.8 deg
   * - table EVM, compress
     - ss_cold
     - -31.0 dB
     - -28.2 dB

The gate wiring (157 fF to vss and 55 fF to sp a side) detuned the
interstage to about 2.40 GHz, so S21 fell at the upper band edge and the
locked S21 row failed at ss_hot and ss_hot_lowrc. The interstage was retuned
on the extracted core (load 1.05 nH, input shunt 29 ohm) and the AM-PM
compensation rebuilt around it, so the design now depends on the extracted
gate capacitance.

Final circuit
-------------
doc/extraction.csv (make compare) runs the final circuit with the schematic
core, the merged extraction and the finger-by-finger extraction at the five
corners. Because the driver is now tuned for the extracted gates, the
schematic core leaves the interstage above the band and the AM-PM varactors
overcompensating: its gain compresses softly by 1 dB between -18 and
-12 dBm available and expands again toward saturation, so its OP1dB reads
3.6-5.2 dBm. Those
schematic figures describe a detuned circuit and serve only to show the
size of the move. The loop moves little with extraction: phase margin falls
by 1.5-1.7 deg and crossover by under 2 %.

Merged against finger by finger
-------------------------------
The kit's BSIM4 models set their body resistances per instance
(rbodymod = 1) and do not scale them with nf, so a device of 250 fingers by
nf keeps one finger's substrate network for all of them. The merger
therefore writes each group of parallel fingers as one finger repeated by m,
with mult at the same count so that the kit's mismatch sees the whole area.
tests/test_merge_fingers.py simulates sixteen fingers against their merged
netlist in ngspice. Written by nf, the same fingers read some 7 % more drain
loss at 10 GHz.

doc/extraction.csv (make compare) also runs every figure on the
finger-by-finger netlist. At the five corners the merged netlist reads
OP1dB, PAE, gain, AM-PM and the table EVM within 0.05 dB, 0.01 points and
0.01 deg of it, K and B1 in both modes within 0.3 %, and loop phase margin
within 0.07 deg. Before the merger repeated its fingers, the merged core
read a differential K of 361.8 at ss_cold through the supply leads, where
the fingers gave 266, and -89 with stiff supplies (note on the cascode
bypass resonance).

A merged compress takes about 25 s a corner against about 4.5 minutes finger
by finger, so the whole sign-off stays inside its CPU budget.
