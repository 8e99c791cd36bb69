model_rings: LDO, both rings and their shifters at five temperatures, VREF as run.spice sets it
.include run.spice
.include ring_periods.spice
.end
