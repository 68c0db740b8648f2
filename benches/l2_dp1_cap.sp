crowbar-pad Dp1 capacitance in the leaf schematic and in the extracted core

* Dp1 0.3 V reversed in the core. W1's source carries Dp1's current and, in
* the extracted core, the pad bus's coupling to W1.
vpad pad 0 dc {vdd - 0.3} ac 1
vw1 w1 0 dc {vdd}
vw2 w2 0 dc {vdd}
vdd vdd 0 dc {vdd}
vgate gate 0 dc 0
xcore pad vdd 0 w1 w2 gate crowbar_pad_core

* the same bias on a lone diode_p
vleafa leafa 0 dc {vdd - 0.3} ac 1
vleafk leafk 0 dc {vdd}
xleaf leafa leafk diode_p

.control
ac lin 1 1e9 1e9
let core_ff = real(imag(i(vw1)) / (2 * pi * frequency)) * 1e15
let leaf_ff = real(imag(i(vleafk)) / (2 * pi * frequency)) * 1e15
let extraction_ratio = core_ff / leaf_ff
echo "dp1_core_ff = $&core_ff"
echo "dp1_leaf_ff = $&leaf_ff"
echo "dp1_core_leaf_ratio = $&extraction_ratio"
.endc
.end
