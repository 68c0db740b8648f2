crowbar-pad swing leakage
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/pa_cascode.inc
.include benches/kit_pad.inc

* protection 0 is the macro, 1 the kit's pad diodes with the rail clamp.
* The control section sets the generator amplitude and the well presets.
.param freq=3.1g amp={vdd} well1={vdd+0.23} well2={vdd+0.17} protection=0

* signoff looks for each swept parameter in braces, and the .if lines name
* parameters bare, so they read copies.
.param kit_diodes={protection}
.csparam kit_diodes={protection}

* supply with its source resistance
vsup vsup 0 dc {vdd}
rsup vsup vdd 1

* The kit has no inductor model, so the choke is a bench L with its series R.
lchoke vdd choke 5n
rchoke choke padx 2

* generator behind 50 Ohm, offset at VDD so that it carries no DC
vsig sig 0 dc {vdd} ac 1 sin({vdd} {amp} {freq} 0 0 0)
rsig sig padx 50

* idle PA
xpa padx vdd 0 pa_idle

* protection under test
vipad padx pad dc 0
.if (kit_diodes == 1)
xdut pad vdd 0 kit_pad
.else
xdut pad vdd 0 crowbar_pad

* The operating point puts the pad at VDD, so each preset is the well's value
* where the settled pad rises through VDD, which lies well above its mean.
* The first guesses are those of the string at tt and ff_hot.
.ic v(xdut.w1)={well1} v(xdut.w2)={well2}
.endif

* Use trapezoidal integration, whose capacitor current over each step is exactly
* the charge step, so the window's average has no integration error. Gear at
* T/100 read the macro's mean 0.9 uA high at ff_hot.
.options method=trap

.control
save v(pad) i(vipad)
if kit_diodes = 0
  save v(xdut.w1) v(xdut.w2)
end

* Keep the timing in the const plot, so that every later plot sees it.
let sine = @vsig[sin]
let freq = sine[2]
let period = 1 / freq
let step = period / 100
let tsettle = 200 * period
let tlast = tsettle - 2 * period
let tlead = 100 * period
let tstop = 202 * period
let vmid = @vsup[dc]

* amplitude from the small-signal gain to the pad
ac lin 1 $&freq $&freq
let amp = vmid / abs(v(pad))
alterparam amp = $&amp
reset

* Settle twice. Each pass sets the pad's peak to 2 VDD, since the protection
* leaks at the top of the swing, and takes the string's wells at the pad's
* last rise.
repeat 2
  tran $&step $&tsettle 0 $&step
  * preset the measures
  let swing_max = 1e30
  let swing_mean = 1e30
  meas tran swing_max max v(pad) from=$&tlast to=$&tsettle
  meas tran swing_mean avg v(pad) from=$&tlast to=$&tsettle
  if ( swing_max > 1e29 or swing_mean > 1e29 )
    echo "swing: a settling measure failed"
    quit
  end
  if kit_diodes = 0
    let t_rise = 1e30
    let w1_end = 1e30
    let w2_end = 1e30
    meas tran t_rise when v(pad)=$&vmid rise=1 td=$&tlast
    meas tran w1_end find v(xdut.w1) at=$&t_rise
    meas tran w2_end find v(xdut.w2) at=$&t_rise
    if ( t_rise > 1e29 or w1_end > 1e29 or w2_end > 1e29 )
      echo "swing: a settling measure failed"
      quit
    end
    alterparam well1 = $&w1_end
    alterparam well2 = $&w2_end
  end
  let sine = @vsig[sin]
  let amp = sine[1] * (2 * vmid - swing_mean) / (swing_max - swing_mean)
  alterparam amp = $&amp
  reset
  destroy all
end

* Start the window where the pad current rises through zero, so that the
* interpolated ends of the window carry the least charge.
tran $&step $&tstop 0 $&step
let t_start = 1e30
meas tran t_start when i(vipad)=0 rise=1 td=$&tlead
let t_end = t_start + 100 * period

* preset the measures
let pad_mean = 1e30
let pad_max_v = 1e30
let pad_min_v = 1e30
let w1_start = 1e30
let w1_stop = 1e30
let w2_start = 1e30
let w2_stop = 1e30

meas tran pad_mean avg i(vipad) from=$&t_start to=$&t_end
meas tran pad_max_v max v(pad) from=$&t_start to=$&t_end
meas tran pad_min_v min v(pad) from=$&t_start to=$&t_end

* The kit pair has no wells, so its well figures are zero and not printed.
if kit_diodes = 0
  meas tran w1_start find v(xdut.w1) at=$&t_start
  meas tran w1_stop find v(xdut.w1) at=$&t_end
  meas tran w2_start find v(xdut.w2) at=$&t_start
  meas tran w2_stop find v(xdut.w2) at=$&t_end
else
  let w1_start = 0
  let w1_stop = 0
  let w2_start = 0
  let w2_stop = 0
end

* check every measure ran
let measured = vector(8)
let measured[0] = t_start
let measured[1] = pad_mean
let measured[2] = pad_max_v
let measured[3] = pad_min_v
let measured[4] = w1_start
let measured[5] = w1_stop
let measured[6] = w2_start
let measured[7] = w2_stop
if ( vecmax(abs(measured)) < 1e29 and t_end < tstop )
  let pad_mean_signed_ua = pad_mean * 1e6
  let pad_mean_ua = abs(pad_mean_signed_ua)
  let drift = vector(2)
  let drift[0] = w1_stop - w1_start
  let drift[1] = w2_stop - w2_start
  let well_drift_mv = vecmax(abs(drift)) * 1e3
  let sine = @vsig[sin]
  let source_amplitude_v = sine[1]
  echo "pad_mean_ua = $&pad_mean_ua"
  echo "pad_mean_signed_ua = $&pad_mean_signed_ua"
  if kit_diodes = 0
    echo "well_drift_mv = $&well_drift_mv"
  end
  echo "pad_min_v = $&pad_min_v"
  echo "pad_max_v = $&pad_max_v"
  echo "source_amplitude_v = $&source_amplitude_v"
else
  echo "swing: a window measure failed"
end
.endc
.end
