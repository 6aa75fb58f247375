AM-PM from the power gates
==========================

The first whole circuit turned 15-19 deg of AM-PM by the OP1dB step of the
compress bench at every corner, and its own AM-AM and AM-PM table gave an EVM
of -24.6 dB at ss_hot on the OFDM record at +5 dBm average output.

Cause
-----
With the drawn gate resistance in the top cell, compress read the first-harmonic
admittance of the power gates through that resistor (schematic):

======== ============ ============ ============ ============
Corner   C small sig. C at OP1dB   R small sig. R at OP1dB
======== ============ ============ ============ ============
tt       1444 fF      1322 fF      630 ohm      852 ohm
ss_hot   1416 fF      1306 fF      517 ohm      756 ohm
======== ============ ============ ============ ============

The gate capacitance falls by about 120 fF a side by OP1dB and the gate loss
falls too. The driver's channel current and the gate voltage place the
interstage at +19 deg (inductive) at small signal, and it moves to +40 deg at
OP1dB at tt, while the driver's own channel current lags by 8.6 deg. The
interstage admittance change equals the gate's, so the phase lead is the power gate
and not the driver or the input network (under 0.1 deg). Three checks
ruled out the other candidates at tt:

- A stiff rail (1 uF on the rail, diagnostic only) removed the 31 mV rail
  drift but left the phase against output power unchanged.
- Retuning the interstage alone (load 1.64 to 2.0 nH) moved OP1dB by up to
  1.2 dB and made the table EVM worse, -24.2 to -25.1 dB.
- The coupling of the centre-tapped load (k 0.2 to 0.8) moved the common-mode
  second harmonic at the gates and changed AM-PM by at most 1.5 deg.

Compensation sized for a rising gate capacitance would add to the error.

Fix
---
An anti-parallel pair of LVT NMOS capacitors (2 x w=130 l=0.5) is placed
across the driver outputs, whose capacitance rises with the differential swing.
It is AC-coupled by 3.2 pF MIM capacitors and held at vss by 20 kohm poly
feeds, so the pair has no body bias and its onset does not follow the gate DC.
The gate DC rises from 0.64 V at ss_hot to 0.71 V at ss_cold. The load
inductors drop to 1.32 nH to take up the pair's own capacitance.

Attempts, compress at tt, ss_hot and ss_cold (schematic), load retuned each time:

================================================ ============ ============ ============
Attempt                                          tt           ss_hot       ss_cold
================================================ ============ ============ ============
none, gate resistance in place                   -26.1 dB     -24.8 dB     -26.5 dB
pair across outp and outn, body at vss, w=100    -32.1 dB     -34.9 dB     -27.5 dB
same with nfet_05v0_nvt l=0.9, or LVT l=1        -32.3 dB     not run         -27.4 dB
AC-coupled pair at vss, w=130, 1.32 nH (in)      -32.4 dB     -31.7 dB     -31.0 dB
================================================ ============ ============ ============

The direct pair sits on the gate DC, so its onset follows the LVT threshold
with body effect and it gave ss_cold a fifth of its effect at ss_hot. Larger
pairs reach -30.8 dB at ss_cold but take ss_hot OP1dB to 13.8 dB, because the
pair's own loss in inversion compresses the interstage.

am_pm_deg is signed (a lead is positive) and taken at the first step
compressed by 1 dB or more. The target is judged on its magnitude, and
am_pm_max_deg gives the largest magnitude up to that step.

Results of the final circuit (compress, chain and sparam at each corner, schematic;
deg, deg, dB, dBm, %, dB, dB):

============= ======== ======== ======== ======== ======== ======== ========
Corner        AM-PM    max |.|  EVM      OP1dB    PAE      chain    S21 min
============= ======== ======== ======== ======== ======== ======== ========
tt                -7.5      7.5    -32.4     17.9     30.3     20.7     20.5
ss_hot            -1.8      4.6    -31.7     16.2     26.8     19.7     18.7
ss_cold           -6.3      7.0    -31.0     18.0     34.4     24.2     24.0
ss_hot_lowrc      -0.2      4.9    -32.2     14.1     18.9     18.1     17.8
ff_cold           -8.9      8.9    -35.1     18.6     29.7     21.4     21.6
============= ======== ======== ======== ======== ======== ======== ========

Open items:

- ff_cold turns -8.9 deg by its OP1dB step against 8 deg, because the pair
  overcompensates where the LVT threshold is low and the swing largest.
- ss_cold stands at the -31 dB EVM target with no margin (-30.997 dB).
- The driver drain trough at OP1dB is now 0.072 V at tt and 0.077 V at
  ff_cold, at or under the driver Vdsat (0.107 and 0.077 V), because the
  compensated interstage carries more gate swing at the 1-dB point.
- The cascode drain-to-gate peak at ff_cold is 5.497 V, under the 5.5 V
  rating with no margin. It is set at the top of the sweep by the drain
  waveform, which the output network and not the interstage shapes.

