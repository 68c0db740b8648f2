crowbar-pad well coupling to the pad at the swing frequency
.include @HEADER@
.include @NETLIST@
.include @WRAPPER@

* pad at VDD carrying the AC drive
vsup vdd 0 dc {vdd}
vpad pad 0 dc {vdd} ac 1
xdut pad vdd 0 crowbar_pad

.control
ac lin 1 @SWING_HZ@ @SWING_HZ@
let w1_re = real(v(xdut.w1))
let w1_im = imag(v(xdut.w1))
let w2_re = real(v(xdut.w2))
let w2_im = imag(v(xdut.w2))
echo "$&w1_re $&w1_im $&w2_re $&w2_im" > leak_coupling.txt
.endc
.end
