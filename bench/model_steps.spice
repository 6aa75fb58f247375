model_steps: stepped drive through the behavioural model
* The command bench of the model writes the fitted .model card and the PWL
* drive of the transistor run's steps into this folder.
.include model_card.inc
.include steps.inc
vq qin 0 0
nmodel iin qin iout qout khumbu_pa_fit

.control
tran 0.05n $&tstop 0 0.05n
let drive_i = v(iin)
let out_i = v(iout)
let out_q = v(qout)
set wr_singlescale
set wr_vecnames
wrdata steps.dat drive_i out_i out_q
.endc
.end
