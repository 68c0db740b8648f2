crowbar-pad swing window on a linear capacitor
.include benches/pa_cascode.inc

* The control section sets the generator amplitude.
.param freq=3.1g amp={vdd}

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

* A kit MIM capacitor of about 90 fF stands in for the macro, so the true
* mean current is zero.
vipad padx pad dc 0
xcap pad 0 cap_cmim w=7.7u l=7.7u m=1

* integration as in the swing bench
.options method=trap

.control
save v(pad) i(vipad)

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

* settle twice, the pad's peak set to 2 VDD
repeat 2
  tran $&step $&tsettle 0 $&step
  * preset the measures
  let swing_max = 1e30
  let swing_mean = 1e30
  meas tran swing_max max v(pad) from=$&tlast to=$&tsettle
  meas tran swing_mean avg v(pad) from=$&tlast to=$&tsettle
  * check every measure ran
  if ( swing_max > 1e29 or swing_mean > 1e29 )
    echo "dr7_swing_linear: a settling measure failed"
    quit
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
meas tran pad_mean avg i(vipad) from=$&t_start to=$&t_end
meas tran pad_max_v max v(pad) from=$&t_start to=$&t_end
meas tran pad_min_v min v(pad) from=$&t_start to=$&t_end

* check every measure ran
let measured = vector(4)
let measured[0] = t_start
let measured[1] = pad_mean
let measured[2] = pad_max_v
let measured[3] = pad_min_v
if ( vecmax(abs(measured)) < 1e29 and t_end < tstop )
  let pad_mean_signed_ua = pad_mean * 1e6
  let pad_mean_ua = abs(pad_mean_signed_ua)
  echo "pad_mean_ua = $&pad_mean_ua"
  echo "pad_mean_signed_ua = $&pad_mean_signed_ua"
  echo "pad_min_v = $&pad_min_v"
  echo "pad_max_v = $&pad_max_v"
else
  echo "dr7_swing_linear: a window measure failed"
end
.endc
.end
