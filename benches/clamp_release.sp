crowbar-pad clamp release on a powered rail
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/pa_cascode.inc

* supply with a 1 ns edge, 1 Ohm onto 20 pF, then held at VDD
vsup src 0 pwl(0 0 1n {vdd})
rsrc src vdd 1
crail vdd 0 20p

* PA choke from the rail, 5 nH with 0.5 Ohm
lchoke vdd choke 5n
rchoke choke pad 0.5

* pin current sensors
vidd vdd vddpin dc 0
vipad pad padpin dc 0
vivss vsspin 0 dc 0
xdut padpin vddpin vsspin crowbar_pad

* PA cascode held off, source on the rail
xpa pad vdd 0 vdd pa_cascode

.control
save v(vdd) v(xdut.gate) i(vidd)
tran 1n 6u 0 10n

* preset the measures
let gate_fire = 1e30
let gate_end = 1e30
let vdd_end = 1e30
let idd_end = 1e30

meas tran gate_fire max v(xdut.gate) from=0 to=100n
meas tran gate_end find v(xdut.gate) at=6u
meas tran vdd_end find v(vdd) at=6u
meas tran idd_end avg i(vidd) from=5u to=6u

* check every measure ran
if ( abs(gate_fire) > 1e29 or abs(gate_end) > 1e29 or abs(vdd_end) > 1e29 or abs(idd_end) > 1e29 )
  echo "clamp_release: a measure failed"
  quit
end

* stop unless the edge fired the clamp
let gate_half = vdd_end / 2
if gate_fire <= gate_half
  echo "clamp_release: the edge did not fire the clamp, GATE peaked at $&gate_fire V"
  quit
end

* GATE's last fall through half the supply
let t_release = -1
meas tran t_release when v(xdut.gate)=$&gate_half fall=last

* figures
let release_idd_ua = idd_end * 1e6
let release_us = t_release * 1e6
echo "fire_gate_v = $&gate_fire"
echo "release_gate_v = $&gate_end"
echo "release_vdd_v = $&vdd_end"
echo "release_idd_ua = $&release_idd_ua"
if t_release > 0
  echo "release_us = $&release_us"
else
  echo "release_us not measured: GATE did not fall through half the supply"
end
.endc
.end
