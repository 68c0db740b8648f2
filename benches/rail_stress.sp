crowbar-pad rail stress, VDD pulsed against VSS through the 50 Ohm line
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/kit_pad.inc

* current is the rail current to reach late in the pulse, in A
* protection 0 is the macro, 1 the kit's pad diodes with the rail clamp
.param current=1 protection=0

* signoff looks for each swept parameter in braces, and the .if line names
* parameters bare, so it reads a copy.
.param kit_diodes={protection}
.param amplitude={50 * current + 3}
.csparam target_a={current}

* line into VDD, 10 ns edges, 100 ns flat top, VSS on its return
vline line 0 pulse(0 {amplitude} 0 10n 10n 100n 1)
rline line vdd 50
vidd vdd vddpin dc 0
vivss vsspin 0 dc 0

* protection under test, pad open
.if (kit_diodes == 1)
xdut pad vddpin vsspin kit_pad
.else
xdut pad vddpin vsspin crowbar_pad
.endif

.control
save v(vdd) v(xdut.gate) i(vidd)

* Set the amplitude from the line's load line. The clamp's own resistance
* is a few Ohm against the line's 50, so each pass cuts the error about
* tenfold and three passes are enough.
let passes = 0
let error_max = 0.002
let current_error = 1
while passes < 4
  tran 20p 120n
  let time_end = time[length(time) - 1]
  if time_end < 119.9e-9
    echo "rail_stress: the transient stopped at $&time_end s"
    quit
  end
  * preset the measures
  let rail_avg = 1e30
  let current_avg = 1e30
  meas tran rail_avg avg v(vdd) from=90n to=110n
  meas tran current_avg avg i(vidd) from=90n to=110n
  * check every measure ran
  if ( abs(rail_avg) > 1e29 or abs(current_avg) > 1e29 )
    echo "rail_stress: a late-window measure failed"
    quit
  end
  let passes = passes + 1
  let current_error = abs(current_avg / target_a - 1)
  if current_error < error_max
    break
  end
  let amplitude = rail_avg + 50 * target_a
  alterparam amplitude = $&amplitude
  reset
end
if current_error >= error_max
  echo "rail_stress: the rail current is $&current_avg A after $&passes passes"
  quit
end

* preset the measures
let rail_max = 1e30
let ratio_min = 1e30
let gate_ratio = v(xdut.gate) / (v(vdd) + 1e-9)
meas tran rail_max max v(vdd)
meas tran ratio_min min gate_ratio from=10n to=110n
* check every measure ran
if ( abs(rail_max) > 1e29 or abs(ratio_min) > 1e29 )
  echo "rail_stress: a peak measure failed"
  quit
end

* figures
let pulse = @vline[pulse]
let line_v = pulse[1]
let rail_v = rail_avg
let rail_a = current_avg
let rail_peak_v = rail_max
let time_points = length(time)
echo "line_v = $&line_v"
echo "rail_v = $&rail_v"
echo "rail_a = $&rail_a"
echo "rail_peak_v = $&rail_peak_v"
echo "gate_hold_ratio = $&ratio_min"
echo "passes = $&passes"
echo "time_points = $&time_points"
.endc
.end
