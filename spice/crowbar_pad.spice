* crowbar-pad macro

.subckt crowbar_pad PAD VDD VSS

* pad bus on the top metals, estimated from the planned route
Rbus PAD PADI 0.5
Cbus PADI VSS 8f

* pad to VSS
Xdn PADI VSS diode_n

* string to VDD, one n-well a diode
Xdp1 PADI W1 diode_p
Rw1 W1 W1B 0.3
Cw1 W1B VSS 1f
Xdp2 W1B W2 diode_p
Rw2 W2 W2B 0.3
Cw2 W2B VSS 1f
Xdp3 W2B VDDI diode_p

* n-well to substrate junctions, drawn well area in um2 and perimeter in um
.param well_area=150 well_perim=60
Dw1 VSS W1 dsub_2kv_mod area={well_area} pj={well_perim}
Dw2 VSS W2 dsub_2kv_mod area={well_area} pj={well_perim}
Dw3 VSS VDDI dsub_2kv_mod area={well_area} pj={well_perim}

* rail clamp and its trigger
Rvdd VDD VDDI 0.2
Xtrigger VDDI VSS GATE trigger
Xclamp VDDI GATE VSS clamp

.ends crowbar_pad
