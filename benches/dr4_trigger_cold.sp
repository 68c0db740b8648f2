crowbar-pad trigger cold start

* rail ramp, 6 V/ns to 2.5 V, 1 Ohm onto 20 pF
vramp src 0 pwl(0 0 416.7p 2.5)
rsrc src vdd 1
crail vdd 0 20p

* trigger loaded by the clamp
vidd vdd vddpin dc 0
xtrigger vddpin 0 gate trigger
xclamp vddpin gate 0 clamp

* cold start
.ic v(xtrigger.det)=0 v(xtrigger.x1)=0 v(xtrigger.x2)=0 v(gate)=0

.control
save v(vdd) v(gate) v(xtrigger.det) v(xtrigger.x1) v(xtrigger.x2) i(vidd)
tran 2p 10n uic

* preset the measures
let t_vdd_1v = 1e30
let gap_max = 1e30
let gap_end = 1e30
let t_gate_near = 1e30
let gate_3ns = 1e30
let vdd_3ns = 1e30
let lag_state = 0

* lag from VDD passing 1 V until GATE stays within 0.3 V of it
let gate_gap = v(vdd) - v(gate)
meas tran t_vdd_1v when v(vdd)=1 rise=1
meas tran gap_max max gate_gap from=$&t_vdd_1v to=10n
meas tran gap_end find gate_gap at=10n
if ( t_vdd_1v > 1e29 or gap_max > 1e29 or gap_end > 1e29 )
  echo "dr4_trigger_cold: a lag measure failed"
  quit
end
if gap_max <= 0.3
  let gate_lag_ns = 0
  let lag_state = 1
else
  if gap_end <= 0.3
    meas tran t_gate_near when gate_gap=0.3 fall=last from=$&t_vdd_1v to=10n
    if t_gate_near > 1e29
      echo "dr4_trigger_cold: a lag measure failed"
      quit
    end
    let gate_lag_ns = (t_gate_near - t_vdd_1v) * 1e9
    let lag_state = 1
  end
end

* gate ratio at 3 ns
meas tran gate_3ns find v(gate) at=3n
meas tran vdd_3ns find v(vdd) at=3n
if ( gate_3ns > 1e29 or vdd_3ns > 1e29 )
  echo "dr4_trigger_cold: a gate ratio measure failed"
  quit
end
let gate_ratio_3ns = gate_3ns / vdd_3ns

* figures
if lag_state = 1
  echo "gate_lag_ns = $&gate_lag_ns"
else
  echo "gate_lag_ns not measured: GATE is more than 0.3 V below VDD at 10 ns"
end
echo "gate_ratio_3ns = $&gate_ratio_3ns"
.endc
.end
