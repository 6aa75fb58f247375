.subckt khumbu_regulator en rep vref ibias vbd vdd vss vrail vcopy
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
xm7 pg ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18       ; 100 uA second stage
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
xmb o1 vref tb vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xrg ta tb vss sky130_fd_pr__res_high_po w=0.35 l=82                                                   ; 87 kohm sets the OTA transconductance, no DC drop
xla d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=2.9 as=5.8 pd=21.16 ps=42.32            ; long, so load mismatch adds less offset
xlb o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=5 ad=2.9 as=5.8 pd=21.16 ps=42.32

* SECOND STAGE
xm6 pg o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=5 ad=2.9 as=5.8 pd=21.16 ps=42.32            ; twice the load W/L at half the length, for the output pole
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
xpu2 o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAIL
* After the preset the copy current is steered into the rail, so its large sink
* never leaves saturation and the OTA bias line is not kicked.
xrl vrail vss sky130_fd_pr__res_generic_po w=4 l=14                                                   ; 170 ohm sets the droop; with more the gain dips 1 dB at ss_cold
xcl vrail upb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74         ; holds the rail under 0.2 V against the preset current
xrr rep vref sky130_fd_pr__res_generic_po w=1 l=40                                                    ; 2 kohm, replica gain near 15 with its own output resistance

* RAIL COPY
* The loop regulates a quarter-scale copy of the pass device and of every rail
* load, and the replica gate hangs on the copy. The rail follows the pass gate
* open loop, so its droop under drive is the rail load alone at every envelope
* rate and the loop never undoes it. The rail carries no capacitor of its own
* for the same reason; the centre tap keeps its RF decoupling in the driver.
xrq1 vdd q1 sky130_fd_pr__res_generic_po w=16 l=10                                                    ; four degeneration units in series
xrq2 q1 q2 sky130_fd_pr__res_generic_po w=16 l=10
xrq3 q2 q3 sky130_fd_pr__res_generic_po w=16 l=10
xrq4 q3 qs sky130_fd_pr__res_generic_po w=16 l=10
xmq vcopy_r pg qs vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 ; a quarter of the pass
xlq1 vcopy_r l1 sky130_fd_pr__res_generic_po w=4 l=14                                                  ; four rail load units in series
xlq2 l1 l2 sky130_fd_pr__res_generic_po w=4 l=14
xlq3 l2 l3 sky130_fd_pr__res_generic_po w=4 l=14
xlq4 l3 vss sky130_fd_pr__res_generic_po w=4 l=14
xmcq vcopy_r ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=2 nf=33 ad=9.57 as=10.15 pd=75.57 ps=80.15 ; a quarter of the copy current
xcq vcopy_r vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55                                                 ; 6 pF, copy pole near 60 MHz like the old rail's
xclq vcopy_r upb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       ; clamped with the rail
xsq vcopy_r vcopy sky130_fd_pr__res_generic_po w=8 l=1                                                ; 6 ohm, the route and load-inductor drop to the power gates
xdq vcopy vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  ; a quarter of the driver pair
.ends
