.subckt khumbu_pa_core gp gn dp dn vcas gsense rep vss
* POWER DEVICES
* Fingers are repeated by m (mult sets the mismatch area), not drawn as nf, because the kit's body
* resistances are set per instance: an nf device keeps one finger's substrate network for all of them.
xmp sp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.56 as=0.58688 pd=4.28 ps=4.48544 mult=250 m=250 ; 1 mm: 5 mA quiescent sits where class-AB expansion offsets compression, 60 mA peak within 0.4 V of gate swing
xmn sn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.56 as=0.58688 pd=4.28 ps=4.48544 mult=250 m=250

* CASCODES
xcp dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.5 as=1.53 pd=10.3 ps=10.506 mult=100 m=100 ; over 1 mm keeps the knee near 0.75 V at the peak current
xcn dn vcas sn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.5 as=1.53 pd=10.3 ps=10.506 mult=100 m=100

* VCAS BYPASS
xcb vcas vbyp sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                      ; 3.2 pF at the cascode gates, inside the route inductance
xrb vbyp vss sky130_fd_pr__res_generic_po w=6 l=2                                                       ; 16 ohm, with about 4 ohm a head unmodelled: damps the bypass's series resonance with the core's 0.1 nH ground return near 8.5 GHz

* REPLICA
xmr rep gsense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=2.24 as=2.24 pd=17.12 ps=17.12 mult=10 m=10 ; ten power fingers, ratio 25, for matching; ad and as include the strips of its dummies
.ends
