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

* BURST SOURCE
* The record's I and Q (nodes burst_i and burst_q, differential source EMF in
* volts), the timing parameters t0, tramp, f0, tmax and tstop come from
* burst_record.inc, which khumbu.burst_bench writes into the run folder. The
* record is held in B sources, whose pwl(time, ...) sets no breakpoints: a
* PWL source of this many points can stop a long transient with a timestep
* too small at a static node. The raised-cosine ramp is zero up to t0, which
* keeps the drive off in the operating point.
bramp ramp 0 v = 0.5 - 0.5*cos(pi*min(max((time - {t0})/{tramp}, 0), 1))
bsp srcp 0 v = 0.5*v(ramp)*(v(burst_i)*cos(2*pi*{f0}*time) - v(burst_q)*sin(2*pi*{f0}*time))
bsn srcn 0 v = -0.5*v(ramp)*(v(burst_i)*cos(2*pi*{f0}*time) - v(burst_q)*sin(2*pi*{f0}*time))
rsp srcp rf_inp 50
rsn srcn rf_inn 50

* LOAD
rload rf_out 0 50

xdut rf_inp rf_inn rf_out en iref vdd vdd_pa 0 khumbu

* The enabled loop has a second, dead operating point, so the solver starts
* from the live one.
.nodeset v(xdut.xamp.vrail_r)=0.63 v(xdut.xamp.rep)=0.85 v(xdut.xamp.vref)=0.85 v(xdut.xamp.vcas_b)=1.93

.control
set num_threads=1

* OPERATING-POINT FALLBACK
* Where gmin and source stepping fail, ngspice takes the operating point from
* a transient that starts cold. There the supply hold keeps the loop in its
* fast gear for up to 0.8 ms, so the transient runs 1 ms, past the gear shift,
* and the bench starts in the slow gear as a settled operating point does.
optran 1 1 1 100n 1m 0
save v(srcp) v(srcn) v(rf_out) v(vdd_src) v(vdd_pa_src) i(vvdd) i(vvdd_pa)
+ v(xdut.xamp.vrail_d) v(xdut.xamp.vcas_g) v(xdut.xamp.gsense)
tran 5p $&tstop 0 $&tmax
let esp = v(srcp)
let esn = v(srcn)
let vout = v(rf_out)
let vrail = v(xdut.xamp.vrail_d)
let vcas = v(xdut.xamp.vcas_g)
let gsense = v(xdut.xamp.gsense)
let pdc_vdd = -v(vdd_src)*i(vvdd)
let pdc_vdd_pa = -v(vdd_pa_src)*i(vvdd_pa)
set wr_singlescale
set wr_vecnames
wrdata burst.dat esp esn vout vrail vcas gsense pdc_vdd pdc_vdd_pa
.endc
