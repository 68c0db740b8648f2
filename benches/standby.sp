crowbar-pad standby current
.include spice/crowbar_pad.spice

* supply and pad held, currents taken at the macro's own pins
vsup vsup 0 dc {vdd}
rsup vsup vddx 1
vidd vddx vdd dc 0
vpadbias padx 0 dc {vdd}
vipad padx pad dc 0
xdut pad vdd 0 crowbar_pad

.control
tran 10n 5u
meas tran idd avg i(vidd) from=4u to=5u
meas tran ipad avg i(vipad) from=4u to=5u
let idd_ua = (idd + ipad) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
