output_band: power stage and output network, stepped gate drive across the band
* POWER STAGE AND NETWORK
xcore gp gn dpc dnc vcas gb rep 0 khumbu_pa_core
vmp dpc dp 0
vmn dnc dn 0
xout dp dn vpa 0 rf_out khumbu_output
cdp dp 0 60f                                    ; core-to-balun route, as in the top level
cdn dn 0 60f
cout rf_out 0 30f
rload rf_out 0 50

* SUPPLIES
vsup sup 0 {vdd_pa}
rsup sup sup1 0.5
lsup sup1 vpa 0.5n
vcas vcas 0 1.93
vrep rep 0 0.9

* GATE DRIVE
* One drive step is 16 carrier periods and the amplitude rises 1 dB a step from 20 mV.
.param f0 = 2.5e9
vgb gb 0 0.66
ven en 0 dc 0 pwl(0 0 1p 1)                     ; holds the drive off in the DC sweep
bamp amp 0 v=v(en)*0.02*pow(10, min(floor(time*f0/16), 34)/20)
bgp gp 0 v=v(gb)+v(amp)*sin(2*pi*f0*time)
bgn gn 0 v=v(gb)-v(amp)*sin(2*pi*f0*time)

.control
set num_threads=1

* CARRIERS, IN MHZ
foreach carrier 2496 2500 2600 2690
let f0 = $carrier*1e6
alterparam f0 = $&f0
reset
let dt = 1/(64*f0)
let tend = 35*16/f0
unlet op1db_dbm

* QUIESCENT BIAS
* The replica loop holds 5 mA a side at every corner, so the gate DC is found here instead.
dc vgb 0.4 0.9 0.5m
let side = -i(vmp)
meas dc vgate when side=5m > /dev/null
alter vgb dc = vgate

* STEPPED DRIVE
* The run is resampled to 64 points a period, so a window of whole periods is a slice.
tran $&dt $&tend 0 $&dt
linearize v(dp) v(dn) v(rf_out) i(vmp) i(vmn) i(vsup) v(sup)
let w = 2*pi*f0
let c = cos(w*time)
let s = sin(w*time)
let vd = v(dp) - v(dn)
let id = (i(vmp) - i(vmn))/2

let steps = 35
let gain = vector(steps)
let prf = vector(steps)
let pdrain = vector(steps)
let pdc = vector(steps)
let k = 0
while k < steps
  let i1 = (k*16 + 12)*64
  let i2 = i1 + 4*64 - 1
  let oa = 2*mean(v(rf_out)[i1,i2]*c[i1,i2])
  let ob = 2*mean(v(rf_out)[i1,i2]*s[i1,i2])
  let va = 2*mean(vd[i1,i2]*c[i1,i2])
  let vb = 2*mean(vd[i1,i2]*s[i1,i2])
  let ia = 2*mean(id[i1,i2]*c[i1,i2])
  let ib = 2*mean(id[i1,i2]*s[i1,i2])
  let prf[k] = (oa^2 + ob^2)/100
  let pdrain[k] = 0.5*(va*ia + vb*ib)
  let pdc[k] = -mean(i(vsup)[i1,i2])*v(sup)[0]
  let gain[k] = 10*log10(prf[k]) - 20*log10(0.02*10^(k/20))
  let k = k + 1
end

* 1 DB COMPRESSION
let k = 1
let found = 0
while k < steps
  if found = 0
    if gain[k] < gain[0] - 1
      let x = (gain[k-1] - gain[0] + 1)/(gain[k-1] - gain[k])
      let op1db_dbm = 10*log10(1e3*(prf[k-1] + x*(prf[k] - prf[k-1])))
      let op1db_drain_dbm = 10*log10(1e3*(pdrain[k-1] + x*(pdrain[k] - pdrain[k-1])))
      let eta_drain_pct = 100*(pdrain[k-1] + x*(pdrain[k] - pdrain[k-1]))/(pdc[k-1] + x*(pdc[k] - pdc[k-1]))
      let loss_db = op1db_drain_dbm - op1db_dbm
      let found = 1
    end
  end
  let k = k + 1
end
let psat_dbm = 10*log10(1e3*vecmax(prf))
* A carrier whose gain never falls 1 dB has no op1db_dbm, so the line below
* fails and voids the run.
let op1db = op1db_dbm
echo "op1db_{$carrier}_dbm = $&op1db"
echo "op1db_drain_{$carrier}_dbm = $&op1db_drain_dbm"
echo "loss_{$carrier}_db = $&loss_db"
echo "eta_drain_{$carrier}_pct = $&eta_drain_pct"
echo "psat_{$carrier}_dbm = $&psat_dbm"
end
.endc
.end
