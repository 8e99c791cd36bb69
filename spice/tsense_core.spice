.subckt tsense_core VDD VSS VREF IBIAS LDO_EN RING_EN CLR ARM STOP
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11 OVF

* RING RAIL
XLDO VDD VSS VREF IBIAS LDO_EN RING_EN VRING ldo

* RINGS
XSENSE RING_EN W_P W_N VRING VSS ring_sense
XREF RING_EN C_P C_N VRING VSS ring_ref

* LEVEL SHIFTERS
XSHIFTW W_P W_N W VDD VSS lvl_shift
XSHIFTC C_P C_N C VDD VSS lvl_shift

* COUNTING
XWINDOW W CLR ARM OPEN CLOSED STOP VDD VSS window
XCOUNTER C OPEN CLOSED COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7
+ COUNT8 COUNT9 COUNT10 COUNT11 OVF VDD VSS counter

* WIRES
XWIRES VRING W_P W_N C_P C_N W C OPEN CLOSED STOP CLR ARM LDO_EN RING_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11 OVF VSS wires
.ends
