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

* STEPPED TWO-TONE SOURCE
* Tones fspace apart about f0. The source is the product of the carrier and
* sin(pi fspace t), so the envelope is zero every beat period (100 ns at
* 10 MHz). Levels change there, 1 dB a level from p_first dBm available per
* tone, which keeps the drive free of jumps. A level holds tlevel, a whole
* number of beats: 200 ns to settle, then the rest measured, a period after
* which both tones and their products repeat.
.param f0 = 2.5e9
.param fspace = 10e6
.param t0 = 20n
.param tlevel = 400n
.param levels = 11
.param p_first = -23
.param e_first = {sqrt(8*100*1e-3*pow(10, p_first/10))}
.param tstop = {t0 + levels*tlevel}
.csparam tstop = {tstop}
von on 0 pwl(0 0 {t0} 0 {t0 + 1p} 1)
bsp srcp 0 v = {e_first} * v(on) * pow(10, min(max(floor((time - t0)/tlevel), 0), levels - 1)/20)
+ * sin(2*pi*f0*(time - t0)) * sin(pi*fspace*(time - t0))
bsn srcn 0 v = {-e_first} * v(on) * pow(10, min(max(floor((time - t0)/tlevel), 0), levels - 1)/20)
+ * sin(2*pi*f0*(time - t0)) * sin(pi*fspace*(time - t0))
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
save v(srcp) v(srcn) v(rf_out)
tran 5p $&tstop 0 10p
let ediff = v(srcp) - v(srcn)
let vout = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat ediff vout
.endc
