* crowbar_pad_core with a coupling line cut short
.subckt crowbar_pad_core PAD VDD VSS W1 W2 GATE
X0 PAD VSS junction
Cw0 PAD VSS 10f
Cw1 PAD W1
.ends crowbar_pad_core
