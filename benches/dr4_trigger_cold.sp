crowbar-pad trigger cold start

* ramp the rail at 6 V/ns to 2.5 V, 1 Ohm onto 20 pF
vramp src 0 pwl(0 0 416.7p 2.5)
rsrc src vdd 1
crail vdd 0 20p

* load the trigger with the clamp
vidd vdd vddpin dc 0
xtrigger vddpin 0 gate trigger
xclamp vddpin gate 0 clamp

* start the detector and the buffer chain from zero
.ic v(xtrigger.det)=0 v(xtrigger.x1)=0 v(xtrigger.x2)=0 v(gate)=0

.control
save v(vdd) v(gate) v(xtrigger.det) v(xtrigger.x1) v(xtrigger.x2) i(vidd)
tran 2p 10n uic

* preset the results, because a failed meas keeps the old value
let t_vdd_1v = -1
let gap_max = -1
let gap_end = -1
let gate_3ns = -1
let vdd_3ns = -1
let lag_state = 0

* time from VDD passing 1 V until GATE stays within 0.3 V of VDD
let gate_gap = v(vdd) - v(gate)
meas tran t_vdd_1v when v(vdd)=1 rise=1
meas tran gap_max max gate_gap from=$&t_vdd_1v to=10n
meas tran gap_end find gate_gap at=10n
if gap_max <= 0.3
  let gate_lag_ns = 0
  let lag_state = 1
else
  if gap_end <= 0.3
    let t_gate_near = -1
    meas tran t_gate_near when gate_gap=0.3 fall=last from=$&t_vdd_1v to=10n
    let gate_lag_ns = (t_gate_near - t_vdd_1v) * 1e9
    let lag_state = 1
  end
end

* take the gate ratio at 3 ns
meas tran gate_3ns find v(gate) at=3n
meas tran vdd_3ns find v(vdd) at=3n
let gate_ratio_3ns = gate_3ns / vdd_3ns

* print the figures
if lag_state = 1
  echo "gate_lag_ns = $&gate_lag_ns"
else
  echo "gate_lag_ns not measured: GATE is more than 0.3 V below VDD at 10 ns"
end
echo "gate_ratio_3ns = $&gate_ratio_3ns"
.endc
.end
