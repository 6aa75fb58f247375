compress_32ns: the compress stimulus with 32 ns steps, for the rail memory
.include spice/khumbu.spice
.include bench/compress.inc
.param tstep = 32n
.end
