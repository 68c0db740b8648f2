crowbar-pad power-up
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/pa_cascode.inc

* supply ramp, 0 to VDD in 10 us, 1 Ohm onto 20 pF
vramp src 0 pwl(0 0 10u {vdd})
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
* Take the clamp current from the VSS pin. The pin also carries the
* trigger's current and the charging of its MIM capacitors and the wells, so
* its peak bounds the clamp current from above.
save v(vdd) v(xdut.gate) i(vidd) i(vipad) i(vivss)
tran 10n 15u

* preset the measures
let iclamp_max = 1e30
let idd_max = 1e30
let gate_max = 1e30

meas tran iclamp_max max i(vivss)
meas tran idd_max max i(vidd)
meas tran gate_max max v(xdut.gate)

* check every measure ran
if ( abs(iclamp_max) > 1e29 or abs(idd_max) > 1e29 or abs(gate_max) > 1e29 )
  echo "powerup: a measure failed"
  quit
end

* waveforms for the power-up record, VSS pin current in A
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vdd) v(xdut.gate) i(vivss)

* figures
let clamp_peak_ua = iclamp_max * 1e6
let idd_peak_ua = idd_max * 1e6
echo "clamp_peak_ua = $&clamp_peak_ua"
echo "idd_peak_ua = $&idd_peak_ua"
echo "gate_peak_v = $&gate_max"
.endc
.end
