crowbar-pad DR2 diode_p channel and junction current in forward

* lone diode_p behind 50 Ohm, cathode on the supply
vsup vdd 0 dc {vdd}
vsweep sweep 0 dc {vdd}
rsweep sweep fwd 50
vifwd fwd anode dc 0
xd anode vdd diode_p

.control
save all @n.xd.xm1.nsg13_hv_pmos[ids] @n.xd.xm1.nsg13_hv_pmos[ijd] @n.xd.xm1.nsg13_hv_pmos[ijs]
let vmid = @vsup[dc]
let vstart = vmid + 0.25
let vstop = vmid + 0.55
dc vsweep $&vstart $&vstop 1m

* Sum both junction currents for the junction share. The model swaps its
* source and drain names when the anode is the higher. What the channel and
* the junctions leave of the anode current is printed as a check.
let vd = v(anode) - v(vdd)
let total = i(vifwd)
let channel = @n.xd.xm1.nsg13_hv_pmos[ids]
let junction = @n.xd.xm1.nsg13_hv_pmos[ijd] + @n.xd.xm1.nsg13_hv_pmos[ijs]
let rest = total - channel - junction

* preset the measures
let channel_044 = 1e30
let junction_044 = 1e30
let total_044 = 1e30
let rest_044 = 1e30
let total_030 = 1e30
let channel_030 = 1e30
let junction_030 = 1e30
let total_050 = 1e30
let channel_050 = 1e30
let junction_050 = 1e30

* swing peak and the ends of the curve
meas dc channel_044 find channel when vd=0.44
meas dc junction_044 find junction when vd=0.44
meas dc total_044 find total when vd=0.44
meas dc rest_044 find rest when vd=0.44
meas dc total_030 find total when vd=0.3
meas dc channel_030 find channel when vd=0.3
meas dc junction_030 find junction when vd=0.3
meas dc total_050 find total when vd=0.5
meas dc channel_050 find channel when vd=0.5
meas dc junction_050 find junction when vd=0.5

* check every measure ran
let measured = vector(10)
let measured[0] = channel_044
let measured[1] = junction_044
let measured[2] = total_044
let measured[3] = rest_044
let measured[4] = total_030
let measured[5] = channel_030
let measured[6] = junction_030
let measured[7] = total_050
let measured[8] = channel_050
let measured[9] = junction_050
if vecmax(abs(measured)) > 1e29
  echo "dr2_diode_channel: a measure failed"
  quit
end

let channel_ua = channel_044 * 1e6
let junction_ua = junction_044 * 1e6
let channel_share = channel_044 / (channel_044 + junction_044)
let unaccounted_share = rest_044 / total_044
let total_030_ua = total_030 * 1e6
let channel_030_ua = channel_030 * 1e6
let junction_030_ua = junction_030 * 1e6
let total_050_ua = total_050 * 1e6
let channel_050_ua = channel_050 * 1e6
let junction_050_ua = junction_050 * 1e6
echo "channel_ua = $&channel_ua"
echo "junction_ua = $&junction_ua"
echo "channel_share = $&channel_share"
echo "unaccounted_share = $&unaccounted_share"
echo "total_030_ua = $&total_030_ua"
echo "channel_030_ua = $&channel_030_ua"
echo "junction_030_ua = $&junction_030_ua"
echo "total_050_ua = $&total_050_ua"
echo "channel_050_ua = $&channel_050_ua"
echo "junction_050_ua = $&junction_050_ua"
.endc
.end
