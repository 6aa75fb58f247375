* sixteen LVT fingers as Magic extracts them, drain and source alternating
.subckt fingers d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X3 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X4 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X5 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X6 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X7 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X8 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X9 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X10 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X11 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X12 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X13 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X14 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X15 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
.ends fingers
