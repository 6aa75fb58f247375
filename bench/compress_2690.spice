compress_2690: the compress stimulus at 2.69 GHz, the upper band edge
.include spice/khumbu.spice
.include bench/compress.inc

* CARRIER
* The start and every step fall on whole carrier periods, as they do at
* 2.5 GHz, so the drive still changes on zero crossings.
.param f0 = 2.69e9
.param t0 = {54/f0}
.param tstep = {22/f0}

* The control block reads tstop to six digits, which can fall short of the
* last step's end by a fraction of a picosecond, so the run goes 10 ps on.
.param tstop = {t0 + 39*tstep + 10p}
.end
