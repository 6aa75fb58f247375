Quiescent accuracy under mismatch, and the loop's slow gear
==========================================================

The rail copy of the note on envelope-rate memory made the rail's droop flat,
but left the rail's DC to the matching of the copy. The rail is about 10 mA
into about 80 ohm, so 1 % between the pass device and its copy moves the power
gates by 8 mV, which near threshold is 15-25 % of the quiescent current. Under
mismatch (compress, 10 samples, extracted core) OP1dB fell to 9.6-11.7 dBm and
PAE to 9.3-11.9 % in single samples at tt, ss_hot and ss_cold, and the replica
ratio spread to 53 % (3 sigma, idle, 20 samples at tt). We now sense the
quiescent point from the power gates again and keep the loop out of the
envelope band by time.

Design
------

The loop is the replica loop of the first landing, without the rail's own
capacitor. The driver's gate-sense network (20 kohm from each output, 0.5 pF)
feeds the replica gate through the 1 kohm and 2 pF filter to the core ground.
The rail copy is removed.

The loop has two gears:

- Fast, from the qualified enable: the degenerated first stage drives the
  Miller integrator node o1. The crossover is 2.3-3.2 MHz with 53-59 deg of
  phase margin (loop bench, both gears opened at one operating point), and the
  quiescent current settles within 5 % in 0.30-0.73 us.
- Slow, from a timer in khumbu_enable (470 kohm and 4 pF from enq, 0.79-1.42 us
  after en over the corners): the fast first stage is parked on its own mirror
  diode, so its currents and node voltages do not change, and a PMOS-input
  stage with a tail of 0.5-1.0 nA alone drives o1. The crossover falls to
  0.34-0.83 kHz with 89 deg of margin. The envelope meets only the flat droop
  of the 170 ohm rail load, while the mean of the power gates is still held.

The slow stage is biased while disabled, from a never-switched branch of 11-15 nA (operating point at the five corners, schematic) of
the bias cell (islow), and its inputs then both sit on vref, so its nA nodes
are already balanced when the gear shifts. Its NMOS mirror is cascoded and
small (2/4), which keeps its pole several times above the slow crossover and
its systematic offset near 1 mV.

Figures at the five corners (signoff sim of idle and loop, extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Step at the shift, quiescent current
     - -0.14 to -0.02 %
   * - Drift over 5 ms after the shift, at 85 C
     - -0.55 to +0.31 %
   * - Fast-gear current against the settled slow gear
     - within 1.2 %
   * - Replica ratio error at the corners
     - -0.80 to +0.81 %

Under mismatch OP1dB is 17.58-18.54 dBm and PAE 30.3-33.1 % over the 20
samples of the locked rows at tt, and the replica ratio's 3 sigma is 12.9 %
(signoff run, extracted core). make mismatch runs the same 20 samples at every
corner (doc/mismatch.rst): every sample meets OP1dB and PAE at tt, ss_hot,
ss_hot_lowrc and ff_cold, and 16 of 20 at ss_cold, where four samples find
their 1-dB point in the early gain dip of the class-AB pair (6.4-8.6 dBm).

Two weaknesses remain under mismatch:

- The slow stage settles at its own offset, not the fast stage's. Its offset
  reaches the replica's drain and, through the short replica's DIBL, the
  quiescent current, so over the first millisecond after the shift the
  current moves by -12.6 to +9.5 % (drift_5ms_pct over the five corners),
  against -0.55 to +0.31 % without mismatch. Matching the two stages'
  offsets, or zeroing the slow stage's against the fast gear's state at the
  shift, is the next step.
- The gain dip at ss_cold, above.

Track and hold against the gear shift
-------------------------------------

A track and hold is the same circuit with the slow stage left out: o1 then
floats on the Miller capacitor after the shift, and the pass gate holds. We ran
it at the five corners (idle, extracted core):

- The step at the hold is -0.06 to -0.03 %, as for the gear shift.
- The drift over 5 ms at 85 C is -4.4 to -3.2 %, under the 5 % budget but with
  little room, and it comes from the leakage on o1.
- With en held, nothing defines the held point. In the operating point it goes
  where leakage takes it: 90-134 mA a side (up to 1 W of quiescent power) at
  tt, ss_cold and ff_cold, and nothing at ss_hot and ss_hot_lowrc. A continuous transmission
  or a long enable would do the same, and no bench could start from a settled
  bias. This is the fault slow_stage_left_out, which fails settle.

The gear shift keeps a defined operating point and a loop that stays closed,
so we use it.

Drive before the shift
----------------------

A -4 dBm tone from 0.4 us to 1.6 us after en, across the shift at tt (transient,
scratch run on the extracted core): the fast gear undoes the droop while the
tone is on, the shift takes that pass gate, and when the tone stops the rail
rises 62 mV and the quiescent current stands at 12.2 mA against 4.9 mA. The
slow gear returns it with a time constant near 0.3 ms; a track and hold would
keep it. Drive must therefore start after the shift, 1.5 us after en at the
slowest corner.

Long bursts
-----------

In a burst much longer than the slow time constant (about 0.3 ms) the slow
gear returns the mean of the power gates to its idle value, so the bias then
droops about the burst's mean rather than about idle. The burst's mean droop
is not printed by any bench. Its rail ripple at +5 dBm average is 8.5-23 mV
peak to peak (model bench, signoff run), against a droop of 31-67 mV by the
OP1dB step of compress, so the shift of the operating point is a fraction of
the ripple. A whole long burst was not simulated, because the slow gear's time
constant would need milliseconds of RF.

Supply steps and slow ramps
---------------------------

What the slow gear holds is the pass gate against vdd, not the pass device's
current. Its output conductance then carries vdd onto the rail: a 50 mV step
of vdd moves the quiescent current by 12.3-17.9 % 10 us after it and still by
1.0-4.4 % after 0.5 ms (supply_step bench, make crossings), which is open in
signoff/pending as slow_gear_supply. A supply still ramping when the gear
shifted used to leave the bias wrong for milliseconds; khumbu_hold now keeps
the fast gear until both supplies are still, and a 100 us ramp ends within
0.6 % of a 2 us one (sequence bench, make crossings; note on supply
sequencing).

Attempts
--------

1. A PMOS slow pair of 8/4 with an 8/4 NMOS mirror, biased from ibias: the
   mirror pole fell near the slow crossover, and the stage's nodes, which
   started from their disabled state, settled over tens of microseconds after
   the shift. The quiescent current dipped 7 % (tt).
2. Biased while disabled from islow, with a small cascoded mirror: the dip fell
   to 1.5 %. The cascode took the systematic offset from 10.5 mV to 2.8 mV.
3. At ff with 1.98 V and 85 C the slow pair's tail node stood no higher than
   o1, so the slow stage lost its output and the current fell 57 % over 5 ms.
   The pair was made 1/16 and the second stage 200 uA, which lowers o1; the
   fast stage's mirror was narrowed to keep d1 at o1. The margin is now 0.12 V
   there.
4. With the second stage at 200 uA the settling at ss_cold rose to 0.94 us,
   because after the preset the replica is off and the degenerated first
   stage ramps the rail at a rate set by its resistor. Halving the
   degeneration to 44 kohm gives 0.73 us and moves the crossover into
   2.3-3.2 MHz.
