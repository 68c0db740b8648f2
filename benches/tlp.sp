crowbar-pad TLP-style stress, one mode and one line amplitude
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/pa_cascode.inc
.include benches/kit_pad.inc

* mode 1 positive to VSS, 2 positive to VDD, 3 negative to VSS, 4 negative to VDD
* protection 0 is the macro, 1 the kit's pad diodes with the rail clamp
* pa 1 puts the PA cascode on the pad, 0 leaves it off
.param mode=1 amplitude=10 protection=0 pa=1

* signoff looks for each swept parameter in braces, and the .if lines name
* parameters bare, so they read copies.
.param stress_mode={mode} kit_diodes={protection} with_pa={pa}

* Every mode uses the same circuit. Only the line's polarity and the rail
* that the line returns to change, and the other rail floats on 20 pF.
.if (stress_mode == 1)
vline line 0 pulse(0 {amplitude} 0 10n 10n 100n 1)
vreturn vss 0 dc 0
.elseif (stress_mode == 2)
vline line 0 pulse(0 {amplitude} 0 10n 10n 100n 1)
vreturn vdd 0 dc 0
.elseif (stress_mode == 3)
vline line 0 pulse(0 {-amplitude} 0 10n 10n 100n 1)
vreturn vss 0 dc 0
.else
vline line 0 pulse(0 {-amplitude} 0 10n 10n 100n 1)
vreturn vdd 0 dc 0
.endif
rline line linepad 50
vipad linepad pad dc 0
crail vdd vss 20p

* protection under test, with its pin currents sensed
vidut pad padpin dc 0
vidd vddpin vdd dc 0
vivss vsspin vss dc 0
.if (kit_diodes == 1)
xdut padpin vddpin vsspin kit_pad
.else
xdut padpin vddpin vsspin crowbar_pad
.endif

* PA cascode, biased from the floating rail, source on VSS
.if (with_pa == 1)
vipa pad padrain dc 0
xpa padrain vdd vss vss pa_cascode
.endif

.control
save v(pad) v(vdd) v(vss) i(vipad) i(vidut)
tran 20p 110n

* Stop unless the transient reached its end, because a measure of an
* aborted run reads zero without failing.
let time_end = time[length(time) - 1]
if time_end < 109.9e-9
  echo "tlp: the transient stopped at $&time_end s"
  quit
end

* preset the measures
let pad_avg = 1e30
let line_avg = 1e30
let dut_avg = 1e30
let rail_avg = 1e30
let pad_max = 1e30
let pad_min = 1e30

* late window, the flat top's last 20 ns
let rail = v(vdd) - v(vss)
meas tran pad_avg avg v(pad) from=90n to=110n
meas tran line_avg avg i(vipad) from=90n to=110n
meas tran dut_avg avg i(vidut) from=90n to=110n
meas tran rail_avg avg rail from=90n to=110n
meas tran pad_max max v(pad)
meas tran pad_min min v(pad)

* check every measure ran
let measured = vector(6)
let measured[0] = pad_avg
let measured[1] = line_avg
let measured[2] = dut_avg
let measured[3] = rail_avg
let measured[4] = pad_max
let measured[5] = pad_min
if vecmax(abs(measured)) > 1e29
  echo "tlp: a measure failed"
  quit
end

* Print magnitudes, so that the negative modes read like the positive ones.
* pad_a is the line's current into the pad, the protection's and the PA's.
let pulse = @vline[pulse]
let line_v = abs(pulse[1])
let pad_v = abs(pad_avg)
let pad_a = abs(line_avg)
let protection_a = abs(dut_avg)
let pa_a = pad_a - protection_a
let rail_v = rail_avg
let peaks = vector(2)
let peaks[0] = pad_max
let peaks[1] = pad_min
let pad_peak_v = vecmax(abs(peaks))
let time_points = length(time)
echo "line_v = $&line_v"
echo "pad_v = $&pad_v"
echo "pad_a = $&pad_a"
echo "protection_a = $&protection_a"
echo "pa_a = $&pa_a"
echo "rail_v = $&rail_v"
echo "pad_peak_v = $&pad_peak_v"
echo "time_points = $&time_points"
.endc
.end
