fingers against their merged netlist: drain current and drain admittance at 10 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sixteen_fingers.spice
.include merged.spice
vg g 0 dc 0.6
vfingers dfingers 0 dc 1.0 ac 1
xfingers dfingers g 0 0 fingers
vmerged dmerged 0 dc 1.0 ac 1
xmerged dmerged g 0 0 merged
.control
set num_threads=1
op
print i(vfingers) i(vmerged)
ac lin 1 10e9 10e9
print real(i(vfingers)) real(i(vmerged)) imag(i(vfingers)) imag(i(vmerged))
.endc
.end
