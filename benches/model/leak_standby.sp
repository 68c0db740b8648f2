crowbar-pad standby leakage of the extracted macro against temperature
.include @HEADER@
.include @NETLIST@
.include @WRAPPER@

* pad and rail held at VDD, the macro idle, as in the standby bench
vsup vdd 0 dc {vdd}
vpad pad 0 dc {vdd}
xdut pad vdd 0 crowbar_pad

.control
save all @PROBES@

* one operating point a degree
set wr_singlescale
dc temp @TEMP_FROM@ @TEMP_TO@ 1
let total = -i(vsup) - i(vpad)
wrdata leak_standby.txt total @PROBES@
.endc
.end
