crowbar-pad detector, first inverter and clamp of the extracted core
.include @HEADER@
.include @NETLIST@

* detector resistor with its top on the rail and its bottom at VSS
vrtop rtop 0 dc {vdd}
vrbottom rbottom 0 dc 0
@RESISTOR@

* detector capacitor with the AC drive on its top plate
vctop ctop 0 dc 0 ac 1
@CAPACITOR@

* first inverter, its input swept
vinv inv_vdd 0 dc {vdd}
vin inv_in 0 dc 0
@INVERTER@

* the clamp inside the core, gate and every other port at the rail
vrail rail 0 dc 0
vgate gate rail dc 0
xcore rail rail 0 rail rail gate crowbar_pad_core

.control
op
let r_ohm = (v(rtop) - v(rbottom)) / i(vrbottom)
echo "$&r_ohm" > turnon_blocks.txt
ac lin 1 @LOW_HZ@ @LOW_HZ@
let c_f = imag(-i(vctop)) / (2 * pi * @LOW_HZ@)
echo "$&c_f" >> turnon_blocks.txt

* the threshold is where the output equals the input
let vdd_v = @vinv[dc]
dc vin 0 $&vdd_v 1m
let vm_v = -1
meas dc vm_v when v(inv_out)=v(inv_in)
echo "$&vm_v" >> turnon_blocks.txt

* The gate source hangs off the rail, so its current is taken out.
dc vrail 0 @RAIL_TO@ @RAIL_STEP@
let clamp_a = i(vgate) - i(vrail)
wrdata turnon_clamp.txt clamp_a
.endc
.end
