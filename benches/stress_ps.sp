crowbar-pad positive-to-VSS stress
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/pa_cascode.inc

* 50 Ohm line, 57 V open circuit, 10 ns edges, 100 ns flat top
vline line 0 pulse(0 57 0 10n 10n 100n 1)
rline line pad 50

* pin current sensors, VDD unpowered on 20 pF
vipad pad padpin dc 0
vidd vddpin vdd dc 0
vivss vsspin 0 dc 0
xdut padpin vddpin vsspin crowbar_pad
crail vdd 0 20p

* PA cascode on the pad, biased from the floating rail, source on VSS
vipa pad padrain dc 0
xpa padrain vdd 0 0 pa_cascode

* Give every junction 0.1 nS of gmin. Without it one mismatch sample at tt
* stopped with a time step too small at the pad as the PA's avalanche
* current collapsed at the pulse's fall.
.option gmin=1e-10

* temperature for the thermal voltage
btemp celsius 0 v=temper

* Largest time step, the 20 ps tran step. At 5 and 2.5 ps the pad and the PA
* cascode ring at every corner, as they do at ff_hot here, and the gate hold
* reads up to 2.9% lower (make stress_step). Those runs take about six
* minutes each, which would take CI past its time budget.
.param max_step=20p
.csparam max_step={max_step}

.control
save v(pad) v(vdd) v(xdut.gate) v(xdut.w1) i(vipad) i(vidd) i(vivss) i(vipa) v(celsius)
tran 20p 150n 0 $&max_step

* preset the measures
let pad_max = 1e30
let ipad_max = 1e30
let vdd_max = 1e30
let ratio_min = 1e30
let ipa_max = 1e30
let iclamp_max = 1e30
let well_max = 1e30
let celsius_now = 1e30

* peaks
meas tran pad_max max v(pad)
meas tran ipad_max max i(vipad)
meas tran vdd_max max v(vdd)
meas tran ipa_max max i(vipa)
meas tran well_max max v(xdut.w1)

* Take the clamp current from the VSS pin. The pin also carries Dn, the
* n-well junctions and the trigger, so its peak bounds the clamp current from
* above.
meas tran iclamp_max max i(vivss)
meas tran celsius_now find v(celsius) at=0

* check every measure ran
let measured = vector(7)
let measured[0] = pad_max
let measured[1] = ipad_max
let measured[2] = vdd_max
let measured[3] = ipa_max
let measured[4] = iclamp_max
let measured[5] = well_max
let measured[6] = celsius_now
if vecmax(abs(measured)) > 1e29
  echo "stress_ps: a measure failed"
  quit
end

* gate hold from the end of the rise (10 ns) to the end of the flat top (110 ns)
let gate_ratio = v(xdut.gate) / (v(vdd) + 1e-9)
meas tran ratio_min min gate_ratio from=10n to=110n
if abs(ratio_min) > 1e29
  echo "stress_ps: the hold ratio measure failed"
  quit
end

* lag from VDD passing 1 V until GATE stays within 0.3 V of it
let gate_gap = v(vdd) - v(xdut.gate)
let lag_state = 0
if vdd_max >= 1
  let t_vdd_1v = 1e30
  let gap_max = 1e30
  let gap_end = 1e30
  let t_gate_near = 1e30
  meas tran t_vdd_1v when v(vdd)=1 rise=1
  meas tran gap_max max gate_gap from=$&t_vdd_1v to=110n
  meas tran gap_end find gate_gap at=110n
  if ( t_vdd_1v > 1e29 or gap_max > 1e29 or gap_end > 1e29 )
    let lag_state = 3
  else
    if gap_max <= 0.3
      let gate_lag_ns = 0
      let lag_state = 1
    else
      if gap_end <= 0.3
        meas tran t_gate_near when gate_gap=0.3 fall=last from=$&t_vdd_1v to=110n
        if t_gate_near > 1e29
          let lag_state = 3
        else
          let gate_lag_ns = (t_gate_near - t_vdd_1v) * 1e9
          let lag_state = 1
        end
      else
        let lag_state = 2
      end
    end
  end
end

* Estimate the drop that the PSP junction adds above imax a finger, where it
* turns linear, V - VMAX = phit (I/(N imax) - 1). The whole peak pad current
* is taken as Dp1's junction current, an upper bound, since part of it flows
* in the channel and in Dn. imax is the sg13_hv_pmos card's value for one
* finger, and N the fingers of one string diode (2 in 40 copies).
let fingers = 80
let imax = 2.4527e-3
let phit = 1.380649e-23 * (celsius_now + 273.15) / 1.602177e-19
let overdrive = ipad_max / (fingers * imax)
let imax_drop_v = 0
if overdrive > 1
  let imax_drop_v = phit * (overdrive - 1)
end

* figures
let pa_peak_ma = ipa_max * 1e3
echo "pad_peak_v = $&pad_max"
echo "pad_peak_a = $&ipad_max"
echo "vdd_peak_v = $&vdd_max"
echo "gate_hold_ratio = $&ratio_min"
if lag_state = 1
  echo "gate_lag_ns = $&gate_lag_ns"
end
if lag_state = 0
  echo "gate_lag_ns not measured: VDD peaked at $&vdd_max V, below 1 V"
end
if lag_state = 2
  echo "gate_lag_ns not measured: GATE is more than 0.3 V below VDD at 110 ns"
end
if lag_state = 3
  echo "gate_lag_ns not measured: a lag measure failed"
end
echo "pa_peak_ma = $&pa_peak_ma"
echo "vss_pin_peak_a = $&iclamp_max"
echo "well_peak_v = $&well_max"
echo "imax_drop_v = $&imax_drop_v"
let time_points = length(time)
echo "time_points = $&time_points"
let max_step_ps = max_step * 1e12
echo "max_step_ps = $&max_step_ps"
.endc
.end
