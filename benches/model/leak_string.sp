crowbar-pad forward current of one string diode in the extracted core
.include @HEADER@
.include @NETLIST@

* Dp1 swept from its anode, PAD, with both wells and the rail held at VDD,
* so that Dp2 and Dp3 carry no bias
vsup vdd 0 dc {vdd}
vw1 w1 0 dc {vdd}
vw2 w2 0 dc {vdd}
vpad pad 0 dc {vdd}
xcore pad vdd 0 w1 w2 gate crowbar_pad_core

.control
save all @PROBES@
let vmid = @vsup[dc]
let vstart = vmid + @FORWARD_FROM@
let vstop = vmid + @FORWARD_TO@

* one sweep at each fitting temperature
set wr_singlescale
set appendwrite
foreach celsius @TEMPS@
  option temp=$celsius
  dc vpad $&vstart $&vstop @FORWARD_STEP@
  let temp_c = 0 * v(pad) + $celsius
  let forward = v(pad) - v(w1)
  let anode = i(vw1)
  wrdata leak_string.txt temp_c forward anode @PROBES@
end
.endc
.end
