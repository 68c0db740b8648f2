crowbar-pad pad capacitance, one-port S-parameters at PAD
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/kit_pad.inc

* protection 0 is the macro, 1 the kit's pad diodes with the rail clamp
.param protection=0

* signoff looks for each swept parameter in braces, and the .if line names
* parameters bare, so it reads a copy.
.param kit_diodes={protection}
.csparam kit_diodes={protection}

* port 1 on the pad, biased at VDD through its 50 Ohm
vport pad 0 dc {vdd} ac 1 portnum 1 z0 50
vsup vdd 0 dc {vdd}
.if (kit_diodes == 1)
xdut pad vdd 0 kit_pad
.else
xdut pad vdd 0 crowbar_pad
.endif

* ngspice's sp analysis refuses a single port. Port 2 stands alone on its
* own node and touches nothing, so S11 is the one-port of the pad.
vidle idle 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let pad_dc_v = v(pad)
echo "pad_dc_v = $&pad_dc_v"

sp lin 151 3.1e9 10.6e9

* write S11 as a one-port Touchstone file
if kit_diodes = 1
  echo "! kit_pad PAD, pad at VDD, S11 from ngspice sp" > pad.s1p
else
  echo "! crowbar_pad PAD, pad at VDD, S11 from ngspice sp" > pad.s1p
end
echo "# Hz S RI R 50" >> pad.s1p
set wr_singlescale
set appendwrite
wrdata pad.s1p S_1_1
.endc
.end
