Rail overshoot when the supplies ramp under en
==============================================

With en tied high and vdd ramped 5 us ahead of vdd_pa (both in 2 us), the rail
peaked at 0.89 V at tt against a final 0.63 V, and the vdd_pa current reached
89 mA against a final 10.5 mA (sequence bench, tt, extracted core). The other
two orders of the bench did little better, with rail peaks of 0.83-0.84 V and
73-76 mA at tt.

Cause
-----
- With vdd_pa absent there is no vcas, so the vref follower gives no vref. The
  loop then sees a replica drain above its reference, drives the pass device
  fully on and pulls the rail up to vdd. When vdd_pa arrives, the power devices
  conduct hard until the OTA slews the rail back.
- The same happens, more briefly, when en follows a ramping vdd with vdd_pa
  already up. The start-up preset and the hand-over to the OTA run at a vdd too
  low for the loop to regulate, and the rail follows vdd up.

Fix
---
khumbu_enable sits between the pin en and the en ports of khumbu_bias and
khumbu_regulator. It passes en only once vcas has been valid for 1-3 us.

- vcas is sensed rather than vdd_pa, because vcas needs both vdd_pa and the
  iref mirror on vdd, and vref follows it. A thick-oxide NMOS on vcas over an
  LVT diode pulls a node against a long PMOS of 0.3-1.2 uA. It trips at 1.37 V
  (ss_hot) to 1.66 V (ss_cold), under the 1.9-2.0 V of a valid vcas at every
  corner.
- The trip may come while vdd is still ramping, so a second long PMOS then
  charges 1 pF before the enable is passed. The capacitor is held discharged
  while vcas is short.
- With both supplies up, the delay node rests charged, so an en edge reaches
  the blocks through one and2 cell and settling from en is unchanged.

The detect adds 0.3-1.2 uA to the en-low vdd current and nothing to vdd_pa
(idle bench, extracted core, five locked corners). The IP now draws 39.2-42.2 uA
from vdd with en low, against 38.9-41.8 uA before, and 50.3-59.1 uA from
vdd_pa as before. settle_us stays at 0.32-0.64 us.

Results
-------
The runs below were made before the loop was moved onto a copy of the rail
(doc/notes/envelope-memory.rst), on the revision whose loop regulated the rail
itself. The section after them gives this revision's make crossings run.

Sequence bench from make crossings' configuration, extracted core. Every run
starts from both supplies at zero, and the final values are the averages over
the last 0.5 us. Enable is the time at which the qualified enable rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - Order
     - Enable (us)
     - Rail peak / final (V)
     - vdd_pa current peak / final (mA)
   * - tt
     - both in 2 us
     - 4.37
     - 0.626 / 0.625
     - 10.62 / 10.54
   * - tt
     - vdd_pa 5 us ahead
     - 9.36
     - 0.626 / 0.625
     - 10.62 / 10.54
   * - tt
     - vdd 5 us ahead
     - 8.90
     - 0.626 / 0.625
     - 10.62 / 10.54
   * - tt
     - both in 100 us
     - 69.9
     - 0.635 / 0.625
     - 10.57 / 10.54
   * - ss_hot
     - both in 2 us
     - 5.90
     - 0.647 / 0.645
     - 10.74 / 10.57
   * - ss_hot
     - vdd_pa 5 us ahead
     - 10.89
     - 0.647 / 0.645
     - 10.74 / 10.57
   * - ss_hot
     - vdd 5 us ahead
     - 10.44
     - 0.647 / 0.645
     - 10.74 / 10.57
   * - ss_hot
     - both in 100 us
     - 76.3
     - 0.654 / 0.645
     - 10.60 / 10.57
   * - ss_cold
     - both in 2 us
     - 5.50
     - 0.714 / 0.712
     - 10.77 / 10.49
   * - ss_cold
     - vdd_pa 5 us ahead
     - 10.50
     - 0.714 / 0.712
     - 10.77 / 10.49
   * - ss_cold
     - vdd 5 us ahead
     - 10.07
     - 0.714 / 0.712
     - 10.77 / 10.49
   * - ss_cold
     - both in 100 us
     - 81.3
     - 0.718 / 0.712
     - 10.55 / 10.49
   * - ss_hot_lowrc
     - both in 2 us
     - 5.21
     - 0.647 / 0.645
     - 10.83 / 10.57
   * - ss_hot_lowrc
     - vdd_pa 5 us ahead
     - 10.19
     - 0.647 / 0.645
     - 10.83 / 10.57
   * - ss_hot_lowrc
     - vdd 5 us ahead
     - 9.69
     - 0.647 / 0.645
     - 10.83 / 10.57
   * - ss_hot_lowrc
     - both in 100 us
     - 74.0
     - 0.658 / 0.645
     - 10.72 / 10.57
   * - ff_cold
     - both in 2 us
     - 3.56
     - 0.614 / 0.608
     - 10.51 / 10.48
   * - ff_cold
     - vdd_pa 5 us ahead
     - 8.55
     - 0.615 / 0.608
     - 10.51 / 10.48
   * - ff_cold
     - vdd 5 us ahead
     - 8.06
     - 0.613 / 0.608
     - 10.51 / 10.48
   * - ff_cold
     - both in 100 us
     - 66.3
     - 0.616 / 0.608
     - 10.51 / 10.48

