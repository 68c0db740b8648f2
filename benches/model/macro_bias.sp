crowbar-pad pad admittance and well bias against pad bias
.include @HEADER@
.include @NETLIST@
.include @WRAPPER@

* pad held by a source that carries the AC drive
vpad pad 0 dc 0 ac 1
vsup vdd 0 dc {vdd}
xdut pad vdd 0 crowbar_pad

.control
foreach bias @PAD_BIASES@
  alter vpad dc = $bias

  * wells settle where their leakage balances
  op
  let w1_v = v(xdut.w1)
  let w2_v = v(xdut.w2)
  set wells = "$&w1_v $&w2_v"

  * admittance into the pad
  ac lin 1 @BIAS_HZ@ @BIAS_HZ@
  let y_re = real(-i(vpad))
  let y_im = imag(-i(vpad))
  echo "$bias $wells $&y_re $&y_im" >> macro_bias.txt
end
.endc
.end
