Cascode bypass resonance at the cold corners
============================================

With the drawn core simulated as its fingers and the supplies stiff, the
stability rows failed at ss_cold. The sparam bench gave differential K of
-83.2 and B1 of -0.0058 at 8.41 GHz, and common-mode K of 0.220 at 7.50 GHz
and B1 of -0.0078 (signoff sim of mk/crossings.toml on the core without its
damping resistor, extracted core, the sparam bench of the fix). At the cold
crossings at high supply K fell to -171 (tt_cold_high), -217 (ff_cold_high),
-352 (ss_cold_split) and -384 (ss_cold_high_highrc). |S22| at rf_out passed 1
near 8.4 GHz, and k_cm also failed at ff_cold (0.906).

Why the sign-off passed
-----------------------
The merged extraction turned each group of parallel fingers into one device of
nf fingers. The kit's BSIM4 models set 50 ohm body resistances per instance
(rbodymod = 1) and do not scale them with nf, so the merged core kept one
finger's substrate network for all 250 (or 100) fingers. That loss damped the
drains, and the sign-off read K of 361.8 at ss_cold. Only the compress bench
ran the finger-by-finger netlist, and sparam ran through the supply leads
alone, which hid part of the fault (K of 267 at ss_cold through the leads).

We now merge each group into one finger repeated by m, with mult set to the
same count for the kit's mismatch, and the schematic is written the same way.
At ss_cold with stiff supplies the merged core gave K of -86.7 and B1 of
-0.0061 against -89.1 and -0.0062 for Magic's finger-by-finger netlist (signoff
sim with the first form of the stiff pass, which altered the leads to 1 uohm
and 1 fH). The sparam bench now sweeps with the leads and with stiff supplies
and reports the lesser. Its stiff pass shorts the supply pins with capacitors,
because altering the leads sent that pass through ngspice's transient
operating-point fallback at ss_cold, 0.37 dB of S21 away from the first pass.

Cause
-----
The vcas bypass (3.2 pF MIM in the core) returns to the core's ground, which
reaches vss through the 0.1 nH route of the top cell. The two form a series
resonance near 8.9 GHz, and above it the common cascode gate node is
inductive. A common-gate stage with an inductive gate shows a negative
resistance at its drain. At -40 C the devices' gain is highest and the
resistance outweighs the output network's loss.

Scratch runs of ngspice on copies of the sparam deck at ss_cold, stiff
supplies in the first form of the stiff pass and 100 points a decade, showed
the mechanism and the candidates:

- The ground return shortened to 1 pH: K of 397 and B1 of 0.074. At 0.2 nH the
  dip moves to 7.6 GHz and deepens (K of -823).
- The bypass taken to the outer ground with an ideal return cures it, but with
  a return of its own of 0.1-0.4 nH it fails again at 6-10 GHz.
- A resistor in each cascode gate (20 and 40 ohm a side) damps nothing in
  common mode and makes the drains a negative resistance in band: K of -9 at
  2.5 GHz at ff_cold.
- A common-mode RC snubber on the drains (0.3-1 pF, 15-50 ohm) cures it but
  costs 0.8-4 dB of S21.
- A resistor in series with the bypass gave common-mode K of 0.87, 2.2, 4.7,
  9.7 and 16.7 for 2, 5, 10, 20 and 40 ohm, with no loss of S21.

Fix
---
The bypass's bottom plate now reaches vss through a poly resistor of 6 by 2 um
(16 ohm at typical poly, with about 4 ohm in each contact head that the models
leave out). It sits under the vss bar, and a met3 tab of the bottom plate
crosses the bar to its lower head. In compress at the five corners, with an
ideal resistor of 10-30 ohm added by hand to the merged netlist (scratch runs
of signoff sim), OP1dB and PAE moved by under 0.15 dB and 0.8 points, the
table EVM improved by up to 1.4 dB, AM-PM at ss_cold and ff_cold rose by
0.7-2.4 deg and the cascode drain-to-gate peak by up to 0.04 V.

With the resistor drawn, the sign-off gives differential K of 240 or more
(ff_cold) and common-mode K of 7.98 or more (ff_cold), with B1 of 0.066 or
more, the lesser of leads and stiff supplies at every corner (signoff run,
extracted core). make crossings gives common-mode K of 6.32 or more
(ss_cold_high) over every crossing, 8.14 at tt_cold_high and 8.61 at
ss_cold_high_highrc. At ss_cold the merged and finger-by-finger netlists now
agree: K of 394.1 and B1 of 0.1016 for both (sparam, make compare). The drawn
core passes DRC and LVS with the resistor (signoff run of
signoff/khumbu_pa_core.toml).

The drain ports on their own, with the balun removed, still show a
differential |S22| over 1 from 7.1-7.9 GHz upward and up to 1.04-1.06 near
8.9-9.4 GHz at every corner (the drain-port instance of the sparam bench,
signoff run), unchanged by the resistor in the scratch runs above. The core is therefore specified with its output network, whose
rf_out two-ports meet the rows.

The other blocks' schematics still write multi-finger devices with nf, so
each keeps one finger's substrate network. They are not drawn yet, and a
drawn block's extraction will be merged into repeated fingers as the core's
is.
