* crowbar-pad macro

.subckt crowbar_pad PAD VDD VSS

* pad bus on the top metals, estimated from the planned route: TopMetal2
* 10 x 60 um (0.07 Ohm, 1.9 fF area and 4.4 fF fringe) and via stacks down
* to the Dp1 and Dn drains (0.4 Ohm, 1.5 fF). The kit's parasitic capacitor
* follows its corners.
Rbus PAD PADI 0.5
Xcbus PADI VSS cparasitic c=8f

* pad to VSS
Xdn PADI VSS diode_n

* string to VDD, one n-well a diode
* Each well link is Metal3, 3 x 15 um: 0.5 Ohm with its vias, and 1.5 fF from
* 12 aF/um2 of area and 31 aF/um of fringe to the substrate.
Xdp1 PADI W1 diode_p
Rw1 W1 W1B 0.5
Xcw1 W1B VSS cparasitic c=1.5f
Xdp2 W1B W2 diode_p
Rw2 W2 W2B 0.5
Xcw2 W2B VSS cparasitic c=1.5f
Xdp3 W2B VDDI diode_p

* n-well to substrate junctions of the planned diode_p cell, area in um2 and
* perimeter in um. The cell holds 8 rows of 5 two-gate copies. A row is
* 2 x 0.34 end sources, 9 x 0.38 inner strips and 10 x 2.4 um gates (28.10 um).
* The rows are 2.5 um of active at a 3.23 um pitch, with poly end cap and
* contact head outside (25.66 um). Around the array sit a 0.40 um gap, a
* 0.30 um n-tap ring and 0.62 um of n-well beyond the tap (NW.c1 and NW.e1
* inside ThickGateOx), so the well is 30.74 x 28.30 um. At 0.1 fF/um2 that is
* 87 fF a well at zero bias.
.param well_area=870 well_perim=118
Dw1 VSS W1 dsub_2kv_mod area={well_area} pj={well_perim}
Dw2 VSS W2 dsub_2kv_mod area={well_area} pj={well_perim}
Dw3 VSS VDDI dsub_2kv_mod area={well_area} pj={well_perim}

* rail clamp and its trigger
Rvdd VDD VDDI 0.2
Xtrigger VDDI VSS GATE trigger
Xclamp VDDI GATE VSS clamp

.ends crowbar_pad
