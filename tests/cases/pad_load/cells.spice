* cells of the known-load testbench
.subckt junction A K
Cj A K 40f
.ends junction

* crowbar_pad_core with known loads: a 40 fF device and four couplings on the pad
.subckt crowbar_pad_core PAD VDD VSS W1 W2 GATE
X0 PAD VSS junction
Cw0 PAD VSS 10f
Cw1 PAD W1 6f
Cw2 W1 VSS 12f
Cw3 PAD VDD 5e-15
Cw4 VDD VSS 1p
Rfloat0 W2 0 1e12
.ends crowbar_pad_core
