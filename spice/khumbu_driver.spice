.subckt khumbu_driver inp inn outp outn vrail vbd gsense vss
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
lla outp ct1 1.1n                                          ; with k 0.4, 1.54 nH a side resonates the extracted power gates and the compensation pair
rla ct1 vrail 2.16
llb ct2 outn 1.1n                                         ; dotted at the tap, so differential current aids
rlb vrail ct2 2.16
kl lla llb 0.4
xcr vrail snub sky130_fd_pr__cap_mim_m3_1 w=50 l=50       ; 5 pF at the centre tap
xrsnub snub vss sky130_fd_pr__res_generic_po w=6 l=1.2    ; 10 ohm damps the common-mode gate resonance near 5 GHz

* GATE SENSE
xrgp outp gsense vss sky130_fd_pr__res_high_po w=0.35 l=19 ; 20 kohm
xrgn outn gsense vss sky130_fd_pr__res_high_po w=0.35 l=19
xcs gsense vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16       ; 0.5 pF, pole near 30 MHz

* AM-PM COMPENSATION
* The power gates lose capacitance as the drive rises and lead the phase. The
* anti-parallel pair gains capacitance with the differential swing and cancels it.
* Its nodes sit at vss through the poly feeds, so the pair has no body bias and
* its onset does not follow the gate DC, which rises at the cold corners.
xkp outp va sky130_fd_pr__cap_mim_m3_1 w=40 l=40          ; 3.2 pF blocks, five to ten times the pair
xkn outn vb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xvp va vb va vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=52 ad=18.85 as=19.58 pd=145.1 ps=150.7   ; 2.5 um fingers contacted at both ends
xvn vb va vb vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=52 ad=18.85 as=19.58 pd=145.1 ps=150.7
xrva va vss vss sky130_fd_pr__res_high_po w=0.35 l=19     ; 20 kohm, 64 ns with the block
xrvb vb vss vss sky130_fd_pr__res_high_po w=0.35 l=19
.ends
