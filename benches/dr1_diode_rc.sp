crowbar-pad DR1 diode_p on-resistance, capacitance and card resistance
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice

* macro with the pad at VDD, for Dp1's bias
vsup vdd 0 dc {vdd}
vpad pad 0 dc {vdd}
xdut pad vdd 0 crowbar_pad

* lone diode_p swept forward behind 50 Ohm
vsweep sweep 0 dc 0
rsweep sweep fwd 50
vifwd fwd anode dc 0
xdf anode 0 diode_p

* lone diode_p on an AC source at the macro's bias
vcap cap vdd dc 0 ac 1
xdc cap vdd diode_p

.control
save all @n.xdf.xm1.nsg13_hv_pmos[ids] @n.xdf.xm1.nsg13_hv_pmos[ijd] @n.xdf.xm1.nsg13_hv_pmos[ijs]

* Dp1's bias in the macro
op
let bias_mv = (v(pad) - v(xdut.w1)) * 1e3
let bias = bias_mv / 1e3
echo "bias_mv = $&bias_mv"
alter vcap dc = $&bias

* capacitance at 100 MHz, where the series resistance is negligible
ac lin 1 100e6 100e6
let cap_ff = real(-imag(i(vcap)) / (2 * pi * frequency)) * 1e15
echo "cap_ff = $&cap_ff"

* keep the capacitance for the next plot
set cap_value = "$&cap_ff"

* forward sweep
dc vsweep 0 16 0.02
let vd = v(anode)
let id = i(vifwd)
* Sum both junction currents for the junction share. The model swaps its
* source and drain names when the anode is the higher, and the channel
* (ids) carries the rest, since the anode is the source of a PMOS whose gate
* sits on the cathode.
let ich = @n.xdf.xm1.nsg13_hv_pmos[ids]
let ijn = @n.xdf.xm1.nsg13_hv_pmos[ijd] + @n.xdf.xm1.nsg13_hv_pmos[ijs]

* least-squares line, 10 to 100 mA
let inside = (id ge 0.01) and (id le 0.1)
let n = mean(inside) * length(inside)
let sx = mean(inside * id) * length(id)
let sy = mean(inside * vd) * length(vd)
let sxx = mean(inside * id * id) * length(id)
let sxy = mean(inside * id * vd) * length(vd)
let ron_ohm = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let v0 = (sy - ron_ohm * sx) / n

* the same line on the junction's share
let jinside = (ijn ge 0.01) and (ijn le 0.1)
let jn = mean(jinside) * length(jinside)
let jsx = mean(jinside * ijn) * length(ijn)
let jsy = mean(jinside * vd) * length(vd)
let jsxx = mean(jinside * ijn * ijn) * length(ijn)
let jsxy = mean(jinside * ijn * vd) * length(vd)
let ron_junction_ohm = (jn * jsxy - jsx * jsy) / (jn * jsxx - jsx * jsx)

* channel share at 100 mA
let ich100 = 1e30
meas dc ich100 find ich when id=0.1
if ich100 > 1e29
  echo "dr1_diode_rc: the channel measure failed"
  quit
end
let channel_share_100ma = ich100 / 0.1

* card resistance, RJUND and RWELL over the fingers and copies
let rjund = @n.xdf.xm1.nsg13_hv_pmos[lp_rjund]
let rwell = @n.xdf.xm1.nsg13_hv_pmos[lp_rwell]
let fingers = @n.xdf.xm1.nsg13_hv_pmos[mult] * @n.xdf.xm1.nsg13_hv_pmos[nf]
let rcard_ohm = (rjund + rwell) / fingers

let rc_ps = ron_ohm * $cap_value * 1e-3
let rc_card_ps = rcard_ohm * $cap_value * 1e-3
let ron_card_ratio = ron_ohm / rcard_ohm
let junction_card_ratio = ron_junction_ohm / rcard_ohm

* straight-line estimate of three diodes at 1 A
let string_1a_v = 3 * (v0 + ron_ohm * 1)

* check the fit had points
if n < 10 or jn < 10
  echo "Error: dr1: fewer than 10 sweep points between 10 and 100 mA"
end
echo "ron_ohm = $&ron_ohm"
echo "ron_junction_ohm = $&ron_junction_ohm"
echo "rc_ps = $&rc_ps"
echo "rc_card_ps = $&rc_card_ps"
echo "rcard_ohm = $&rcard_ohm"
echo "ron_card_ratio = $&ron_card_ratio"
echo "junction_card_ratio = $&junction_card_ratio"
echo "channel_share_100ma = $&channel_share_100ma"
echo "fingers = $&fingers"
echo "string_1a_v = $&string_1a_v"
.endc
.end