Retune for the drawn core
-------------------------
The extraction of the drawn core adds about 300 fF a side to the power
gates, so with 1.32 nH the interstage peaked near 2.40 GHz and S21 at the
upper band edge fell to 14.8 dB at ss_hot (sparam, extracted core). We cut
the load to 1.1 nH (k 0.4), which centres the tank near 2.6 GHz at tt. The
extra capacitance also lowers the tank's impedance at resonance, so the peak
S21 fell by about 1 dB. We took it back at the input rather than from the
driver bias. The gate shunt resistors are raised from 15 to 29 ohm and the
L-section is retuned to 0.59 pF and 1.9 nH, which keeps the differential S11
under -18 dB in the band.

Attempts, compress (extracted core), varactor pair of 2 x w=130 unless noted:

============================================ ============ ============ ============
Attempt                                      tt           ss_hot       ss_cold
============================================ ============ ============ ============
1.32 nH, as before                           -30.6 dB     -31.8 dB     -28.2 dB
1.1 nH                                       -29.8 dB     -28.3 dB     -27.6 dB
1.2 nH (S21 at ss_hot falls to 15.9 dB)      not run      not run      -27.9 dB
pair w=100 with 1.15 nH                      not run      not run      -27.4 dB
pair w=160 with 1.05 nH                      not run      not run      -27.3 dB
single-ended nfet_01v8 at vbd, w=260 a side  -24.8 dB     not run      not run
1.1 nH, 29 ohm shunt (in)                    -29.3 dB     -28.1 dB     -27.9 dB
============================================ ============ ============ ============

With the zero-bias pair the EVM target was not met at four of the five
corners. Between small signal and OP1dB the gate capacitance falls by 110 to
150 fF a side, roughly as the square of the drive, from about 10 dB below
OP1dB. The zero-bias pair only conducts once its swing nears the LVT
threshold, in the last 4 to 5 dB, so the phase led by 8.5 to 11 deg in the
middle of the sweep, where most of the OFDM record's peaks lie. A wider pair
does not shift the phase lead. When the tank sat below 2.5 GHz (1.32 nH), the same
loss of capacitance pulled the tank onto the carrier, which flattened AM-AM
and hid part of the phase lead. The single-ended nfet_01v8 attempt above pumped the
common mode and compressed early.

Biased varactors
----------------
The pair is replaced by two LVT varactors (w=130 l=0.5) with the gate on one
driver output and the channel coupled by 3.2 pF to the other, so they draw no
common-mode current. The channel DC is 0.7 of vrail, taken from a divider of
ten equal high-resistance poly segments, so each varactor idles just under
its threshold and the bias follows the LVT corners with the rail. The load
inductors drop to 1.05 nH.

A stand-alone testbench of the varactors between ideal drives gave the rise
in first-harmonic capacitance a side from 40 to 400 mV of single-ended swing.
A channel at 0.57 of vrail gave 115 fF at ss_hot against 259 fF at ss_cold
(w=100), because the C-V foot is softer when hot. Deeper biases even this out
(0.8 of vrail gives 185 and 227 fF) but start later. Short devices (l=0.15)
rise by under 40 fF, as overlap capacitance dominates.

Attempts, compress (extracted core), table EVM and largest AM-PM magnitude:

================================= ============== ============== ============== ============== ==============
Varactors, channel DC, load       tt             ss_hot         ss_cold        ss_hot_lowrc   ff_cold
================================= ============== ============== ============== ============== ==============
w=100 l=0.15, 0.2, 1.1 nH         -24.4 / 18.5   not run        -24.9 / 14.9   not run        -27.5 / 15.6
w=100 l=0.5, 0.57, 1.05 nH        -30.4 / 8.0    -26.5 / 14.4   -35.3 / 3.8    not run        not run
w=110 l=0.5, 0.8, 1.1 nH          -30.7 / 10.2   -29.5 / 8.2    -28.9 / 8.6    not run        not run
w=120 l=0.5, 0.64, 1.05 nH        -31.8 / 5.1    -29.2 / 8.9    -35.6 / 12.2   -27.9 / 7.3    -34.5 / 22.1
w=130 l=0.5, 0.7, 1.05 nH (in)    -31.9 / 11.3   -30.6 / 6.7    -34.0 / 14.7   -28.4 / 6.6    -34.5 / 25.0
================================= ============== ============== ============== ============== ==============

The varactors improve the table EVM at every corner, by 1.4 to 6.1 dB, and
the worst corner moves from -27.0 to -28.4 dB. The mid-sweep lead falls to
3.5 deg at tt and 6.6 deg at ss_hot, but the varactors keep gaining
capacitance past OP1dB at the cold corners and tt, so the phase turns to a
lag of 11 to 25 deg by the OP1dB step there. No single channel ratio met
both the hot and the cold corners, because at the ratios that start early
enough the varactors rise 1.5 to 2.3 times as much at ss_cold as at ss_hot.

Series cap on the varactors
---------------------------
A series MIM between each varactor channel and the far output caps what the
varactor can add. Once the varactor's capacitance nears the series cap, its
contribution saturates, and its share of the swing falls. This acts on the
late, large-swing part of the rise that overshoots at the cold corners. The
series cap also divides the swing at small drive, so the varactor is widened
to keep the early rise that the hot corners need.

