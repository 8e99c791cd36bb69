* Estimated wire capacitance of the core's nets before layout, from about
* 0.2 fF/um of minimum-width Metal2 over the planned distances. A block drops
* its entries here once it is drawn and extracted.

* RING NETS
* Found beside this file by ngspice and by signoff alike, so every deck that
* includes this file has the ring nets too.
.include ring_wires.spice

.subckt wires VRING W_P W_N C_P C_N W C OPEN CLOSED STOP CLR ARM LDO_EN RING_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11 OVF VSS

* RING TAPS, RAIL AND SHIFTED RINGS
* The shifters are not drawn, so these stay when the rings are extracted.
XRING VRING W_P W_N C_P C_N W C VSS ring_wires

* WINDOW TO COUNTER
COPEN OPEN VSS 6f
CCLOSED CLOSED VSS 6f

* CONTROL NETS
* Routed about 100 um to the control's edge of the macro.
CSTOP STOP VSS 20f
CCLR CLR VSS 20f
CARM ARM VSS 20f
CLDOEN LDO_EN VSS 20f
CRINGEN RING_EN VSS 20f
CQ0 COUNT0 VSS 20f
CQ1 COUNT1 VSS 20f
CQ2 COUNT2 VSS 20f
CQ3 COUNT3 VSS 20f
CQ4 COUNT4 VSS 20f
CQ5 COUNT5 VSS 20f
CQ6 COUNT6 VSS 20f
CQ7 COUNT7 VSS 20f
CQ8 COUNT8 VSS 20f
CQ9 COUNT9 VSS 20f
CQ10 COUNT10 VSS 20f
CQ11 COUNT11 VSS 20f
COVF OVF VSS 20f
.ends
