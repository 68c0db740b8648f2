* crowbar-pad core

* Every device and route of the macro is drawn in this cell. W1, W2 and
* GATE are ports so that the wrapper can hang the n-well junctions on the
* well links and the testbenches can probe them on the extracted core.
.subckt crowbar_pad_core PAD VDD VSS W1 W2 GATE

* pad to VSS
Xdn PAD VSS diode_n

* string to VDD, one n-well a diode
Xdp1 PAD W1 diode_p
Xdp2 W1 W2 diode_p
Xdp3 W2 VDD diode_p

* rail clamp and its trigger
Xtrigger VDD VSS GATE trigger
Xclamp VDD GATE VSS clamp

.ends crowbar_pad_core
