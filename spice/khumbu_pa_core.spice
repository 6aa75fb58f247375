.subckt khumbu_pa_core gp gn dp dn vcas gsense rep vss
* POWER DEVICES
xmp sp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=250 ad=140 as=146.72 pd=1070 ps=1121.36    ; 5 mA quiescent sits where class-AB expansion offsets compression, 60 mA peak within 0.4 V of gate swing
xmn sn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=250 ad=140 as=146.72 pd=1070 ps=1121.36

* CASCODES
xcp dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=150 as=153 pd=1030 ps=1050.6    ; over 1 mm keeps the knee near 0.75 V at the peak current
xcn dn vcas sn vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=150 as=153 pd=1030 ps=1050.6

* VCAS BYPASS
xcb vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                       ; 3.2 pF at the cascode gates, inside the route inductance

* REPLICA
xmr rep gsense vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=22.4 as=22.4 pd=171.2 ps=171.2      ; ten power fingers, ratio 25, for matching; ad and as include the strips of its dummies
.ends
