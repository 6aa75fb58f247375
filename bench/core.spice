core: drawn power core in the whole amplifier, stepped-drive compression at 2.5 GHz
* The core's own configuration lists the core alone, so the blocks around it
* come in as schematics here.
.include spice/khumbu_bias.spice
.include spice/khumbu_regulator.spice
.include spice/khumbu_driver.spice
.include spice/khumbu_output.spice
.include spice/khumbu_enable.spice
.include spice/khumbu_hold.spice
.include spice/khumbu.spice
.include bench/compress.inc
.end
