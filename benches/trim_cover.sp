trim_cover: LDO, both rings and their shifters at -20, 25, 60, 100 and 125 C from a settled rail, one mismatch sample
.include spice/ldo.spice
.include spice/ring_wires.spice
.csparam vhalf={vdd/2}

* The rings on the LDO at five temperatures, shared with the model bench
.param vref_run={vref}
.include benches/ring_periods.spice

.end
