crowbar-pad stress in the other pin combinations
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/pa_cascode.inc

* Give each mode its own copy of the macro and the PA, so that one transient
* runs the three modes side by side.

* stress positive to VDD, VSS floating on 20 pF
vline_pd line_pd 0 pulse(0 57 0 10n 10n 100n 1)
rline_pd line_pd pad_pd 50
vipad_pd pad_pd padpin_pd dc 0
vidd_pd vddpin_pd 0 dc 0
vivss_pd vsspin_pd vss_pd dc 0
crail_pd vss_pd 0 20p
xdut_pd padpin_pd vddpin_pd vsspin_pd crowbar_pad
xpa_pd pad_pd 0 vss_pd vss_pd pa_cascode

* stress negative to VSS, VDD floating on 20 pF
vline_ns line_ns 0 pulse(0 -57 0 10n 10n 100n 1)
rline_ns line_ns pad_ns 50
vipad_ns pad_ns padpin_ns dc 0
vidd_ns vddpin_ns vdd_ns dc 0
vivss_ns vsspin_ns 0 dc 0
crail_ns vdd_ns 0 20p
xdut_ns padpin_ns vddpin_ns vsspin_ns crowbar_pad
xpa_ns pad_ns vdd_ns 0 0 pa_cascode

* stress negative to VDD, VSS floating on 20 pF
vline_nd line_nd 0 pulse(0 -57 0 10n 10n 100n 1)
rline_nd line_nd pad_nd 50
vipad_nd pad_nd padpin_nd dc 0
vidd_nd vddpin_nd 0 dc 0
vivss_nd vsspin_nd vss_nd dc 0
crail_nd vss_nd 0 20p
xdut_nd padpin_nd vddpin_nd vsspin_nd crowbar_pad
xpa_nd pad_nd 0 vss_nd vss_nd pa_cascode

.control
save v(pad_pd) v(pad_ns) v(pad_nd) v(vss_pd) v(vdd_ns) v(vss_nd) i(vipad_pd) i(vipad_ns) i(vipad_nd)
tran 20p 200n

* preset the measures
let pd_max = 1e30
let ns_min = 1e30
let nd_min = 1e30
let ipd_max = 1e30
let ins_min = 1e30
let ind_min = 1e30

* pad peaks
meas tran pd_max max v(pad_pd)
meas tran ns_min min v(pad_ns)
meas tran nd_min min v(pad_nd)
meas tran ipd_max max i(vipad_pd)
meas tran ins_min min i(vipad_ns)
meas tran ind_min min i(vipad_nd)

* check every measure ran
let measured = vector(6)
let measured[0] = pd_max
let measured[1] = ns_min
let measured[2] = nd_min
let measured[3] = ipd_max
let measured[4] = ins_min
let measured[5] = ind_min
if vecmax(abs(measured)) > 1e29
  echo "stress_modes: a measure failed"
  quit
end

* figures as magnitudes
let pd_peak_v = pd_max
let ns_peak_v = -ns_min
let nd_peak_v = -nd_min
let pd_pad_peak_a = ipd_max
let ns_pad_peak_a = -ins_min
let nd_pad_peak_a = -ind_min
echo "pd_peak_v = $&pd_peak_v"
echo "ns_peak_v = $&ns_peak_v"
echo "nd_peak_v = $&nd_peak_v"
echo "pd_pad_peak_a = $&pd_pad_peak_a"
echo "ns_pad_peak_a = $&ns_pad_peak_a"
echo "nd_pad_peak_a = $&nd_pad_peak_a"
.endc
.end
