model_ofdm: seeded 64-QAM OFDM record through the behavioural model
* The record's I and Q come as PWL sources, one corner a sample, so that
* every sample instant is a breakpoint and is simulated exactly.
.include model_card.inc
.include record.inc
nmodel iin qin iout qout khumbu_pa_fit

.control
tran $&tsample $&tstop 0 $&tsample
let in_i = v(iin)
let in_q = v(qin)
let out_i = v(iout)
let out_q = v(qout)
set wr_singlescale
set wr_vecnames
wrdata record.dat in_i in_q out_i out_q
.endc
.end
