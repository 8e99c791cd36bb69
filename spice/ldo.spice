* The pass device inverts, so the rail returns to the OTA's non-inverting
* input and the reference goes to INN.
.subckt ldo VDD VSS VREF IBIAS LDO_EN RING_EN VRING
XOTA VRING VREF GATE IBIAS LDO_EN VDD VSS ota5t
XPASS GATE VRING IBIAS RING_EN LDO_EN VDD VSS ldo_pass
.ends
