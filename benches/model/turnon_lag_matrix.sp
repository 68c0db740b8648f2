crowbar-pad capacitance among the trigger nodes of the extracted core
.include @HEADER@
.include @NETLIST@

* X1 preset to the rail and X2 to VSS, the detector at VSS and GATE at each bias
.param gate_v=0 drive_x1=0 drive_x2=0 drive_gate=0 drive_rail=0
vdetector xcore.@DETECTOR@ 0 dc 0
vx1 xcore.@X1@ 0 dc @RAIL_V@ ac {drive_x1}
vx2 xcore.@X2@ 0 dc 0 ac {drive_x2}
vgate gate 0 dc {gate_v} ac {drive_gate}
vrail rail 0 dc @RAIL_V@ ac {drive_rail}
xcore 0 rail 0 0 0 gate crowbar_pad_core

.control
foreach bias @GATE_BIASES@
  alterparam gate_v = $bias

  * drive one node at a time, a row of the matrix each
  foreach node x1 x2 gate rail
    alterparam drive_x1 = 0
    alterparam drive_x2 = 0
    alterparam drive_gate = 0
    alterparam drive_rail = 0
    alterparam drive_$node = 1
    reset
    ac lin 1 @MATRIX_HZ@ @MATRIX_HZ@
    let omega = 2 * pi * @MATRIX_HZ@
    let c_x1 = imag(-i(vx1)) / omega
    let c_x2 = imag(-i(vx2)) / omega
    let c_gate = imag(-i(vgate)) / omega
    let c_rail = imag(-i(vrail)) / omega
    echo "$bias $&c_x1 $&c_x2 $&c_gate $&c_rail" >> turnon_lag_matrix.txt
  end
end
.endc
.end
