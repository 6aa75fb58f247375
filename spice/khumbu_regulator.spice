.subckt khumbu_regulator en slow rep vref ibias islow vdd vss vrail
* START-UP SEQUENCE
* The driver gates settle behind their own 2 kohm feed, so the rail stays clamped
* for about 130 ns (up low) while the pass gate already rests on the copy. The rail
* then rises on the preset for about 70 ns (run low) before the OTA takes over.
* Both steps end at once when en falls.
xien en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1                                                     ; smallest kit logic
xr1 enb e1 vss sky130_fd_pr__res_high_po w=0.35 l=71                                                  ; 75 kohm
xc1 e1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                      ; 2 pF
xi1 e1 vss vss vdd vdd d1n sky130_fd_sc_hd__inv_1
xn1 en d1n vss vss vdd vdd upb sky130_fd_sc_hd__nand2_1
xiu upb vss vss vdd vdd up sky130_fd_sc_hd__inv_1
xr2 upb e2 vss sky130_fd_pr__res_high_po w=0.35 l=38                                                  ; 40 kohm
xc2 e2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xi2 e2 vss vss vdd vdd d2n sky130_fd_sc_hd__inv_1
xn2 up d2n vss vss vdd vdd runb sky130_fd_sc_hd__nand2_1
xir runb vss vss vdd vdd run sky130_fd_sc_hd__inv_1

* BIAS
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86     ; 80 uA from the bias cell, low vdsat for the tails
xta ta ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38         ; 50 uA a side, long so the tails do not shunt the degeneration
xtb tb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xm7 pg ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8     ; 200 uA second stage, so o1 sits low enough for the slow stage at 1.98 V
xmc vcs ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=264 l=2 nf=132 ad=38.28 as=38.86 pd=302.3 ps=306.9    ; 330 uA copy current

* INPUT SELECT
* While the preset holds, the inverting input sits on vref, so the first stage
* is balanced and o1 can rest on d1.
xgan ga run rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; gate load only
xgap ga runb rep vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbn ga runb vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbp ga run vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE
xma d1 ga ta vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5       ; weak inversion leaves the tails 0.2 V at ss_cold
xmb of vref tb vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xrg ta tb vss sky130_fd_pr__res_high_po w=0.35 l=41                                                   ; 44 kohm sets the OTA transconductance, no DC drop
xla d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=4 ad=2.61 as=3.48 pd=17.48 ps=23.16           ; long, so load mismatch adds less offset; d1 sits at o1
xlb of d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=4 ad=2.61 as=3.48 pd=17.48 ps=23.16

* GEAR SHIFT
* Once settled, the fast stage is parked on its own mirror diode and the slow
* stage alone drives o1, which moves the crossover below 10 kHz. The envelope
* then meets only the flat droop of the rail load, while the quiescent point is
* still held from the power gates. The slow stage is always on, so nothing in
* it moves at the shift.
xsi slow vss vss vdd vdd slowb sky130_fd_sc_hd__inv_1                                                   ; smallest kit logic, the switches' other phase
xtn of slowb o1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; o1 carries only the fast stage's signal current
xtp of slow o1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; opposite channel charge at the shift
xkn of slow d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; parks the fast stage balanced
xkp of slowb d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLOW STAGE
* Biased while disabled, when both its inputs sit on vref, so its nA nodes are
* already balanced when the gear shifts. Its mirror is small for the same reason:
* the mirror pole lies several times above the slow crossover.
xsd islow islow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84     ; two units, so xse, twenty times longer, copies about a twentieth
xse sp islow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; one unit of the tail's length, 0.5-1.0 nA over the corners
xsp sp sp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        ; same as the tail, so it copies 1:1
xs2 st sp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        ; 0.5-1.0 nA tail, weak inversion, so the slow crossover stays under 1 kHz
xsa sc ga st vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; PMOS, so st follows vref down at enable; narrow, so st clears o1 by 0.12 V at 1.98 V and 85 C
xsb o1 vref st vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc sc sc sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; cascoded mirror, its output sees the diode's drain voltage
xsm sn sn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk o1 sc sk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso sk sn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xm6 pg o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=5 ad=2.9 as=5.8 pd=21.16 ps=42.32            ; short for the output pole, at the current density of the load
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=87 l=87                                                       ; 15 pF, 6.7 V/us on the tail current
xrz cz pg sky130_fd_pr__res_generic_po w=1 l=31                                                       ; 1.5 kohm moves the Miller zero to the left half plane

* PASS DEVICE
xrs vdd ps sky130_fd_pr__res_generic_po w=16 l=10                                                     ; 30 ohm, 0.3 V at 10 mA
xmp vrail pg ps vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 nf=200 ad=145 as=146.4 pd=1058 ps=1069  ; 10 mA saturated at ss_cold, 1.62 V

* PASS GATE PRESET
xrsc vdd cs sky130_fd_pr__res_generic_po w=2 l=31                                                     ; 25 times the degeneration
xmpc vc vc cs vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9        ; 1/25 of the pass, 8.3 mA preset, under the least need of the rail at 170 ohm
xpgn pg runb vc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      ; NMOS only, so it opens before the copy loses its sink
xmsc vc runb vcs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; under 30 mV at 330 uA
xmsr vrail run vcs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpon o1 runb d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      ; carries the Miller current while pg settles
xpop o1 run d1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpu1 pg en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; pass off while disabled, no DC load
xpu2 o1 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; high Vt, its leakage would offset the slow stage

* RAIL
* After the preset the copy current is steered into the rail, so its large sink
* never leaves saturation and the OTA bias line is not kicked. The rail carries
* no capacitor of its own, so its droop under drive is the rail load alone at
* every envelope rate; the centre tap keeps its RF decoupling in the driver.
xrl vrail vss sky130_fd_pr__res_generic_po w=4 l=14                                                   ; 170 ohm sets the droop; with more the gain dips 1 dB at ss_cold
xcl vrail upb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74         ; holds the rail under 0.2 V against the preset current
xrr rep vref sky130_fd_pr__res_generic_po w=1 l=40                                                    ; 2 kohm, replica gain near 15 with its own output resistance

.ends
