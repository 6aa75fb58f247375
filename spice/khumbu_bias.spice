.subckt khumbu_bias iref en vdd vdd_pa vss rep vbd vcas vref ibias islow
* ENABLE
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; drives the output switches only
xein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE BRANCH
xm0 s0 gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74          ; mirror unit, 20 uA near weak inversion for headroom
xm0c gm iref s0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrc gm iref vss sky130_fd_pr__res_high_po w=0.35 l=14                                                ; 15 kohm, 0.3 V keeps the unit out of triode

* MIRROR OUTPUTS
* The mirror stays biased while disabled and each output is cut by a series
* switch, so enabling does not recharge the gate lines from the 20 uA reference.
xm1 s1 gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18      ; 10 units, 0.2 mA into the replica sets 5 mA a side
xm1c o1 iref s1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
xs1 rep enb o1 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4      ; under 30 mV at 0.2 mA when cold
xm2 s2 gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=25 ad=6.96 as=8.12 pd=54.96 ps=64.12       ; 6.25 units, 125 uA for the driver
xm2c o2 iref s2 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=25 ad=6.96 as=8.12 pd=54.96 ps=64.12
xs2 vbd enb o2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74         ; under 50 mV at 125 uA
xm3 s3 gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22       ; 4 units, 80 uA out of ibias
xm3c o3 iref s3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xs3 ibias enb o3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm4 s4 gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74          ; 20 uA for the follower sink
xm4c o4 iref s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs4 fol enb o4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 s5 gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74          ; 20 uA for the vcas generator, never switched
xm5c nc iref s5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm6 islow gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42     ; 11-15 nA over the corners for the loop's slow stage, never switched

* DRIVER GATE BIAS
xmd vbd vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16       ; two driver fingers, mirrored 24 times

* VREF FOLLOWER
xnf fol fol vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; 20 uA
xns vref fol vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=15 ad=4.06 as=5.22 pd=32.06 ps=41.22       ; 300 uA, so vref holds while the replica resistor feeds it at start
xfo vdd_pa vcas vref vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; 5 uA/um like the cascodes, drain on vdd_pa like theirs
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                    ; 0.8 pF

* VCAS GENERATOR
* A 1.5 V drain step on the follower moves vref by 40 mV, so it shares the
* cascodes' vdd_pa. vx sits on a diode rather than a poly resistor, because
* I R from the fixed reference follows the poly corner and would take vref with it.
* The stack ends in a native diode one follower Vgs above vcas, so its source
* sits at vcas with the follower's body bias. The source is left uncascoded,
* because vg stands within 0.3 V of vdd_pa at ss_cold. vdd_pa reaches vref
* through vg, and from there the rail loop, so the source must stay saturated.
xnc nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16            ; 20 uA
xnk pa nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=3 ad=0.58 as=1.74 pd=4.58 ps=13.74           ; 30 uA
xpa pa pa vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9  ; deep weak inversion, saturated on 0.15 V of drain
xpo vg pa vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 ; copy of xpa, 30 uA into the stack
xvn vg vg vgn vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16             ; 1.5 uA/um like the follower, low for headroom
xvd vgn vgn vx vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58        ; cascode density, so vcas is one cascode Vgs over vx
xvz vx vx vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16               ; 10 uA a square sits near the zero-TC point, 0.82-0.89 V over corners
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100                                                    ; 20 pF, several times the follower Cgs

* VCAS BUFFER
* A native follower holds vcas at 40-60 ohm from DC to well past 40 MHz,
* so the cascode gates do not move with the envelope. Only 20 uA of its sink
* stays on while disabled, and vcas then rests about 0.15 V high.
xfv vdd_pa vg vcas vss sky130_fd_pr__nfet_05v0_nvt w=1000 l=1 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6     ; 1.5 mA at the diode's density
xfs vcas en fs vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5    ; enable switch, also cascodes the sink
xfk fs nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=296 l=2 nf=148 ad=42.92 as=43.5 pd=338.9 ps=343.5    ; 74 units, 1.48 mA
xfa vcas nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16            ; 20 uA, always on
xcv vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                    ; 1.8 pF next to the buffer
.ends
