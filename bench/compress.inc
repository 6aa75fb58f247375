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

* STEPPED SOURCE
* One dB a step from -30 dBm available at 20 ns, tstep a step. Steps fall on zero
* crossings of the carrier, so the drive has no jumps. The PWL gate holds the
* drive at zero in the operating point, where behavioural sources see no time.
.param f0 = 2.5e9
.param t0 = 20n
.param tstep = 8n
.param e_first = {sqrt(8*100*1e-6)/2}
* The control block reads tstop to six digits, which can fall short of the
* last step's end by a fraction of a picosecond, so the run goes 10 ps on.
.param tstop = {t0 + 39*tstep + 10p}
.csparam tstop = {tstop}
von on 0 pwl(0 0 {t0} 0 {t0 + 1p} 1)
bsp srcp 0 v = {e_first} * v(on) * pow(10, min(max(floor((time - t0)/tstep), 0), 38)/20) * sin(2*pi*f0*time)
bsn srcn 0 v = {-e_first} * v(on) * pow(10, min(max(floor((time - t0)/tstep), 0), 38)/20) * sin(2*pi*f0*time)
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

* DRIVER SATURATION VOLTAGE AT THE BIAS POINT
op
let driver_vdsat_v = @m.xdut.xamp.xdrv.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print driver_vdsat_v

save v(srcp) v(srcn) v(rf_inp) v(rf_inn) v(rf_out) v(vdd_src) v(vdd_pa_src) i(vvdd) i(vvdd_pa)
+ v(xdut.xamp.vrail_d) v(xdut.xamp.xdrv.gp) v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.gp_g) v(xdut.xamp.gn_g)
+ v(xdut.dp) v(xdut.dn) v(xdut.xamp.vcas_g) v(xdut.xamp.xcore.sp) v(xdut.xamp.xcore.sn) @r.xdut.xamp.rgp[i]
+ @m.xdut.xamp.xdrv.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xamp.xdrv.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 5p $&tstop 0 10p
let esp = v(srcp)
let esn = v(srcn)
let vinp = v(rf_inp)
let vinn = v(rf_inn)
let vout = v(rf_out)
let pdc = -v(vdd_src)*i(vvdd) - v(vdd_pa_src)*i(vvdd_pa)
let vrail = v(xdut.xamp.vrail_d)

* POWER GATE, CURRENT THROUGH ITS SERIES RESISTANCE
let vgate = v(xdut.xamp.gp_g)
let igate = @r.xdut.xamp.rgp[i]

let amp_driver_vgs = v(xdut.xamp.xdrv.gp)
let amp_gate = v(xdut.xamp.gp_g)
let amp_drain = v(xdut.dp)
let peak_lvt_gate = max(v(xdut.xamp.gp_g), v(xdut.xamp.gn_g))
* Ratings and headroom are judged on both sides.
let peak_cascode_dg = max(v(xdut.dp), v(xdut.dn)) - v(xdut.xamp.vcas_g)
let peak_lvt_drain = max(v(xdut.xamp.xcore.sp), v(xdut.xamp.xcore.sn))
let trough_driver_drain = min(v(xdut.xamp.gp), v(xdut.xamp.gn))
let trough_lvt_drain = min(v(xdut.xamp.xcore.sp), v(xdut.xamp.xcore.sn))

* DRIVER HEADROOM AT ITS TROUGH
* Vdsat is read along the record, because at the drain trough the gate is at
* its peak and Vdsat is well above its quiescent value.
let headroom_driver_p = v(xdut.xamp.gp)
let headroom_driver_n = v(xdut.xamp.gn)
let vdsat_driver_p = @m.xdut.xamp.xdrv.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_driver_n = @m.xdut.xamp.xdrv.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set wr_singlescale
set wr_vecnames
wrdata compress.dat esp esn vinp vinn vout pdc vrail vgate igate amp_driver_vgs amp_gate amp_drain peak_lvt_gate peak_cascode_dg peak_lvt_drain trough_driver_drain trough_lvt_drain
+ headroom_driver_p headroom_driver_n vdsat_driver_p vdsat_driver_n
.endc
