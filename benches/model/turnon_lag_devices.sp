crowbar-pad trigger inverter devices of the extracted core
.include @HEADER@
.include @NETLIST@

* NMOS devices, source and bulk at VSS, each drain through its own sense source
vnmos_gate nmos_gate 0 dc 0
vnmos_drain nmos_drain 0 dc 0
@NMOS@

* PMOS devices, source and bulk at 0 V, gate and drain swept below it
vpmos_gate pmos_gate 0 dc 0
vpmos_drain pmos_drain 0 dc 0
@PMOS@

.control
dc vnmos_drain 0 @SWEEP_TO@ @SWEEP_STEP@ vnmos_gate 0 @SWEEP_TO@ @SWEEP_STEP@
wrdata turnon_lag_nmos.txt v(nmos_gate) @NMOS_SENSE@
dc vpmos_drain 0 -@SWEEP_TO@ -@SWEEP_STEP@ vpmos_gate 0 -@SWEEP_TO@ -@SWEEP_STEP@
wrdata turnon_lag_pmos.txt v(pmos_gate) @PMOS_SENSE@
.endc
.end
