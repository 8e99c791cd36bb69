ldo_psr: ring rail ripple from VDD at 10 MHz and rail shift over the supply range
.include spice/ldo.spice

* Both ends of the temperature range
.control
set supply_temps = ( -20 125 )
.endc
.include benches/ldo_supply.spice

.control
echo "ripple_mv = $&ripple_max"
echo "line_shift_mv = $&shift_max"
.endc

.end
