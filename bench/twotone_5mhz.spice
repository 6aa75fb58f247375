twotone_5mhz: stepped two-tone intermodulation about 2.5 GHz, tones 5 MHz apart
.include spice/khumbu.spice
.include bench/twotone.inc

* The tones at 2.4975 and 2.5025 GHz repeat only every 400 ns, so a level
* holds 600 ns, three beats, with 400 ns measured.
.param fspace = 5e6
.param tlevel = 600n
.end
