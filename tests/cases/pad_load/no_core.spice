* a netlist that holds another cell only
.subckt diode_p A K
Cw0 A K 10f
.ends diode_p
