* Estimated wire capacitance between the rings and their level shifters and
* on the ring rail, at the 0.2 fF/um of spice/wires.spice, which includes this
* file. The ring benches include it as well, so that they load the rings as
* the core does.
.subckt ring_wires VRING W_P W_N C_P C_N W C VSS

* RING TAPS TO SHIFTERS
* The shifters sit beside their rings, about 5 um away.
CWP W_P VSS 1f
CWN W_N VSS 1f
CCP C_P VSS 1f
CCN C_N VSS 1f

* RAIL
CRING VRING VSS 30f

* SHIFTED RINGS
CW W VSS 10f
CC C VSS 10f
.ends
