.subckt khumbu_output dp dn vdd_pa vss rf_out
* DRAIN FEED AND SECOND-HARMONIC TRAPS
lfp vdd_pa fp 3n                                           ; 47 ohm, trades feed loss against the 5 GHz common-mode short
rfp fp dp 5.89                                             ; Q 8 at 2.5 GHz
lfn vdd_pa fn 3n
rfn fn dn 5.89
lhp dp hp1 3.27n                                           ; series resonant at 5 GHz, shorts the common-mode second harmonic that lifted the Psat peak past the cascode rating
rhp hp1 hp2 6.42                                           ; Q 8 at 2.5 GHz
xsp hp2 vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4      ; 0.31 pF, seen as 0.41 pF at 2.5 GHz, leaves the drain just inductive enough for a balanced lattice
lhn dn hn1 3.27n
rhn hn1 hn2 6.42
xsn hn2 vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xcd vdd_pa vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140     ; 39 pF, resonates the 0.5 nH supply lead near 1.1 GHz, below the band

* DC BLOCKS
xbp dp bp sky130_fd_pr__cap_mim_m3_1 w=50 l=50            ; 5 pF, its 13 ohm is taken up in the drain tuning
xbn dn bn sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LATTICE BALUN
lbp bp b1 6.2n                                             ; 97 ohm arm, the geometric mean of the 190 ohm balanced port and 50 ohm
rbp b1 rf_out 12.18                                        ; Q 8
xcbn bn rf_out sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8   ; 0.64 pF from C = L/(Rs^2 + (wL)^2), which keeps the arms balanced with lossy inductors
xcbp bp vss sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8
lbn bn b2 6.2n
rbn b2 vss 12.18
.ends
