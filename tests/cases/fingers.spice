* khumbu_pa_core, extracted by Magic
.subckt core gp dp vcas sp vss
X0 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.3 ps=2 w=4 l=0.15
X1 vss gp sp vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.58 ps=4.58 w=4 l=0.15
X2 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.3 ps=2
+ w=4 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.3 ps=2 w=4 l=0.15
X4 dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.5
X5 sp vcas dp vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.5
X6 vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Cw0 dp vss 12.5f
Cw1 gp sp 3.2e-15
.ends core