Every order meets the design targets at the five locked corners. The rail rises
at most 12 mV over its final value and the vdd_pa current peaks at most 1.03
times its final value. The LVT gate peaks at 0.71 V, the LVT drain at 1.50 V
and the cascode drain to gate at 3.15 V. The seven crossings of make crossings
meet them too (scripts/crossings.py, sequence group). The worst is ff_hot_high
(fast, 1.98 V, 85 C, vdd_pa 3.6 V), where the enable comes 0.8 us after the
supplies are up, the rail rises 25 mV and the current peaks at 1.32 times
final, as on the idle bench's own en edge there.

A first cut with a 1.8 pF delay capacitor had not enabled by the end of the
12 us record at ss_cold and ss_hot_lowrc, where the charging current is
0.3 uA. Its tiny rail and current peaks read as a pass. The bench now prints
the enable time, and a run with no enable edge fails on its missing measure.

With the rail copy
------------------

make crossings on the rail-copy revision (sequence group, extracted core)
met both targets at the five locked corners in every order, and the
rail rises at most 28 mV over its final value. The vdd_pa current peaked
higher at fast devices, 1.92 times final at ff_cold with the 2 us ramps,
against 1.03 before. Its cause has not been traced yet. At the crossing ff_cold_high the current reaches
2.16-2.21 times final in the three 2 us orders, over the design target of 2,
and the rail 48 mV over its final value. The 100 us ramp stays within 1.05
times everywhere. No attempt has been made at this crossing yet. A slower
preset, or the en edge held until the copy has settled, are the candidates.

With the loop's two gears
-------------------------

Failure
~~~~~~~

make crossings on the revision with the two-gear loop (doc/crossings.rst,
sequence group, extracted core) still reads every 100 us ramp as met, because
its verdict compares peaks with finals. The finals themselves are wrong: with
both supplies ramped over 100 us and en tied high, the vdd_pa current at the
end of the 140 us record is 36.0 mA at tt, 3.2 mA at ss_hot, 87.1 mA at
ss_cold, 3.0 mA at ss_hot_lowrc and 53.3 mA at ff_cold, and 1.5-111.6 mA at
the crossings, where the 2 us ramps end on 11.6-12.4 mA. A scratch run of the
same ramp at tt, taken on to 400 us, ends on 29.9 mA: the bias returns by
about 2 mA in 100 us.

Cause
~~~~~

The power-good passes en once vcas has been valid for 1-3 us. On a 100 us ramp
the enable comes 60-82 us into the ramp (70 us at tt, with vdd at 1.24 V and
vref still rising), and the gear timer shifts the loop to its slow gear
1.3 us later. The fast gear has settled the bias on a half-risen supply, and
the slow gear's stage, with a tail of 0.5-1.0 nA, brings it back slowly once the
ramp ends: in the scratch run at tt the replica drain rose from 0.32 V to
0.45 V, against 0.83 V of vref, in the 300 us after the ramp. The loop on
the rail, which stayed fast, followed the ramp and ended it on 10.54 mA at tt,
as after its 2 us ramps (table above).

