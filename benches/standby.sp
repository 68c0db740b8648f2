crowbar-pad standby current
.include spice/crowbar_pad_core.spice
.include spice/crowbar_pad.spice
.include benches/pa_cascode.inc

* supply with its source resistance
vsup vsup 0 dc {vdd}
rsup vsup vddx 1
vidd vddx vdd dc 0

* pad fed from the supply through the choke
lchoke vddx choke 5n
rchoke choke padx 2
vipad padx pad dc 0

* idle PA
xpa padx vddx 0 pa_idle

xdut pad vdd 0 crowbar_pad

.control
tran 10n 5u

* preset the measures
let idd = 1e30
let ipad = 1e30
let pa_idle = 1e30

* average the pin currents over the last microsecond
meas tran idd avg i(vidd) from=4u to=5u
meas tran ipad avg i(vipad) from=4u to=5u
meas tran pa_idle avg i(lchoke) from=4u to=5u

* check every measure ran
if ( abs(idd) < 1e29 and abs(ipad) < 1e29 and abs(pa_idle) < 1e29 )
  let idd_ua = (idd + ipad) * 1e6
  let pa_idle_ua = (pa_idle - ipad) * 1e6
  echo "idd_ua = $&idd_ua"
  echo "pa_idle_ua = $&pa_idle_ua"
else
  echo "standby: a measure failed"
end
.endc
.end
