.subckt khumbu_enable en vcas vdd vss enq slow
* VCAS DETECT
* vcas is sensed rather than vdd_pa, because it is valid only once vdd_pa and
* the iref mirror on vdd are both up, and vref follows it. The trip lies at
* 1.37-1.66 V over the corners, under the 1.9-2.0 V of a valid vcas.
xpu sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; 0.3-1.2 uA, the trip current
xdet sense vcas tap vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; thick oxide, vcas reaches 2 V
xdio tap tap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; second Vgs lifts the trip point

* POWER-GOOD DELAY
* vcas trips while vdd may still be ramping, and a loop enabled on a low vdd
* drives the rail to its top, so the enable waits a further 1-3 us.
xpd delay vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; 0.3-1 uA into the delay capacitor
xnd delay sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; holds the delay low while vcas is short
xcd delay vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                     ; 1 pF, 1-3 us to the trip of xi1
xi1 delay vss vss vdd vdd pgb sky130_fd_sc_hd__inv_1                                                  ; smallest kit logic, squares the slow delay edge
xi2 pgb vss vss vdd vdd pg sky130_fd_sc_hd__inv_1

* QUALIFIED ENABLE
xand en pg vss vss vdd vdd enq sky130_fd_sc_hd__and2_1                                           ; drives the few gates of both en ports

* LOOP GEAR
* The bias loop runs fast for its start-up and is slowed once it has settled.
* The timer restarts at every enable, and is cleared at once when enq falls.
xqi enq vss vss vdd vdd enqb sky130_fd_sc_hd__inv_1                                                   ; smallest kit logic
xrt enq timer vss sky130_fd_pr__res_high_po w=0.35 l=445                                               ; 470 kohm, with xct past the fast gear's settling
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                                    ; 4 pF, 1.3 us to half of vdd
xnt timer enqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; clears the timer while disabled
xi3 timer vss vss vdd vdd slowb sky130_fd_sc_hd__inv_1
xi4 slowb vss vss vdd vdd slow sky130_fd_sc_hd__inv_1
.ends
