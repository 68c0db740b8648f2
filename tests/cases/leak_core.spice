* core for tests/test_model_leakage.py, written by hand: the extracted
* core's devices, renamed and reordered, with two wiring capacitors
.subckt crowbar_pad_core PAD VDD VSS W1 W2 GATE
X12 VDD VDD W2 VDD sg13_hv_pmos w=2.5u l=1.8u m=80
X3 VSS GATE VDD VSS sg13_lv_nmos w=10u l=0.13u m=160
X40 PAD W1 W1 W1 sg13_hv_pmos w=2.5u l=1.8u m=80
X41 W1 W2 W2 W2 sg13_hv_pmos w=2.5u l=1.8u m=80
X7 PAD VSS VSS VSS sg13_hv_nmos w=0.9u l=0.45u m=24
X8 VDD net_det VSS rhigh l=76u w=0.5u
X9 net_det VSS cap_cmim l=36.5u w=36.5u
X10 net_x1 net_det VSS VSS sg13_lv_nmos w=4u l=0.13u m=1
X11 VDD net_det net_x1 VDD sg13_lv_pmos w=2u l=0.13u m=1
X20 net_x2 net_x1 VSS VSS sg13_lv_nmos w=5u l=0.13u m=2
X21 VDD net_x1 net_x2 VDD sg13_lv_pmos w=5u l=0.13u m=4
X30 VSS net_x2 GATE VSS sg13_lv_nmos w=10u l=0.13u m=4
X31 VDD net_x2 GATE VDD sg13_lv_pmos w=10u l=0.13u m=16
X50 GATE VSS cap_cmim l=36.5u w=36.5u
Cw0 net_det VSS 10f
Cw1 GATE net_det 2.5f
Cw2 PAD VSS 10f
.ends crowbar_pad_core
