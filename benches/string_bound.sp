crowbar-pad stress bound of a three-diode string inside the pad capacitance limit

* Each case is a three-diode string of one length, Dp2 and Dp3 k times as
* wide as Dp1, scaled to exactly 90 fF and driven with 1 A onto VDD held at
* 0 V. The held rail is an ideal clamp and nothing else on the pad shares the
* current, so no drawn string of the kind can do better.

.param lp=2.4 copies=40 k=1

* string diode, 2 fingers of 2.5 um sharing one drain strip
.subckt bound_diode A K lp=2.4 copies=40
xm1 A K K K sg13_hv_pmos w=5u l={lp*1u} ng=2 m={copies} ad=0.95p pd=5.76u as=0.95p ps=5.76u
.ends bound_diode

* The wells scale with the copies they hold (870 um2 and 118 um for 40).
.subckt bound_string PAD VDD VSS lp=2.4 copies=40 k=1
xdn PAD VSS diode_n
xdp1 PAD W1 bound_diode lp={lp} copies={copies}
xdp2 W1 W2 bound_diode lp={lp} copies={copies*k}
xdp3 W2 VDD bound_diode lp={lp} copies={copies*k}
dw1 VSS W1 dsub_2kv_mod area={870*copies/40} pj={118*sqrt(copies/40)}
dw2 VSS W2 dsub_2kv_mod area={870*copies*k/40} pj={118*sqrt(copies*k/40)}
dw3 VSS VDD dsub_2kv_mod area={870*copies*k/40} pj={118*sqrt(copies*k/40)}
.ends bound_string

* capacitance at 3.1 GHz with the pad at VDD, where the macro reads its largest
vsup vdd 0 dc {vdd}
vcap padc vdd dc 0 ac 1
xcap padc vdd 0 bound_string lp={lp} copies={copies} k={k}

* 1 A into the pad with VDD held at 0 V
ipulse 0 padp dc 0
xpulse padp 0 0 bound_string lp={lp} copies={copies} k={k}

.control
set best = 1e30
set best_case = none
foreach lval 0.4 0.6 0.9 1.2 1.6 2.4
  foreach kval 1 2 4
    alterparam lp = $lval
    alterparam k = $kval
    alterparam copies = 40
    reset
    ac lin 1 3.1e9 3.1e9
    let cap40 = real(-imag(i(vcap)) / (2 * pi * frequency)) * 1e15
    set cap40_ff = "$&cap40"
    destroy all

    * The string's capacitance grows as its copies, so scale it to the limit.
    * Dn's share is the capacitance left at the smallest string.
    alterparam copies = 4
    reset
    ac lin 1 3.1e9 3.1e9
    let cap4 = real(-imag(i(vcap)) / (2 * pi * frequency)) * 1e15
    let per_copy = ($cap40_ff - cap4) / 36
    let copies_fit = 40 + (90 - $cap40_ff) / per_copy
    set copies_fit = "$&copies_fit"
    destroy all
    alterparam copies = $copies_fit
    reset
    ac lin 1 3.1e9 3.1e9
    let cap_fit = real(-imag(i(vcap)) / (2 * pi * frequency)) * 1e15
    set cap_fit_ff = "$&cap_fit"
    destroy all

    dc ipulse 0 1 0.01
    let pad_1a = v(padp)[length(v(padp)) - 1]
    echo "case l $lval um, k $kval: copies $copies_fit, pad $cap_fit_ff fF, $&pad_1a V at 1 A"
    if pad_1a < $best
      set best = "$&pad_1a"
      set best_case = "l $lval um, k $kval"
    end
    destroy all
  end
end
echo "best case: $best_case"
echo "bound_pad_1a_v = $best"
.endc
.end
