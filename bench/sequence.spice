sequence: supply ramps with en tied high, no drive
.include spice/khumbu.spice

.param t_pa = 1u
.param t_dd = 1u
.param ramp = 2u

* SUPPLIES, RAMPED
vvdd vdd_src 0 pwl(0 0 {t_dd} 0 {t_dd + ramp} {vdd})
rvdd vdd_src vdd_l 0.5
lvdd vdd_l vdd 0.5n
vvdd_pa vdd_pa_src 0 pwl(0 0 {t_pa} 0 {t_pa + ramp} {vdd_pa})
rvdd_pa vdd_pa_src vdd_pa_l 0.5
lvdd_pa vdd_pa_l vdd_pa 0.5n

* REFERENCE, PRESENT BEFORE THE SUPPLIES
iiref iref 0 20u
riref iref 0 10meg

* ENABLE TIED TO VDD
xbuf vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* RF PORTS
rinp rf_inp 0 50
rinn rf_inn 0 50
rout rf_out 0 50

xdut rf_inp rf_inn rf_out en iref vdd vdd_pa 0 khumbu

.control
set num_threads=1
save vdd_src vdd_pa_src i(vvdd_pa) xdut.xamp.enq xdut.xamp.slow xdut.xamp.vrail_d xdut.xamp.gp xdut.xamp.gn xdut.dp xdut.dn
+ xdut.xamp.vcas_c xdut.xamp.xcore.sp xdut.xamp.xcore.sn

* ORDERS
* Both together, vdd_pa 5 us ahead, vdd 5 us ahead, then both together over
* 100 us. Every run starts from both supplies at zero, so no nodeset is set.
let run = 0
foreach order together pa_first vdd_first together_100us
  let run = run + 1
  if run = 2
    alterparam t_dd = 6u
    reset
  end
  if run = 3
    alterparam t_dd = 1u
    alterparam t_pa = 6u
    reset
  end
  let tstop = 20u
  let tmax = 2n
  * The slow ramp runs on past the gear shift, which waits up to about 1 ms after
  * the supplies stop, so that its final is the slow gear's.
  if run = 4
    alterparam t_pa = 1u
    alterparam ramp = 100u
    reset
    let tstop = 1.3m
    let tmax = 20n
  end
  let tfinal = tstop - 0.5u
  tran $&tmax $&tstop 0 $&tmax
  let ipa = -i(vvdd_pa)
  let gate = v(xdut.xamp.gp)
  let drain = v(xdut.xamp.xcore.sp)
  let dg = v(xdut.dp) - v(xdut.xamp.vcas_c)
  unlet t_enable
  meas tran t_enable when v(xdut.xamp.enq)=0.8 rise=1 > /dev/null
  meas tran rail_peak max v(xdut.xamp.vrail_d) > /dev/null
  meas tran rail_final avg v(xdut.xamp.vrail_d) from=$&tfinal to=$&tstop > /dev/null
  meas tran ipa_peak max ipa > /dev/null
  meas tran ipa_final avg ipa from=$&tfinal to=$&tstop > /dev/null
  meas tran gate_peak max gate > /dev/null
  meas tran drain_peak max drain > /dev/null
  meas tran dg_peak max dg > /dev/null
  * A run in which the IP never enables has no enable time, so the line below
  * fails and voids the run. Its small peaks would otherwise read as a pass.
  let enable_us = t_enable*1e6
  let ipa_peak_ma = ipa_peak*1e3
  let ipa_final_ma = ipa_final*1e3
  echo "{$order}_enable_us = $&enable_us"
  echo "{$order}_rail_peak_v = $&rail_peak"
  echo "{$order}_rail_final_v = $&rail_final"
  echo "{$order}_ipa_peak_ma = $&ipa_peak_ma"
  echo "{$order}_ipa_final_ma = $&ipa_final_ma"
  echo "{$order}_gate_peak_v = $&gate_peak"
  echo "{$order}_lvt_drain_peak_v = $&drain_peak"
  echo "{$order}_cascode_dg_peak_v = $&dg_peak"
  * Only the slow ramp's record reaches the gear shift, and a run that ends
  * without it has no shift time, which voids the run.
  if run = 4
    let vhalf = v(vdd_src)[length(vdd_src) - 1]/2
    meas tran t_shift when v(xdut.xamp.slow)=$&vhalf rise=1 > /dev/null
    let shift_us = t_shift*1e6
    echo "{$order}_shift_us = $&shift_us"
  end
end
.endc
.end
