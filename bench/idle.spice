khumbu idle: start-up from enable and quiescent point, no drive
.include spice/khumbu.spice

.param en_on=1
.param en_held=0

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

* ENABLE
ven a 0 pulse({vdd*en_held} {vdd*en_on} 0.2u 1n 1n 10m 20m)
xbuf a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* RF PORTS
rinp rf_inp 0 50
rinn rf_inn 0 50
rout rf_out 0 50

xdut rf_inp rf_inn rf_out en iref vdd vdd_pa 0 khumbu

.control
set num_threads=1

* OPERATING-POINT FALLBACK
* Where gmin and source stepping fail, ngspice takes the operating point from
* a transient that starts cold. There the supply hold keeps the loop in its
* fast gear for up to 0.8 ms, so the transient runs 1 ms, past the gear shift,
* and the bench starts in the slow gear as a settled operating point does.
optran 1 1 1 100n 1m 0

* SETTLED POINT
* With en held high the operating point is the loop settled in its slow gear,
* which a start-up transient would reach only after some hundred microseconds.
* The figures are averaged over a short transient from that point.
alterparam en_held=1
reset
save vdds vpas i(vdds) i(vpas)
save xdut.xamp.vrail_d xdut.xamp.gp xdut.xamp.gn xdut.xamp.gsense xdut.xamp.rep xdut.xamp.vref xdut.xamp.xcore.sp xdut.xamp.xcore.sn

* DEVICE CURRENTS
* The core is renumbered once extracted, so each power device is read in its
* feed inductor and the replica at rep: the mirror switch less the replica-drain
* resistor, both in schematic blocks.
save l.xdut.xout.lfp#branch l.xdut.xout.lfn#branch
save @m.xdut.xamp.xbias.xs1.msky130_fd_pr__pfet_01v8_lvt[id] @r.xdut.xamp.xreg.xrr.rsky130_fd_pr__res_generic_po[i]
tran 1n 0.5u
let ipa = -i(vpas)
let pdc = v(vdds)*(-i(vdds)) + v(vpas)*ipa
let gmean = (v(xdut.xamp.gp) + v(xdut.xamp.gn))/2
let goff = v(xdut.xamp.gsense) - gmean
let ip = l.xdut.xout.lfp#branch
let in = l.xdut.xout.lfn#branch
let ir = @m.xdut.xamp.xbias.xs1.msky130_fd_pr__pfet_01v8_lvt[id] - @r.xdut.xamp.xreg.xrr.rsky130_fd_pr__res_generic_po[i]
let drain_mean = (v(xdut.xamp.xcore.sp) + v(xdut.xamp.xcore.sn))/2
meas tran ipa_fin avg ipa from=0.1u to=0.5u > /dev/null
meas tran pdc_fin avg pdc from=0.1u to=0.5u > /dev/null
meas tran vrail_fin avg v(xdut.xamp.vrail_d) from=0.1u to=0.5u > /dev/null
meas tran goff_fin avg goff from=0.1u to=0.5u > /dev/null
meas tran vref_fin avg v(xdut.xamp.vref) from=0.1u to=0.5u > /dev/null
meas tran rep_fin avg v(xdut.xamp.rep) from=0.1u to=0.5u > /dev/null
meas tran drain_fin avg drain_mean from=0.1u to=0.5u > /dev/null
meas tran ip_fin avg ip from=0.1u to=0.5u > /dev/null
meas tran in_fin avg in from=0.1u to=0.5u > /dev/null
meas tran ir_fin avg ir from=0.1u to=0.5u > /dev/null
let ipower_fin = ip_fin + in_fin
set ipower_fin = $&ipower_fin
set ipa_fin = $&ipa_fin
let pdc_mw = pdc_fin*1e3
let ratio_error_pct = ((ip_fin + in_fin)/2/(25*ir_fin) - 1)*100
let gate_offset_mv = goff_fin*1e3
let vrail_v = vrail_fin
set vrail_fin = $&vrail_fin
let vref_v = vref_fin
* The replica drain stands off vref by the OTA offset and off the power drains
* by that and the follower's error; both reach the ratio through DIBL.
let ota_offset_mv = (rep_fin - vref_fin)*1e3
let drain_offset_mv = (rep_fin - drain_fin)*1e3
let iq_ma = (ip_fin + in_fin)/2*1e3
let irep_ma = ir_fin*1e3
print pdc_mw ratio_error_pct gate_offset_mv vrail_v vref_v iq_ma irep_ma ota_offset_mv drain_offset_mv

* START-UP FROM EN
alterparam en_held=0
reset
save vdds en xdut.xamp.slow xdut.xamp.vrail_d xdut.xamp.gp xdut.xamp.gn i(vdds) i(vpas) xdut.xamp.xcore.sp
save l.xdut.xout.lfp#branch l.xdut.xout.lfn#branch
tran 0.5n 3.2u 0 1n
let ipa = -i(vpas)
let ipower = l.xdut.xout.lfp#branch + l.xdut.xout.lfn#branch

