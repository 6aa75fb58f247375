twotone: stepped two-tone intermodulation about 2.5 GHz, tones 10 MHz apart
.include spice/khumbu.spice
.include bench/twotone.inc

* Tones at 2.495 and 2.505 GHz, inside a 20 MHz OFDM channel. Their
* third-order products land 15 MHz from its centre, in the adjacent channel,
* and the beat lies mid-way in the OFDM envelope's spectrum, well above the
* 2-3 MHz bias-loop crossover.
.param fspace = 10e6
.param tlevel = 400n
.end
