khumbu loop: replica bias loop gain, broken at the replica drain
.include spice/khumbu.spice

* SUPPLIES
vdds vdds 0 {vdd}
rvdd vdds vdd1 0.5
lvdd vdd1 vdd 0.5n
vpas vpas 0 {vdd_pa}
rvpa vpas vpa1 0.5
lvpa vpa1 vdd_pa 0.5n

* REFERENCE CURRENT
iref iref 0 20u
rref iref 0 10meg

* ENABLE, HELD HIGH
ven a 0 dc {vdd}
xbuf a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* LOOP GEAR
* The regulator's gear is driven from the bench, so that both gears can be
* opened at one operating point; the enable cell's own timer output goes only
* to the hold cell, whose gear output is left open.
vgear b 0 dc 0
xbgear b 0 0 vdd vdd slow sky130_fd_sc_hd__buf_2

* RF PORTS
rinp rf_inp 0 50
rinn rf_inn 0 50
rout rf_out 0 50

* BLOCKS, WIRED AS IN THE TOP CELL
xen en vcas_b vdd 0 enq timer_out khumbu_enable
xbias iref enq vdd vdd_pa 0 rep vbd vcas_b vref ibias islow khumbu_bias
xreg enq slow rep_ota vref ibias islow vdd 0 vrail_r khumbu_regulator
xdrv rf_inp rf_inn gp gn vrail_d vbd gmid 0 khumbu_driver
xcore gp_g gn_g dp dn vcas_g gsense rep vss_c khumbu_pa_core
xout dp dn vdd_pa 0 rf_out khumbu_output
xhold timer_out enq vdd vcas_b islow 0 hold_out vbd khumbu_hold

* LOOP PROBE
* The return side is rep (mirror, replica, route); the forward side is the
* regulator pin, which carries the OTA input and the replica-drain resistor.
vinj rep_ota rep dc 0 ac 1
iinj 0 rep_ota dc 0 ac 0

* IMPEDANCE PROBES
irz 0 vrail_d dc 0 ac 0
icz 0 vcas_g dc 0 ac 0

* ROUTES
rrail vrail_r vrail_m 0.4
lrail vrail_m vrail_d 0.3n
crail vrail_d 0 40f
rvcas vcas_b vcas_m 12
lvcas vcas_m vcas_c 0.5n
cvcas vcas_c 0 40f
rvss vss_c vss_m 0.05
lvss vss_m 0 0.1n
xrrg gmid gsense sky130_fd_pr__res_generic_po w=1 l=21
xcrg gsense vss_c sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcrp rep vss_c sky130_fd_pr__cap_mim_m3_1 w=22 l=22
rgp gp gp_g 1.0
rgn gn gn_g 1.0
rgcas vcas_c vcas_g 0.7
cgp gp 0 25f
cgn gn 0 25f
cdp dp 0 60f
cdn dn 0 60f
cgs gmid 0 20f
cslow slow 0 20f
cislow islow 0 20f
crep rep 0 30f
cvref vref 0 20f
cvbd vbd 0 30f
cenq enq 0 20f
cin1 rf_inp 0 20f
cin2 rf_inn 0 20f
cout rf_out 0 30f

.control
set num_threads=1
save vdds vrail_d rep rep_ota vref vcas_b vcas_g i(vinj) xreg.ta xreg.tb

* OPERATING POINT
* Power devices are read in their feed inductors and the replica at rep, so
* that nothing probes inside the core.
op
let vrail_v = v(vrail_d)
let rep_v = v(rep)
let vref_v = v(vref)
let vcas_v = v(vcas_b)
let iq_ma = (@l.xout.lfp[i] + @l.xout.lfn[i])/2*1e3
let irep_ma = (@m.xbias.xs1.msky130_fd_pr__pfet_01v8_lvt[id] - @r.xreg.xrr.rsky130_fd_pr__res_generic_po[i])*1e3
print vrail_v rep_v vref_v vcas_v iq_ma irep_ma

