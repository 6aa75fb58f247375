sparam: mixed-mode S-parameters and stability, 0.1-10 GHz
.include spice/khumbu.spice

* SUPPLIES
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_l 0.5
lvdd vdd_l vdd 0.5n
vvdd_pa vdd_pa_src 0 {vdd_pa}
rvdd_pa vdd_pa_src vdd_pa_l 0.5
lvdd_pa vdd_pa_l vdd_pa 0.5n

* REFERENCE AND ENABLE
iiref iref 0 20u
riref iref 0 10meg
ven en_in 0 {vdd}
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* WHOLE AMPLIFIER, PORTS 1-3
v1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_inn 0 dc 0 ac 1 portnum 2 z0 50
v3 rf_out 0 dc 0 ac 1 portnum 3 z0 50
xdut rf_inp rf_inn rf_out en iref vdd vdd_pa 0 khumbu

* The enabled loop has a second, dead operating point, so the solver starts
* from the live one.
.nodeset v(xdut.xamp.vrail_r)=0.63 v(xdut.xamp.rep)=0.85 v(xdut.xamp.vref)=0.85 v(xdut.xamp.vcas_b)=1.93

* SECOND INSTANCE, BALUN REMOVED, PORTS 4-7
* Common mode at the drains is invisible at rf_out, because the lattice is open to
* it, so it is measured at the drains. Feed and drain lines repeat khumbu_output.
vvdd2 vdd2_src 0 {vdd}
rvdd2 vdd2_src vdd2_l 0.5
lvdd2 vdd2_l vdd2 0.5n
vvdd_pa2 vdd_pa2_src 0 {vdd_pa}
rvdd_pa2 vdd_pa2_src vdd_pa2_l 0.5
lvdd_pa2 vdd_pa2_l vdd_pa2 0.5n
iiref2 iref2 0 20u
riref2 iref2 0 10meg
xbuf2 en_in 0 0 vdd2 vdd2 en2 sky130_fd_sc_hd__buf_2
v4 inp2 0 dc 0 ac 1 portnum 4 z0 50
v5 inn2 0 dc 0 ac 1 portnum 5 z0 50
v6 dpt 0 dc 0 ac 1 portnum 6 z0 50
v7 dnt 0 dc 0 ac 1 portnum 7 z0 50
cbp dpt dp2 1n                                  ; bias tee of the drain ports
cbn dnt dn2 1n
xamp2 inp2 inn2 dp2 dn2 en2 iref2 vdd2 vdd_pa2 0 khumbu_amp
.nodeset v(xamp2.vrail_r)=0.63 v(xamp2.rep)=0.85 v(xamp2.vref)=0.85 v(xamp2.vcas_b)=1.93
lfp2 vdd_pa2 fp2 3n
rfp2 fp2 dp2 5.89
lfn2 vdd_pa2 fn2 3n
rfn2 fn2 dn2 5.89
lhp2 dp2 hp12 3.27n
rhp2 hp12 hp22 6.42
xsp2 hp22 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
lhn2 dn2 hn12 3.27n
rhn2 hn12 hn22 6.42
xsn2 hn22 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xcd2 vdd_pa2 0 sky130_fd_pr__cap_mim_m3_1 w=140 l=140
cdp2 dp2 0 60f
cdn2 dn2 0 60f

* RF SHORTS OF THE SUPPLY PINS, OPEN UNTIL THE STIFF PASS
cstiff1 vdd 0 1e-21
cstiff2 vdd_pa 0 1e-21
cstiff3 vdd2 0 1e-21
cstiff4 vdd_pa2 0 1e-21

.control
set num_threads=1

* OPERATING-POINT FALLBACK
* Where gmin and source stepping fail, ngspice takes the operating point from
* a transient that starts cold. There the supply hold keeps the loop in its
* fast gear for up to 0.8 ms, so the transient runs 1 ms, past the gear shift,
* and the bench starts in the slow gear as a settled operating point does.
optran 1 1 1 100n 1m 0

op
let vrail = v(xdut.xamp.vrail_d)
let vgate = v(xdut.xamp.gp)
let iq_ma = -i(vvdd_pa)*1e3/2
print vrail vgate iq_ma
set wr_singlescale
set wr_vecnames

* SUPPLY LEADS, THEN STIFF SUPPLIES
* Nothing states the supplies' impedance, so both instances are swept through
* the leads above and again with every supply pin shorted at RF. The short is a
* capacitor, so the second sweep starts from the same DC operating point.
foreach supply leads stiff
  sp dec 40 0.1e9 10e9
  wrdata sparam_diff_{$supply}.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* renumber ports 4-7 as 1-4 for the drain-port file
  let S_1_1 = S_4_4
  let S_1_2 = S_4_5
  let S_1_3 = S_4_6
  let S_1_4 = S_4_7
  let S_2_1 = S_5_4
  let S_2_2 = S_5_5
  let S_2_3 = S_5_6
  let S_2_4 = S_5_7
  let S_3_1 = S_6_4
  let S_3_2 = S_6_5
  let S_3_3 = S_6_6
  let S_3_4 = S_6_7
  let S_4_1 = S_7_4
  let S_4_2 = S_7_5
  let S_4_3 = S_7_6
  let S_4_4 = S_7_7
  wrdata sparam_cm_{$supply}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* supply pins shorted for the next pass
  alter cstiff1 = 1u
  alter cstiff2 = 1u
  alter cstiff3 = 1u
  alter cstiff4 = 1u
end
.endc
.end
