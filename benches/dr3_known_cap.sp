crowbar-pad DR3 known capacitor in the rf fixture
* The rf fixture with a kit MIM capacitor in place of the macro. Its value
* from the kit's model parameters is printed as known_cap_ff, and the post
* script reads the Touchstone file exactly as for the macro.

* port 1 on the capacitor, biased at VDD through its 50 Ohm
vport pad 0 dc {vdd} ac 1 portnum 1 z0 50
xknown pad 0 cap_cmim w=7.7u l=7.7u

* ngspice's sp analysis refuses a single port. Port 2 stands alone on its
* own node and touches nothing, so S11 is the one-port of the pad.
vidle idle 0 dc 0 ac 0 portnum 2 z0 50

.control
* value from the kit's capacitor model at the typical corner: area term
* cap_carea 1.5 fF/um2 and sidewall term CJSW 0.04 fF/um of cmim_core, for
* the 7.7 x 7.7 um plate of xknown
let side = 7.7
let known_cap_ff = 1.5 * side * side + 0.04 * 2 * (side + side)
echo "known_cap_ff = $&known_cap_ff"

sp lin 151 3.1e9 10.6e9

* write S11 as a one-port Touchstone file in the run folder
echo "! cap_cmim 7.7 x 7.7 um, pad at VDD, S11 from ngspice sp" > pad.s1p
echo "# Hz S RI R 50" >> pad.s1p
set wr_singlescale
set appendwrite
wrdata pad.s1p S_1_1
.endc
.end
