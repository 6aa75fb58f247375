twotone_20mhz: stepped two-tone intermodulation about 2.5 GHz, tones 20 MHz apart
.include spice/khumbu.spice
.include bench/twotone.inc

* Tones at 2.49 and 2.51 GHz, the edges of a 20 MHz channel. A level holds
* 400 ns, eight beats, with 200 ns measured.
.param fspace = 20e6
.param tlevel = 400n
.end
