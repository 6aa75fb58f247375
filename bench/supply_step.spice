supply_step: a 50 mV step of vdd in the loop's slow gear, no drive
* The step comes 10 us after en, once the gear has shifted, and the same run
* without it is the reference, so the slow gear's own settling after the
* shift drops out of the difference.
.include spice/khumbu.spice

.param dv=0

* SUPPLIES
vdds vdds 0 pwl(0 {vdd} 10.2u {vdd} 11.2u {vdd + dv})
rvdd vdds vdd1 0.5
lvdd vdd1 vdd 0.5n
vpas vpas 0 {vdd_pa}
rvpa vpas vpa1 0.5
lvpa vpa1 vdd_pa 0.5n

* REFERENCE CURRENT
iref iref 0 20u
rref iref 0 10meg

* ENABLE, ITS BUFFER ON THE UNSTEPPED SUPPLY
vbuf vbuf 0 {vdd}
ven a 0 pulse(0 {vdd} 0.2u 1n 1n 10m 20m)
xbuf a 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2

* RF PORTS
rinp rf_inp 0 50
rinn rf_inn 0 50
rout rf_out 0 50

xdut rf_inp rf_inn rf_out en iref vdd vdd_pa 0 khumbu

.control
set num_threads=1

* WITHOUT THE STEP
save vdds xdut.xamp.slow xdut.xamp.vrail_d l.xdut.xout.lfp#branch l.xdut.xout.lfn#branch
tran 10n 520u 0 0.5u
let ipower = l.xdut.xout.lfp#branch + l.xdut.xout.lfn#branch
let vhalf = v(vdds)[0]/2
meas tran t_shift when v(xdut.xamp.slow)=$&vhalf rise=1 > /dev/null
meas tran a10 find ipower at=21.2u > /dev/null
meas tran a100 find ipower at=111.2u > /dev/null
meas tran a500 find ipower at=511.2u > /dev/null
meas tran ra find v(xdut.xamp.vrail_d) at=21.2u > /dev/null
* A gear that has not shifted before the step voids the run.
let shift_us = t_shift*1e6
if shift_us > 10
  echo "supply_step: the gear shifted after the step"
  quit 1
end
set shift = $&shift_us
set a10 = $&a10
set a100 = $&a100
set a500 = $&a500
set ra = $&ra

* WITH THE STEP
alterparam dv=0.05
reset
save xdut.xamp.vrail_d l.xdut.xout.lfp#branch l.xdut.xout.lfn#branch
tran 10n 520u 0 0.5u
let ipower = l.xdut.xout.lfp#branch + l.xdut.xout.lfn#branch
meas tran b10 find ipower at=21.2u > /dev/null
meas tran b100 find ipower at=111.2u > /dev/null
meas tran b500 find ipower at=511.2u > /dev/null
meas tran rb find v(xdut.xamp.vrail_d) at=21.2u > /dev/null

* QUIESCENT CURRENT MOVED BY THE STEP, 10, 100 AND 500 US AFTER IT
let step_10us_pct = (b10/$a10 - 1)*100
let step_100us_pct = (b100/$a100 - 1)*100
let step_500us_pct = (b500/$a500 - 1)*100
let rail_10us_mv = (rb - $ra)*1e3
let iq_ma = $a10/2*1e3
let shift_us = $shift
print shift_us iq_ma step_10us_pct step_100us_pct step_500us_pct rail_10us_mv
.endc
.end
