model_supply: ring rail against VDD, DC and at 10 MHz, at the model's five temperatures
.include run.spice
.control
set supply_temps = ( -20 25 60 100 125 )
.endc
.include ldo_supply.spice
.end