* OTA AND MIRROR HEADROOM
* Margins are Vds over Vdsat: the lower OTA tail, and the replica mirror's
* output cascode, which must keep over 0.1 V so that rep can rise 0.1 V above vref.
let tail_v = min(v(xreg.ta), v(xreg.tb))
let tail_margin_v = min(@m.xreg.xta.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xreg.xta.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xreg.xtb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xreg.xtb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mirror_margin_v = abs(@m.xbias.xm1c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xm1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pass_margin_v = abs(@m.xreg.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreg.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print tail_v tail_margin_v mirror_margin_v pass_margin_v
let gear_high = v(vdds)
set gear_high = $&gear_high

* VOLTAGE INJECTION
ac dec 40 1k 1g
let tv = -v(rep)/v(rep_ota)

* CURRENT INJECTION
* Middlebrook double injection: tl = (tv ti - 1)/(tv + ti + 2), with tv = -v(return)/v(forward)
* and ti = -i(return)/i(forward), which holds for any loading on either side.
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 1g
let ix = -i(vinj)
let ti = -ix/(ix + 1)
let tv2 = ac1.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)

* LOOP-GAIN RECORD
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat tl_db tl_deg

* MARGINS
let fc = 0
meas ac fc when tl_db=0 fall=1 > /dev/null
if fc <= 0
  echo "loop: no crossover between 1 kHz and 1 GHz"
  quit 1
end
meas ac ph_fc find tl_deg at=$&fc > /dev/null
meas ac dc_db find tl_db at=1e3 > /dev/null
meas ac dc_deg find tl_deg at=1e3 > /dev/null
* With its dominant pole under 1 kHz the loop phase there lies near -60 to -100 deg.
* Near +-180 deg it would be positive feedback, or a wrapped phase, and the margin wrong.
if dc_deg > 10
  echo "loop: phase at 1 kHz is outside +10 to -135 deg"
  quit 1
end
if dc_deg < -135
  echo "loop: phase at 1 kHz is outside +10 to -135 deg"
  quit 1
end
let pm_deg = 180 + ph_fc
let crossover_mhz = fc/1e6
let dc_gain_db = dc_db
print crossover_mhz dc_gain_db dc_deg
let f180 = 0
meas ac f180 when tl_deg=-180 cross=1 from=$&fc > /dev/null
if f180 > 0
  meas ac g180 find tl_db at=$&f180 > /dev/null
  let gm_db = -g180
  print gm_db
else
  echo "loop: phase stays above -180 deg up to 1 GHz"
end

* SLOW GEAR
* The same double injection once the gear has shifted, from 1 Hz. The locked
* phase margin is the lower of the two gears.
alter vgear dc = $gear_high
alter iinj ac = 0
alter vinj ac = 1
ac dec 20 1 10meg
let tv = -v(rep)/v(rep_ota)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 10meg
let ix = -i(vinj)
let ti = -ix/(ix + 1)
let tv2 = ac3.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
let fcs = 0
meas ac fcs when tl_db=0 fall=1 > /dev/null
if fcs <= 0
  echo "loop: no slow-gear crossover between 1 Hz and 10 MHz"
  quit 1
end
meas ac ph_fcs find tl_deg at=$&fcs > /dev/null
meas ac slow_dc_deg find tl_deg at=1 > /dev/null
if slow_dc_deg > 10
  echo "loop: slow-gear phase at 1 Hz is outside +10 to -135 deg"
  quit 1
end
if slow_dc_deg < -135
  echo "loop: slow-gear phase at 1 Hz is outside +10 to -135 deg"
  quit 1
end
let slow_pm_deg = 180 + ph_fcs
let fast_pm_deg = ac2.pm_deg
let fast_crossover_mhz = ac2.crossover_mhz
let slow_crossover_khz = fcs/1e3
let pm_deg = fast_pm_deg
if slow_pm_deg < pm_deg
  let pm_deg = slow_pm_deg
end
print fast_pm_deg fast_crossover_mhz slow_pm_deg slow_crossover_khz pm_deg
set wr_singlescale
set wr_vecnames
wrdata loop_gain_slow.dat tl_db tl_deg

* RAIL AND VCAS IMPEDANCE
* 1 A into each node in turn with the loop closed in its slow gear, as in a
* burst, so |v| reads in ohm.
alter iinj ac = 0
alter vinj ac = 0
alter irz ac = 1
ac dec 40 0.1meg 40meg
let rail_z = mag(v(vrail_d))
meas ac rail_z_1mhz_ohm find rail_z at=1e6 > /dev/null
meas ac rail_z_5mhz_ohm find rail_z at=5e6 > /dev/null
meas ac rail_z_10mhz_ohm find rail_z at=10e6 > /dev/null
meas ac rail_z_20mhz_ohm find rail_z at=20e6 > /dev/null
meas ac rail_z_40mhz_ohm find rail_z at=40e6 > /dev/null
meas ac rail_z_max_ohm max rail_z > /dev/null
meas ac rail_z_min_ohm min rail_z > /dev/null
if rail_z_min_ohm <= 0
  echo "loop: no rail impedance"
  quit 1
end
let rail_z_flatness_db = 20*log10(rail_z_max_ohm/rail_z_min_ohm)
print rail_z_1mhz_ohm rail_z_5mhz_ohm rail_z_10mhz_ohm rail_z_20mhz_ohm rail_z_40mhz_ohm rail_z_max_ohm rail_z_min_ohm rail_z_flatness_db
alter irz ac = 0
alter icz ac = 1
ac dec 40 0.1meg 40meg
let vcas_z = mag(v(vcas_g))
meas ac vcas_z_1mhz_ohm find vcas_z at=1e6 > /dev/null
meas ac vcas_z_5mhz_ohm find vcas_z at=5e6 > /dev/null
meas ac vcas_z_10mhz_ohm find vcas_z at=10e6 > /dev/null
meas ac vcas_z_20mhz_ohm find vcas_z at=20e6 > /dev/null
meas ac vcas_z_40mhz_ohm find vcas_z at=40e6 > /dev/null
meas ac vcas_z_max_ohm max vcas_z > /dev/null
meas ac vcas_z_min_ohm min vcas_z > /dev/null
if vcas_z_min_ohm <= 0
  echo "loop: no vcas impedance"
  quit 1
end
let vcas_z_flatness_db = 20*log10(vcas_z_max_ohm/vcas_z_min_ohm)
print vcas_z_1mhz_ohm vcas_z_5mhz_ohm vcas_z_10mhz_ohm vcas_z_20mhz_ohm vcas_z_40mhz_ohm vcas_z_max_ohm vcas_z_min_ohm vcas_z_flatness_db
.endc
.end
