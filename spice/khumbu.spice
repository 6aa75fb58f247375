.subckt khumbu rf_inp rf_inn rf_out en iref vdd vdd_pa vss
xamp rf_inp rf_inn dp dn en iref vdd vdd_pa vss khumbu_amp
xout dp dn vdd_pa vss rf_out khumbu_output
cdp dp vss 60f                                  ; 200 um core to balun
cdn dn vss 60f
cout rf_out vss 30f
.ends

* Everything but the output network, so that a bench can reach the drains.
* The route loads below lie between the blocks, outside the drawn core, whose
* own wiring comes with its extraction.
.subckt khumbu_amp rf_inp rf_inn dp dn en iref vdd vdd_pa vss
* BLOCKS
xen en vcas_b vdd vss enq gear khumbu_enable
xbias iref enq vdd vdd_pa vss rep vbd vcas_b vref ibias islow khumbu_bias
xreg enq slow rep vref ibias islow vdd vss vrail_r khumbu_regulator
xdrv rf_inp rf_inn gp gn vrail_d vbd gmid vss khumbu_driver
xcore gp_g gn_g dp dn vcas_g gsense rep vss_c khumbu_pa_core

* RAIL ROUTE
rrail vrail_r vrail_m 0.4                       ; 300 um of 10 um metal 3
lrail vrail_m vrail_d 0.3n
crail vrail_d vss 40f

* VCAS ROUTE
rvcas vcas_b vcas_m 12                          ; 500 um of 2 um metal 2
lvcas vcas_m vcas_c 0.5n
cvcas vcas_c vss 40f

* CORE GROUND RETURN
rvss vss_c vss_m 0.05                           ; 100 um of 30 um metal 4
lvss vss_m vss 0.1n

* REPLICA FILTER
* The core ground bounces by up to 90 mV at 2f0 under drive, which the replica
* would rectify into the loop as a slow extra droop. Its gate and drain are
* therefore held to the core ground at RF.
xrrg gmid gsense sky130_fd_pr__res_generic_po w=1 l=21     ; 1 kohm, no DC current
xcrg gsense vss_c sky130_fd_pr__cap_mim_m3_1 w=32 l=32     ; 2 pF
xcrp rep vss_c sky130_fd_pr__cap_mim_m3_1 w=22 l=22     ; 1 pF, pole near 80 MHz with the replica-drain resistor

* GATE RESISTANCE
* Poly gate resistance of the drawn core, which the models and the
* capacitance-only extraction leave out. Worked by layout/khumbu_pa_core.py
* from its fingers, contacts, vias and bars: 0.95 ohm a side at typical poly,
* about 1.1 ohm at high.
rgp gp gp_g 1.0                                 ; 250 fingers of 4 um, both ends contacted
rgn gn gn_g 1.0
rgcas vcas_c vcas_g 0.7                         ; 1.4 ohm a side, two sides in parallel

* SIGNAL ROUTES
cgp gp vss 25f                                  ; 100 um driver to core
cgn gn vss 25f
cgs gmid vss 20f
cslow slow vss 20f
cislow islow vss 20f
crep rep vss 30f
cvref vref vss 20f
cvbd vbd vss 30f
cenq enq vss 20f
cin1 rf_inp vss 20f
cin2 rf_inn vss 20f

* POWER-UP HOLDS
* Last, so that its devices draw their mismatch after the blocks above.
xhold gear enq vdd vcas_b islow vss slow vbd khumbu_hold
cgear gear vss 10f                              ; 50 um beside the enable cell
.ends
