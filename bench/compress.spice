compress: stepped-drive compression at 2.5 GHz from a settled bias
.include spice/khumbu.spice
.include bench/compress.inc
.end