* SETTLING FROM EN AT VDD/2
* Settling ends at the last time point outside the 5 % band. A current still
* outside it at the end of the run gives the whole window, a lower bound.
let vhalf = v(vdds)[0]/2
meas tran t_en when v(en)=$&vhalf rise=1 > /dev/null
let dev = abs(ipower - $ipower_fin)/$ipower_fin
let t_last = vecmax((dev gt 0.05)*time)
let settle_us = (t_last - t_en)*1e6
if dev[length(dev) - 1] > 0.05
  echo "idle: quiescent current still outside 5 % of final at the end of the start-up run"
end

* GEAR SHIFT
* The step is the mean quiescent current over 100 ns after the shift against
* the 100 ns before it, less the first 20 ns of switching.
meas tran t_shift when v(xdut.xamp.slow)=$&vhalf rise=1 > /dev/null
let t_a = t_shift - 0.1u
let t_b = t_shift + 20n
let t_c = t_shift + 120n
meas tran ibefore avg ipower from=$&t_a to=$&t_shift > /dev/null
meas tran iafter avg ipower from=$&t_b to=$&t_c > /dev/null
let shift_us = (t_shift - t_en)*1e6
let shift_step_pct = (iafter/ibefore - 1)*100
let fast_error_pct = (ibefore/$ipower_fin - 1)*100

* PEAKS AFTER ENABLE
meas tran ipa_peak max ipa from=0.2u to=3.2u > /dev/null
meas tran vrail_peak max v(xdut.xamp.vrail_d) from=0.2u to=3.2u > /dev/null
meas tran gp_peak max v(xdut.xamp.gp) from=0.2u to=3.2u > /dev/null
meas tran gn_peak max v(xdut.xamp.gn) from=0.2u to=3.2u > /dev/null
let rail_peak_mv = (vrail_peak - $vrail_fin)*1e3
let gate_peak_v = gp_peak
if gn_peak > gp_peak
  let gate_peak_v = gn_peak
end
let spike_ratio = ipa_peak/$ipa_fin
print settle_us rail_peak_mv gate_peak_v spike_ratio shift_us shift_step_pct fast_error_pct

* START-UP RECORD
* The solver's own time points would make a file of several hundred kB, so the
* waveforms are interpolated onto a 5 ns grid in a plot of their own.
set startup_plot = $curplot
setplot new
let time = vector(641)*5n
setscale time
let en = interpolate({$startup_plot}.v(en))
let vrail = interpolate({$startup_plot}.v(xdut.xamp.vrail_d))
let ipower = interpolate({$startup_plot}.ipower)
set wr_singlescale
set wr_vecnames
wrdata startup.dat en vrail ipower
setplot $startup_plot

* EN HELD LOW
alterparam en_on=0
reset
tran 1n 0.6u
let idd_off = -i(vdds)
let ipa_off = -i(vpas)
let drain_off = v(xdut.xamp.xcore.sp)
meas tran idd_avg avg idd_off from=0.4u to=0.6u > /dev/null
meas tran ipa_avg avg ipa_off from=0.4u to=0.6u > /dev/null
meas tran drain_avg avg drain_off from=0.4u to=0.6u > /dev/null
let idis_vdd_ua = idd_avg*1e6
let idis_vdd_pa_ua = ipa_avg*1e6
let lvt_drain_off_v = drain_avg
print idis_vdd_ua idis_vdd_pa_ua lvt_drain_off_v

* SLOW GEAR OVER A 5 MS BURST AT 85 C
* From the shift on nothing but the slow loop moves the quiescent current, so
* its largest excursion over 5 ms bounds the bias drift through a burst.
alterparam en_on=1
reset
option temp=85
save vdds en xdut.xamp.slow
save l.xdut.xout.lfp#branch l.xdut.xout.lfn#branch
tran 20n 5.3m 0 1u
let ipower = l.xdut.xout.lfp#branch + l.xdut.xout.lfn#branch
let vhalf = v(vdds)[0]/2
meas tran t_shift_hot when v(xdut.xamp.slow)=$&vhalf rise=1 > /dev/null
let t_c = t_shift_hot + 120n
let t_end = t_shift_hot + 5m
meas tran ihot find ipower at=$&t_c > /dev/null
meas tran ihot_max max ipower from=$&t_c to=$&t_end > /dev/null
meas tran ihot_min min ipower from=$&t_c to=$&t_end > /dev/null
meas tran ihot_end find ipower at=$&t_end > /dev/null
let drift_5ms_pct = (ihot_end/ihot - 1)*100
let excursion_5ms_pct = 100*(ihot_max - ihot_min)/ihot
print drift_5ms_pct excursion_5ms_pct

.endc
.end
