crowbar-pad cold start of the extracted core's trigger
.include @HEADER@
.include @NETLIST@

* ramp the source and feed the rail through its resistance onto its capacitance
vramp source 0 pwl(0 0 @RAMP_S@ @RAMP_TOP@)
rsource source rail @SOURCE_OHM@
crail rail 0 @RAIL_F@

* the core from 0 V, pad and wells at VSS
xcore 0 rail 0 0 0 gate crowbar_pad_core

.control
save v(rail) v(gate)
tran @STEP_S@ @STOP_S@ 0 @STEP_S@ uic

* preset the results, because a failed meas keeps the old value
let t_from = -1
let gap_max = -1
let gap_end = -1
let t_near = -1

* time from the rail passing its level until GATE stays within the gap of it
let gap = v(rail) - v(gate)
meas tran t_from when v(rail)=@FROM_V@ rise=1
meas tran gap_max max gap from=$&t_from to=@STOP_S@
meas tran gap_end find gap at=@STOP_S@
meas tran t_near when gap=@GAP_V@ fall=last from=$&t_from to=@STOP_S@
echo "$&t_from $&gap_max $&gap_end $&t_near" > turnon_lag.txt
.endc
.end
