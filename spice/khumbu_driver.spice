.subckt khumbu_driver inp inn outp outn vrail vbd gmid vss
* INPUT MATCH
xcip inp ap sky130_fd_pr__cap_mim_m3_1 w=44 l=44          ; 4 pF DC block
xcin inn an sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcsp ap vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17          ; 0.59 pF shunt and the series L step 50 ohm down to the shunt resistor
xcsn an vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
lip ap ap1 1.9n
rip ap1 gp 3.73                                            ; Q 8 at 2.5 GHz
lin an an1 1.9n
rin an1 gn 3.73
xrsp gp gcm sky130_fd_pr__res_generic_po w=5 l=3          ; 29 ohm shunt sets S21 near 22 dB at tt with the drawn core
xrsn gn gcm sky130_fd_pr__res_generic_po w=5 l=3

* GATE BIAS
xrb vbd gcm vss sky130_fd_pr__res_high_po w=0.35 l=1.6     ; 2 kohm feed, no DC current, short enough to settle before the rail rises
xcg gcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          ; 1.8 pF, so common mode sees the shunt resistors too

* COMMON-SOURCE PAIR
xmp outp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5  ; 3 mA at 12.5 uA/um keeps vdsat low for the trough at OP1dB
xmn outn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* NEUTRALISATION
xcnp outp gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5           ; 53 fF, where the whole chain's differential reverse gain is least, against a device Cgd near 110 fF
xcnn outn gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CENTRE-TAPPED LOAD
lla outp ct1 1.05n                                         ; with k 0.4, 1.47 nH a side resonates the extracted power gates and the varactors
rla ct1 vrail 2.06
llb ct2 outn 1.05n                                        ; dotted at the tap, so differential current aids
rlb vrail ct2 2.06
kl lla llb 0.4
xcr vrail snub sky130_fd_pr__cap_mim_m3_1 w=50 l=50       ; 5 pF at the centre tap
xrsnub snub vss sky130_fd_pr__res_generic_po w=6 l=1.2    ; 10 ohm damps the common-mode gate resonance near 5 GHz

* GATE SENSE
xrgp outp gmid vss sky130_fd_pr__res_high_po w=0.35 l=19   ; 20 kohm, high against the gate node's RF impedance, so the pair averages the two power gates without loading the driver
xrgn outn gmid vss sky130_fd_pr__res_high_po w=0.35 l=19
xcs gmid vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16         ; 0.5 pF, pole near 30 MHz, ten times the fast gear's crossover; the replica filter at gsense follows it

* AM-PM COMPENSATION
* The power gates lose capacitance with the square of the drive. Each varactor
* has its gate on one output and its channel coupled to the other, and its
* channel DC is 0.7 of vrail, so it idles just under threshold and the bias
* follows the LVT corners with the rail.
xkp outn ca sky130_fd_pr__cap_mim_m3_1 w=40 l=40          ; 3.2 pF blocks
xkn outp cb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xvp ca outp ca vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=52 ad=18.85 as=19.58 pd=145.1 ps=150.7   ; l=0.5 for a sharp C-V foot, width for 250 fF of rise by OP1dB
xvn cb outn cb vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=52 ad=18.85 as=19.58 pd=145.1 ps=150.7
xrca ca vch vss sky130_fd_pr__res_high_po w=0.35 l=19     ; 20 kohm feeds
xrcb cb vch vss sky130_fd_pr__res_high_po w=0.35 l=19

* VARACTOR CHANNEL BIAS
* Ten equal segments, so the ratio holds over the poly corners. 3 uA from the rail
xrd1 vrail vd1 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd2 vd1 vd2 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd3 vd2 vch vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd4 vch vd4 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd5 vd4 vd5 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd6 vd5 vd6 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd7 vd6 vd7 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd8 vd7 vd8 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd9 vd8 vd9 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd10 vd9 vss vss sky130_fd_pr__res_high_po w=0.35 l=19
xcch vch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30         ; 1.8 pF holds the tap against the feeds' second harmonic
.ends