Attempts, compress (extracted core), table EVM in dB and largest AM-PM
magnitude in deg, load 1.05 nH unless noted:

=============================== ============== ============== ============== ============== ==============
Varactors, series cap, ratio    tt             ss_hot         ss_cold        ss_hot_lowrc   ff_cold
=============================== ============== ============== ============== ============== ==============
w=130, 3.2 pF, 0.7 (in)         -31.9 / 11.3   -30.6 / 6.7    -34.0 / 14.7   -28.4 / 6.6    -34.5 / 25.0
w=240, 0.6 pF, 0.6              not run        -23.8 / 19.2   -30.5 / 7.5    -23.8 / 16.6   -30.5 / 7.5
w=200, 0.8 pF, 0.7              not run        -26.2 / 13.6   -31.2 / 6.8    -25.5 / 12.6   -32.5 / 9.6
w=200, 0.8 pF, 0.6              not run        -24.7 / 17.1   not run        not run        -32.3 / 7.9
w=160, 1.0 pF, 0.7              not run        not run        -31.3 / 6.7    not run        -33.8 / 13.6
w=160, 1.0 pF, 0.6              not run        -25.3 / 15.9   not run        not run        -33.6 / 9.9
w=130, 1.6 pF, 0.6              not run        -26.5 / 13.6   not run        not run        -34.8 / 16.1
w=130, 1.6 pF, 0.7              not run        not run        -31.4 / 6.1    not run        -35.3 / 15.4
w=160, 1.6 pF, 0.6              not run        -27.5 / 11.8   not run        not run        -33.8 / 17.5
w=180, 1.6 pF, 0.7              not run        not run        not run        -28.4 / 6.5    -33.7 / 21.0
w=220, 1.2 pF, 0.7              not run        not run        not run        -27.9 / 8.2    -33.9 / 16.6
w=200, 1.4 pF, 0.7              not run        not run        not run        -28.4 / 7.0    -33.9 / 19.3
w=160, 2.0 pF, 0.7              -32.0 / 8.2    -30.9 / 6.4    -34.5 / 15.4   -28.5 / 5.8    -33.6 / 22.5
w=200, 2.0 pF, 0.7, 1.0 nH      not run        -33.4 / 5.2    not run        -29.8 / 5.0    -33.6 / 27.2
w=200, 2.0 pF, 0.7              -36.2 / 5.4    -35.6 / 4.5    -35.5 / 16.8   -32.0 / 4.3    -33.4 / 22.9
=============================== ============== ============== ============== ============== ==============

Every series cap that brought ff_cold under 10 deg (0.6 to 1.0 pF) left the
hot corners short of compensation, with a lead of 12.6 to 19.2 deg and an EVM
of -23.8 to -26.2 dB. A channel at 0.6 of vrail did not restore them. Between
1.2 and 1.6 pF, ss_hot_lowrc fell short of the -28.5 dB floor.

The 2 pF cap with w=200 gave an EVM of -32 dB or better at every corner and
lowered the worst AM-PM from 25.0 to 22.9 deg, but the wider varactor's loss
took Psat at ss_hot to 16.2 dBm and at ss_hot_lowrc to 16.8 dBm, under the
17 dBm row, and OP1dB at ss_hot to 14.3 dBm. With w=160 Psat at ss_hot was
16.8 dBm, and with 1.0 nH it was 16.6 dBm. The circuit at ss_hot had 17.0 dBm
of Psat and no room for more varactor loss, so none of these replaced it. The
hot and cold corners pull the series cap in opposite directions, and a cure
must add no loss at ss_hot.

Results of the biased varactors (compress, chain and sparam at each corner,
extracted core; deg, deg, dB, dBm, %, mV, dB, dB):

============= ======== ======== ======== ======== ======== ======== ======== ========
Corner        AM-PM    max |.|  EVM      OP1dB    PAE      drift    chain    S21 min
============= ======== ======== ======== ======== ======== ======== ======== ========
tt               -11.3     11.3    -31.9     18.1     33.0      -41     22.1     22.1
ss_hot             1.0      6.7    -30.6     15.9     26.7      -56     20.6     19.9
ss_cold          -14.7     14.7    -34.0     17.9     34.7      -67     24.6     24.8
ss_hot_lowrc      -6.6      6.6    -28.4     16.5     29.1      -34     19.7     19.6
ff_cold          -25.0     25.0    -34.5     19.5     36.6      -29     23.1     23.2
============= ======== ======== ======== ======== ======== ======== ======== ========

Every locked row holds, with K and B1 met in both modes at every corner.
Open items:

- ss_hot_lowrc stands at -28.4 dB, short of the -31 dB target and of the
  -28.5 dB floor.
- The AM-PM magnitude at the OP1dB step exceeds 8 deg at tt, ss_cold and
  ff_cold, where the varactors overcompensate.
- The driver drain trough at OP1dB is 0.064 V at tt and 0.060 V at ff_cold,
  under the driver Vdsat (0.107 and 0.077 V).
- The rail drift at OP1dB is 29 to 67 mV, far from the 5 mV aim. The
  cascode drain-to-gate peak is 4.93 V at ff_cold.
