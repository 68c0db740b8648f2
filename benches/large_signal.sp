crowbar-pad large-signal pad load, 0 to 2 VDD swing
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

* protection under test, with its own pad current into PAD
vipad padx pad dc 0
.if (kit_diodes == 1)
xdut pad vdd 0 kit_pad
.else
xdut pad vdd 0 crowbar_pad
.ic v(xdut.w1)={well1} v(xdut.w2)={well2}
.endif

* integration as in the swing bench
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
let tsettle = 100 * period
let tlast = tsettle - 2 * period
let tlead = 60 * period
let tstop = 70 * period
let vmid = @vsup[dc]

* amplitude from the small-signal gain to the pad
ac lin 1 $&freq $&freq
let amp = vmid / abs(v(pad))
alterparam amp = $&amp
reset

* Settle twice. Each pass sets the pad's peak to 2 VDD and takes the
* string's wells where the pad last rose through VDD, as the swing bench does.
repeat 2
  tran $&step $&tsettle 0 $&step
  * preset the measures
  let swing_max = 1e30
  let swing_mean = 1e30
  meas tran swing_max max v(pad) from=$&tlast to=$&tsettle
  meas tran swing_mean avg v(pad) from=$&tlast to=$&tsettle
  if ( swing_max > 1e29 or swing_mean > 1e29 )
    echo "large_signal: a settling measure failed"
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
      echo "large_signal: a settling measure failed"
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

* Record ten periods after the lead. Both ends of the window lie on the
* step grid, so linearize puts every sample on a computed time point or
* between two that are at most one step apart.
tran $&step $&tstop $&tlead $&step

* preset the measures
let pad_max_v = 1e30
let pad_min_v = 1e30
meas tran pad_max_v max v(pad)
meas tran pad_min_v min v(pad)

if ( pad_max_v > 1e29 or pad_min_v > 1e29 )
  echo "large_signal: a window measure failed"
  quit
end

* print the swing and the generator
let sine = @vsig[sin]
let source_amplitude_v = sine[1]
echo "pad_min_v = $&pad_min_v"
echo "pad_max_v = $&pad_max_v"
echo "source_amplitude_v = $&source_amplitude_v"

* write the uniform window, its frequency first
linearize v(pad) i(vipad)
let freq_hz = freq
echo "# freq_hz = $&freq_hz" > large_signal.dat
set wr_singlescale
set wr_vecnames
set appendwrite
wrdata large_signal.dat v(pad) i(vipad)
.endc
.end
