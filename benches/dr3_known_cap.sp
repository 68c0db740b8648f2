crowbar-pad DR3 known capacitor in the rf fixture

* port 1 on a kit MIM capacitor in place of the macro, biased at VDD through its 50 Ohm
vport pad 0 dc {vdd} ac 1 portnum 1 z0 50
xknown pad 0 cap_cmim w=7.7u l=7.7u

* ngspice's sp analysis refuses a single port. Port 2 stands alone on its
* own node and touches nothing, so S11 is the one-port of the pad.
vidle idle 0 dc 0 ac 0 portnum 2 z0 50

.control
* Take the known value from the kit's typical cmim_core card, cap_carea
* 1.5 fF/um2 and CJSW 0.04 fF/um, for the 7.7 um square plate.
let side = 7.7
let known_cap_ff = 1.5 * side * side + 0.04 * 2 * (side + side)
echo "known_cap_ff = $&known_cap_ff"

sp lin 151 3.1e9 10.6e9

* write S11 as a one-port Touchstone file
echo "! cap_cmim 7.7 x 7.7 um, pad at VDD, S11 from ngspice sp" > pad.s1p
echo "# Hz S RI R 50" >> pad.s1p
set wr_singlescale
set appendwrite
wrdata pad.s1p S_1_1
.endc
.end
