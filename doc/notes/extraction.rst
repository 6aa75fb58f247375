What extraction moved
=====================

Every whole-amplifier bench simulates the drawn core from its extraction
(capacitance only, Magic). The models configuration uses the project's merged
netlist (layout/merge_fingers.py), which keeps all of Magic's 1899 fF of
wiring and merges the 720 parallel fingers into six devices. The core's own
configuration simulates Magic's netlist finger by finger.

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
doc/extraction.csv (make compare) runs the final circuit both ways at the five
corners. Because the driver is now tuned for the extracted gates, the
schematic core leaves the interstage above the band and the AM-PM varactors
overcompensating: its gain compresses softly by 1 dB near -12 dBm available
and expands again toward saturation, so its OP1dB reads 5-8 dBm. Those
schematic figures describe a detuned circuit and serve only to show the
size of the move. The loop moves little with extraction: phase margin falls
by 1.7-2.5 deg and crossover by under 0.5 %.

Merged against finger by finger
-------------------------------
The core bench of signoff/khumbu_pa_core.toml runs the compress stimulus on
Magic's finger-by-finger netlist. Against the merged netlist of the models
configuration, at the same circuit state:

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB merged
     - OP1dB finger by finger
     - Table EVM merged
     - Table EVM finger by finger
   * - tt
     - 17.24 dBm
     - 17.38 dBm
     - -30.6 dB
     - -29.8 dB
   * - ss_hot
     - 14.57 dBm
     - 14.92 dBm
     - -31.8 dB
     - -30.5 dB

The two netlists hold the same devices and wiring, but BSIM4 sees one device
of 250 fingers in the merged netlist and 250 single-finger devices in
Magic's, with their diffusion areas split differently. The merged netlist
reads OP1dB 0.1-0.35 dB lower and the table EVM 0.8-1.3 dB better. A merged
compress takes about 25 s a corner against about 4.5 minutes finger by
finger, so the whole sign-off stays inside its CPU budget.