A second scratch run held vdd at 1.45 V while vdd_pa ramped over 100 us. vcas
then tripped while vref stood at 0.39 V of its final 0.80 V, and the slow gear
held 86 mA at tt, and 149 mA once vdd rose to 1.8 V.

Attempt 1, not landed
~~~~~~~~~~~~~~~~~~~~~

The power-good delay was lengthened to 0.1-0.3 ms, long enough for supply
ramps of up to about 0.2 ms to end: a 4 pF delay capacitor charged from a
14 nA copy of iref (at tt, like the slow stage's), and the clearing NMOS with its source on the detect's
diode, so that a valid vcas leaves it at zero gate voltage. In scratch runs of
the sequence bench with 300 us records (420 us for the 100 us ramp) the enable
came at 175-296 us; every order ended on 11.8-12.0 mA at tt, ss_cold, ff_cold
and ff_cold_high, and the 100 us ramp on 12.5 mA at ff_hot_high.

Two things stopped it. A minimum-length clearing NMOS leaks as much as the
14 nA in a mismatch sample (idle, tt sample 1 held the delay node at 0.63 V); with a
0.42/1 device that sample enabled. And when ngspice finds no operating point by gmin or
source stepping, it runs a transient of 10 us, which a 0.1 ms delay leaves
disabled: with the long NMOS, tt sample 7 of the idle bench read 0.35 mW and
never settled. Every device added, removed or changed in type also moves the
later mismatch draws of the kit models (vref of tt sample 2 went from
0.885 V to 0.874 V), so make mismatch and the sign-off's mismatch rows are run
again with the fix.

The slow gear's rail follows vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scratch runs then showed that a timely enable alone does not suffice. With
vdd_pa up, vdd held at 1.6 V while en rose and the gear shifted, then taken
to its corner value, the vdd_pa current rose by 41 % at tt (1.6 to 1.8 V),
94 % at ff_cold (to 1.98 V), and 3.9-4.7 % at ss_hot and ss_cold (to
1.62 V). From 1.45 V it rose by 51-182 %. A 50 mV step of vdd in the slow
gear, with the supplies settled before en, moves the vdd_pa current by
+10.5 to +16.5 % 10 us after it, +7.8 to +14.4 % at 100 us and +2.3 to +4.3 %
at 500 us at tt, ss_hot, ss_cold and ff_cold (all signoff sim on the models
configuration, extracted core; the step bench drives vdd from a PWL source
with a 1 us edge 10 us after an en edge at 0.2 us and records 2 ms).

The pass device is short (L = 0.35 um) and its source sits on vdd through
30 ohm. In the slow gear its gate follows vdd through the Miller capacitor and
the second stage, so its Vsg held within 5 mV over the 0.2 V at tt, but its
source-drain voltage grows with vdd, and through its output conductance the
rail rose by 30 mV, about 150 mV per volt of vdd. Only the slow gear returns
that, over about 0.5 ms. The fast gear returns it within its settling. So the shift
must wait until vdd is within some 15-25 mV of its final value, which no level
detect can tell over 1.62-1.98 V, and a supply step in use moves the bias
beyond the 5 % budget for a burst. signoff/pending lists this as
slow_gear_supply.

First attempt at the step (scratch, not landed): the pass device at 2000/0.7 in place of
1000/0.35, its preset copy scaled alike. The 50 mV step then moved the
current by 6.3 % at tt and 5.7 % at ff_cold 10 us after it (10.5 and 11.2 %
before), but the fast gear's phase margin fell to 44.9 deg at ss_hot_lowrc,
under the 45 deg row, and 51.7 deg at tt (loop bench), because the doubled
gate area loads the second stage.

Second attempt at the step (scratch, not landed): a PMOS cascode of 3000/0.35 between the
pass device and the rail, its gate held a poly drop and one diode below vdd
by a 40 uA branch from ibias, so that the pass device's drain follows vdd.
Measured against the same run without the step (the step bench run twice,
with and without it), the step moved the current 10 us later by 12.3, 13.0,
17.9 and 13.1 % at tt, ss_hot, ss_cold and ff_cold without the cascode, and
with it by 5.8-6.5 % at tt but 16.4-24.8 % at ss_cold, for drops of
0.65-0.84 V. The 1000/0.35 pass device needs some 0.35 V of its own at
10 mA (BSIM vdsat 0.30-0.35 V). Over the 0.3 V of its degeneration and a
0.71 V rail, vdd at 1.62 V leaves the pair some 0.6 V, so one of the two
runs in triode whichever way the gate is set, and a pass device in triode
has more output conductance, not less. A first cut with the gate branch
switched by en also started too slowly: the cascode gate, 10 uA into 8 pF,
was still falling when the gear shifted.

Candidates: a local loop in the slow gear that holds the pass device's
current rather than its gate, which would also leave the rail load alone to
set the droop, or a pass device of lower output conductance with the second
stage redone for its larger gate.

Fix for the slow ramps: the supply hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is the second attempt at the slow ramps, after the longer power-good
delay of attempt 1.

The slow ramps need no level detect if the gear waits until the supplies have
stopped moving. khumbu_hold passes the gear timer's shift to the regulator
only once a hold node has fallen back to vss. vdd couples it up through 1 pF
and vcas through 3 pF behind 100 kohm, faster than its sink, one unit of the slow stage's
islow diode (5-8 nA), pulls it down; once both are still, the sink discharges
it in 0.2-0.8 ms and the gear shifts 1.3 us later. vcas rises with whichever
supply comes last, because it needs both vdd_pa and the iref mirror on vdd,
and it ends near vdd; vdd_pa itself would lift the node to some 2.5 V. Even so
the node is not held under vdd: in the sequence bench's orders it peaks at
2.04-2.06 V at ss_cold, ss_cold_low and ss_cold_split, 0.42-0.44 V over their
1.62 V vdd (0.57 V during the 100 us ramp, while vdd still rises), and at
2.04 V at ff_cold, 0.06 V over its 1.98 V vdd once vdd is up; vcas rests
0.15 V high before enable and the 3 pF carries it onto the node (scratch runs
of the sequence bench with the node saved, signoff sim on the crossings
configuration). That is over the 1.8 V devices' rating at the inverter's
gate and the sink's drain, for the hold's 0.2-0.8 ms after a power-up; it is
listed in signoff/pending as hold_node_rating. A capacitor from the node to
vss would cap it but leaves a late vdd_pa under the inverter's trip at
ff_hot_high; a detector with a lower trip than the inverter's would allow both. By estimate, the coupling beats the
sink for ramps of up to about 0.2 ms; the slowest ramp run is 100 us. With the supplies up an en edge finds the node at
vss, so settling from en and the idle bench's gear shift are as before.

In a first cut with 1 pF from vcas, a late vdd_pa alone (vdd up at 1 us,
vdd_pa ramped over 100 us from 700 us) lifted the node to only 0.97 V at
ff_hot_high, under the inverter's 0.99 V trip, and the gear shifted with
vref at 0.47 V of its final 0.90 V. With 3 pF behind 100 kohm the node reached
1.16-1.48 V at tt, ss_cold and ff_hot_high and the gear shifted with vref
within 0.3 mV of final (scratch runs of that order on this revision, signoff
sim on the crossings configuration).

The cell is instanced last in the amplifier, so that its devices draw their
mismatch after every other block's, whose samples stay those of the record.

The 3 pF first hung on vcas directly. It moved compress at ss_hot from 15.99
to 16.13 dBm OP1dB and its table EVM from -33.2 to -32.5 dB, though the
capacitor carries no current but at a supply ramp: the vcas follower sees it
at RF through the 1 pF to vdd. The 100 kohm in series leaves vcas as it was
above 0.5 MHz, and compress read 15.99 dBm and -33.16 dB again (signoff sim,
ss_hot, extracted core).

The benches' operating point with the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first make mismatch with the hold read some samples far from the record
before it: at tt, sample 7 of compress gave 21.14 dB of small-signal gain and
a table EVM of -30.14 dB against 21.97 dB and -33.87 dB, and sample 20 at
ff_cold -30.16 dB against -35.6 dB. Every sample that moved was one whose
operating point ngspice found only by its transient fallback, after gmin
and source stepping failed: 2 of 20 compress samples at tt, 3 at ss_cold and
6 at ff_cold, and as many idle samples.

That fallback is a transient from a cold start, 10 us long by default. vcas
rises in it, so the supply hold engaged as after a power-up, and the bench
began in the fast gear. Before the hold the gear had shifted within the same
10 us.

Compress, the burst, the two-tone and idle benches now set the fallback to
run 1 ms (optran), past the hold's release and the gear shift, so that they
begin in the slow gear as a settled operating point does. Under mismatch the
slow gear has then had some 0.5 ms (an estimate from the hold's discharge) to
move from the fast gear's point towards its own, not all of the way
(gear_drift_mismatch). Samples whose operating point converges are not touched. make mismatch
with the 1 ms fallback (doc/mismatch.rst) reads tt sample 7 at 21.86 dB and
-33.29 dB and ff_cold sample 20 at -35.26 dB, and no sample's OP1dB lies more
than 0.07 dB from the record before the hold; the small-signal gain of a few
fallback samples still differs by up to 0.44 dB and their table EVM by up to
1.05 dB, because the slow gear has not settled where a converged point would
have put it.

The peak after a power-up
~~~~~~~~~~~~~~~~~~~~~~~~~

With the hold the 2 us orders at ff_cold still peaked at 2.0-2.3 times final
(scratch runs of the sequence bench's pa_first order with 0.5 and 2 ns steps), while the idle bench's own
en edge peaked at 1.11 times. The two start from different states. The idle
bench's disabled operating point leaves vbd, the driver gate line, at 0.32 V
(node voltages of both benches just before enable, scratch runs at ff_cold):
while disabled the bias cell's switch leaves it to its diode, and the
operating point sets it by leakage. After a power-up nothing has charged it,
and the sequence bench enabled with vbd at 3 mV. The driver then conducts
late while the preset lifts the rail, which rose 43 mV over final at
ff_cold, and the power stage took 2.2 times its final current.

khumbu_hold therefore also holds vbd near the diode's threshold while enq is
low, at 0.44-0.53 V (operating point with en low at tt, ss_cold and ff_cold),
through a 0.42/20 PMOS (0.3-1.2 uA) that is off once enabled. A
power-up now finds the line where an en edge does. The ff_cold pa_first
peak fell to 1.35 times final with 0.5 ns steps (scratch run), and to 1.36
times with the bench's own 2 ns steps (make crossings).

Results with the supply hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

make crossings on this revision (doc/crossings.rst, sequence group,
extracted core), whose verdict now also judges each order's final vdd_pa
current against the first order's within 5 %, and whose 100 us order runs
1.3 ms, past the gear shift. Every order meets the three targets at the five
locked corners and the seven crossings. The rail rises at most 47 mV over
its final value and the vdd_pa current peaks at most 1.76 times final, both
at ff_hot_high in the 2 us orders (1.36 times at ff_cold, 1.12-1.27 times at
tt, ss_hot, ss_cold and ss_hot_lowrc). The 100 us order shifts to its slow
gear 277-929 us into the run, 0.18-0.83 ms after the ramp ends, and ends
within -0.6 to +0.6 % of the 2 us orders' final current. The LVT gate peaks
at 0.73 V, the LVT drain at 1.60 V and the cascode drain to gate at 3.46 V
over every order and crossing.

The slow gear's sensitivity to a vdd step is unchanged, since the regulator
is: the supply_step bench of make crossings gives +12.3 to +17.9 % 10 us
after a 50 mV step, +8.0 to +13.1 % at 0.1 ms and +1.0 to +4.4 % at 0.5 ms
at the five locked corners, listed as slow_gear_supply.

The sequence bench's peak also depends on its step. At ff_cold the idle
bench's own en edge peaks at 1.11 times final (1 ns steps), while a scratch
run of the delayed enable read 1.76, 1.76 and 1.69 times with 2, 1 and 0.5 ns
steps and 2.5-2.8 times with 10 ns steps.
