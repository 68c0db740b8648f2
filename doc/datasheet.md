# crowbar-pad datasheet

crowbar-pad is the ESD protection for the UWB transmitter output pad on IHP SG13G2. You place it between the bond pad and the PA's output, and it adds 65.2 to 70.0 fF to the pad from 3.1 to 10.6 GHz on the extracted layout, against a limit of 90 fF. A string of three p+/n-well diodes carries positive stress from the pad to VDD, where an RC-triggered NMOS clamp takes it to VSS, and an n+/p-substrate diode takes negative stress from VSS. The macro has no logic and no control pins. It holds the pad's 0 to 2 VDD swing with a mean pad current of 8.1 uA at ff, 85 C.

Every figure here names the run that made it. "Extracted" figures come from the drawn core, extracted with capacitance only, inside its wrapper. "Model" figures come from the Python model `crowbar_pad/model/`, whose parameters are fitted at each corner to block runs of the extracted core.

## Ports

The pins are labelled in the top cell of the core `crowbar_pad_core`. Coordinates are in um, in the cell's own frame.

| Port | Layer | Pin rectangle | Connect it to |
|---|---|---|---|
| PAD | TopMetal2 | 3.0, 62.29 to 28.6, 70.4 | the bond pad and the PA's output, which also carries the choke to VDD |
| VDD | TopMetal1 | 91.0, 10.0 to 95.0, 20.0 | the 1.2 V core supply, which is also the ESD discharge rail |
| VSS | TopMetal1 | -4.64, 40.0 to -0.64, 50.0 | the p-substrate ground |
| W1, W2 | TopMetal1 | 29.0, 36.0 to 33.8, 39.3 and 59.4, 62.51 to 64.1, 65.81 | nothing (the string's inner wells) |
| GATE | Metal5 | 40.0, 14.9 to 50.0, 18.1 | nothing (the clamp's gate) |

W1, W2 and GATE are ports of the core so that the wrapper can hang the well junctions on them and the benches can read them. Leave them unconnected in your layout.

## Placing it on the pad

The core is 185 by 83 um (15,335 um2). Place it beside the bond pad, so that the bus from the bond pad to the PAD pin is short and runs on the top metals. Every figure assumes 0.5 Ohm for this bus and 0.2 Ohm from the supply rail to the VDD pin, as the wrapper `spice/crowbar_pad.spice` holds them. A longer or narrower feed adds capacitance at the pad and raises the pad voltage during a stress. Draw the bond-pad bus and the VDD and VSS feeds to the current rule below, for 1 A.

To simulate your PA with the macro, include `spice/crowbar_pad_core.spice` (or the extracted core, `build/merged/crowbar_pad_core.spice` after `make extracted`) and then `spice/crowbar_pad.spice`, and instantiate `crowbar_pad PAD VDD VSS`. The wrapper also holds the three n-well junctions to the substrate, which the core's netlist can't carry.

To match the PA to the pad, run `make touchstone`. It writes the extracted macro's one-port S-parameters at PAD, with the pad at VDD, from 3.1 to 10.6 GHz at 50 Ohm, to `build/views/crowbar_pad_CORNER.s1p` for tt, ss_hot, ss_cold and ff_hot. These files are not committed, so make them on your machine.

## Operating conditions

| Condition | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Pad DC level | VDD, through the PA's choke |
| Pad swing | 0 to 2 VDD at 3.1 to 10.6 GHz |
| Supply ramp | 10 us or slower, from 0 V |

The clamp and the trigger are thin-oxide devices, rated 1.6 V. During a stress the rail can rise above this (1.76 V at 1 A at ss_hot in `make rail_stress`). This is a transient assumption, and no figure here covers the devices' reliability.

## Results

Every row is judged by `signoff run signoff/crowbar_pad.toml` on the extracted core in its wrapper, at each corner that the row names, and `make results` writes the table below from that run's report. Each corner column gives the row's worst value at that corner, over any mismatch samples or temperatures that the row names, and the worst of the row is in bold. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). `signoff sim signoff/crowbar_pad.toml BENCH --corner C` gives the figures of one bench at one corner.

<!-- results table: written by make results from the last sign-off report -->
No sign-off report has been written into this table yet. Run `signoff run signoff/crowbar_pad.toml`, then `make results`.
<!-- end of results table -->

The schematic gives 56.04 fF at ss_hot, so the metal drawn for 1 A adds 14 fF at the pad.

Note that the model's standby current agrees at the corners' own temperatures because -40, 27 and 85 C are its fitting temperatures. At 0 and 55 C, which it was not fitted to, it agrees with the block runs within 0.3% at every corner (`runs/model_leakage.csv`).

## Pad capacitance

![pad capacitance against frequency](pad_cap_frequency.png)

The pad capacitance falls by less than 1% across the band, because each diode's depletion capacitance sits behind its series resistance, about 70 Ohm for each string diode and 470 to 560 Ohm for Dn as the model's fits give them (`runs/model_fits.txt`). The model builds Y11 from the junctions, their series resistances, the well junctions and the wrapper's resistances, and takes C = Im(Y11)/(2 pi f). It reads within 0.26 to 0.40% of the extracted macro at the four corners (`make model`, on the redrawn core).

![pad capacitance against pad bias](pad_cap_bias.png)

The capacitance against pad bias is taken at 6 GHz from an operating point and an AC run of the extracted macro at each bias (`make model`). Dn's capacitance falls as the pad rises. Above about 1.8 V the string conducts, and the channel charge of its forward-biased diodes raises the capacitance steeply, to 163 fF at 2 VDD at tt and 303 fF at 2.64 V at ff_hot. The PA sees this at the top of the swing. The model gives each string diode a forward conductance and a forward charge, fitted to forward runs of the extracted diodes, and follows the extracted macro over the whole sweep within 0.7% (ss_cold) to 5.1% (ff_hot, where it reads 318.9 against 303.3 fF at 2.64 V).

## Leakage

![leakage against temperature](leakage_temperature.png)

The standby current is the current from VDD with the pad at VDD and the macro idle. It is 0.108 uA at tt and 6.51 uA at ff_hot, and most of it is the clamp's subthreshold current (98.8 nA of the 108 nA at tt, from the model's terms in `make model`). At ss_cold, -40 C, it is 0.32 nA, and gate tunnelling in the clamp and the trigger carries most of it. The swing current is the mean pad current while the pad swings 0 to 2 VDD at 3.1 GHz. It comes from the string's forward channel current at the top of the swing, which grows steeply with temperature and with the fast corner. The model sums each block's channel, tunnelling and junction terms with their own temperature laws, and averages the string's forward current over the sine.

## Clamp turn-on

The model's turn-on figures and the block runs of the extracted core that check them come from `make model` (`runs/model.txt` and `runs/model_fits.txt`), and the release in the `clamp_release` bench from `make clamp_release` (`runs/clamp_release.txt`).

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| detector time constant, model (ns) | 499 | 599 | 797 | 295 |
| gate lag from a cold start, model / block run (ns) | 0.145 / 0.149 | 0.188 / 0.193 | 0.166 / 0.168 | 0.115 / 0.120 |
| gate hold above 90% of a held rail, model (ns) | 295 | 359 | 504 | 161 |
| release with the rail held through 1.2 Ohm, model / `clamp_release` (ns) | 426 / 434 | 479 / 483 | 669 / 691 | 250 / 251 |
| clamp on-resistance at the corner's VDD, model / block run (Ohm) | 1.56 / 1.57 | 2.44 / 2.47 | 2.24 / 2.28 | 1.24 / 1.24 |
| clamp on-resistance at a 1.8 V gate, model / block run (Ohm) | 1.04 / 1.03 | 1.41 / 1.40 | 1.17 / 1.15 | 0.96 / 0.95 |

The gate lag runs from the rail passing 1 V, on a 6 V/ns ramp through 1 Ohm onto 20 pF from a cold start, until GATE stays within 0.3 V of the rail. The trigger has no latch, so with VDD held at its supply the clamp turns off within 0.25 to 0.69 us after an event.

## ESD behaviour

The stress figures are circuit-level estimates. The kit's device models have no snapback, no self-heating and no well PNP, so a real pad will differ, and no figure here is a qualification result. Every stress bench drives the pad from a 50 Ohm line with 10 ns edges and a 100 ns flat top, leaves the unstressed rail unpowered on 20 pF, and keeps the PA's cascode on the pad with its gate on VDD through the kit's rppd resistor (0.5 by 20 um) and its source on VSS. The benches print the PA's current, because it carries much of the pulse.

![TLP-style I-V curves](tlp_iv.png)

The I-V curves come from `make tlp` on the extracted core at tt and ss_hot, with the pad's voltage and current averaged from 80 to 100 ns into the flat top. The same sweeps with the kit's pad diodes in place of the macro are drawn beside them.

| Mode | Macro, tt | Macro, ss_hot | Kit diodes, tt | Kit diodes, ss_hot |
|---|---|---|---|---|
| positive to VSS, PA on the pad | not reached (0.990 A at 27.5 V) | not reached (0.967 A at 28.6 V) | 9.88 V | 10.04 V |
| positive to VSS, no PA | 35.1 V | 37.0 V | 10.7 V | 10.9 V |
| positive to VDD | 36.0 V | 37.7 V | 9.35 V | 9.33 V |
| negative to VSS | 12.9 V | 13.3 V | 5.97 V | 6.05 V |
| negative to VDD | 14.9 V | 15.5 V | 7.23 V | 7.52 V |

The table gives the pad voltage at 1 A late in the pulse (`runs/kit_compare.txt`). With the PA on the pad, every positive-to-VSS run of the macro above about 77 V stopped with "Timestep too small" at the pad, where the PA's avalanche current collapses within a picosecond. Neither a smaller step, trapezoidal integration, tighter tolerances nor a larger gmin helped, so that curve ends short of 1 A (`runs/tlp_macro_tt.txt`). In the negative modes the PA's drain junction carries about 80% of the current.

The clamp's own test drives VDD against VSS with the pad open (`make rail_stress`, `runs/rail_stress.txt`).

| Rail current | Rail at tt | Rail at ss_hot | Gate hold at tt | Gate hold at ss_hot |
|---|---|---|---|---|
| 0.5 A | 1.13 V | 1.24 V | 0.910 | 0.917 |
| 1 A | 1.54 V | 1.76 V | 0.869 | 0.884 |

The gate hold here is GATE over the voltage at the VDD pin. The wrapper's 0.2 Ohm feed drops 0.2 V at 1 A, and against the core's own rail the gate holds 0.998. The clamp_hold row is judged in `stress_ps`, not here.

### Unmet stress rows

The positive-to-VSS rows stay unmet, and they are recorded as out of reach. The best figure is 25.74 V at ss_hot and 24.98 V at tt on the extracted core, against 7 V. The string diodes' series resistance comes from the kit's card and follows the drawn w, l and ng, so the string's R C product is fixed by the card whatever its width. `make bound` sizes every three-diode string of 0.4 to 2.4 um to exactly 90 fF and drives it with 1 A onto a rail held at 0 V, and the lowest pad voltage any of them reaches is 18.6 V (`runs/string_bound.txt`). Three attempts were made, each with its own lever. `make ps_attempts` patches each into a scratch copy and records `stress_ps` and `rf` at ss_hot and tt and `swing` at ff_hot, without mismatch samples.

| Attempt | Lever | View | Pad voltage, ss_hot and tt | Pad capacitance, ss_hot | Swing, ff_hot | Record |
|---|---|---|---|---|---|---|
| 1 | diode R C: l 0.45 um and 250 um of width | schematic | 18.63 V, 17.73 V | 62.9 fF | 61.4 uA, missed | `runs/ps_attempt_1.txt` |
| 2 | tapered string: Dp2 and Dp3 three times as wide as Dp1 | schematic | 23.40 V, 22.27 V | 69.8 fF | 16.9 uA, missed | `runs/ps_attempt_2.txt` |
| 3 | the shortest l that keeps the swing row 20% inside its limit (1.8 um), as built | extracted | 25.74 V, 24.98 V | 69.97 fF | 8.07 uA, met | `runs/ps_attempt_3.txt` |

Attempts 1 and 2 lower the pad voltage but fail the swing row, so the design keeps attempt 3.

## Against the kit's pad diodes

The kit's own pad diodes (`diodevdd_2kv` from PAD to VDD and `diodevss_2kv` from VSS to PAD), with this macro's trigger and clamp between the rails, were run through the same benches (`make kit_compare`, `runs/kit_compare.txt`). They are a reference only.

| Figure | crowbar-pad | Kit diodes |
|---|---|---|
| pad capacitance at ss_hot | 69.97 fF | 57.77 fF |
| pad capacitance, worst corner | 69.97 fF (ss_hot) | 57.77 fF (ss_hot) |
| holds the 0 to 2 VDD swing (ff_hot) | yes, 8.07 uA mean | no, 8970 uA mean and the pad clipped at 2.51 V |
| pad voltage at 1 A, positive to VSS, tt | not reached (0.990 A at 27.5 V) | 9.88 V |

The kit pair loads the pad less than the macro drawn for 1 A (57.77 against 69.97 fF at ss_hot), but a single diode to VDD forward-biases as soon as the pad rises above VDD, so the kit pair can't hold the swing. The string's three diodes share the 1.3 V excess between them, at the cost of a higher pad voltage under stress.

## Power-up

![power-up at ff_hot](powerup.png)

With VDD ramped from 0 to 1.32 V in 10 us at ff_hot, 85 C, the VSS pin carries at most 8.17 uA, and GATE rises no higher than 0.062 V (`make powerup_record`, `runs/powerup_ff_hot.csv`). The detector follows the ramp, so the clamp stays off.

## Layout

![core layout](layout.png)

The core holds the three string diodes in a row, each in its own n-well, with Dn above Dp1, the clamp as a finger array below the row and the trigger at the right. Each string well has an n-tap ring and n-tap stripes between its device columns, so that no anode lies more than 2.54 um from a tap. Each string well sits inside a p+ substrate ring tied to VSS, and Dn sits in its own p+ frame inside an n-well collector ring tied to VDD, as the kit's `sg13g2_DCPDiode` and `sg13g2_DCNDiode` are drawn. Dn's n+ is 1.13 um from its collector well and 5.52 um from Dp1's well. The detector node carries a kit `dpantenna` to VDD, and the kit's antenna deck reads no violation on the core (`make antenna`).

### Current rule

The extraction gives capacitance only, so no simulated figure sees the metal. Every route and via that a stress mode's whole current crosses is therefore drawn for 1 A for 100 ns, and `crowbar_pad/current_check.py` checks each of them on the GDS. The rule is derived from the adiabatic heating of a line during the pulse, the method of S. H. Voldman, "ESD: Physics and Devices" (Wiley, 2004), chapter on ESD in interconnects. Over 100 ns no heat leaves the line, and its resistivity rises as rho0 (1 + alpha dT), so the heat balance integrates to ln(1 + alpha dT) = alpha rho0 J^2 t / Cv. The width per ampere is then

    w / I = sqrt(alpha Rs t / (Cv ln(1 + alpha dT) th))

with the allowed rise dT = 100 K, t = 100 ns and Cv = 2.43 J/(cm3 K) for aluminium. The sheet resistance Rs is the maximum, the thickness th the target and alpha the TC1 of the "SG13G2 Process Specification", sections 2.13 and 2.16.

| Level | Rs | Thickness | TC1 | Width at 1 A |
|---|---|---|---|---|
| Metal1 | 135 mOhm | 420 nm | 3400 ppm/K | 12.40 um |
| Metal2 to Metal5 | 103 mOhm | 490 nm | 3500 ppm/K | 10.04 um |
| TopMetal1 | 21 mOhm | 2000 nm | 3700 ppm/K | 2.25 um |
| TopMetal2 | 14.5 mOhm | 3000 nm | 3800 ppm/K | 1.53 um |

No via cut, at any level, may carry more than a Via1 cut of the kit's analog IO pad cell `sg13g2_IOPadAnalog` carries on its pad-diode landings at the same current. The same check measures 48 Via1 cuts there, so a cut may carry 20.8 mA and every via group at 1 A needs 48 cuts (`make kit_io_current`, `runs/kit_io_current.txt`). Note that the kit cell itself has 35 TopVia1 and 35 TopVia2 cuts at its pad, and Metal2 slats 0.61 um wide, so it does not meet this rule at those levels. The rule is stricter than the kit's at the top vias.

The check finds each path's ends by their labels in the core's top cell, takes every polygon and via group on some route between them, and reports the narrowest width that the current crosses at each metal level and the fewest cuts in a group at each via level. A via stack whose cuts overlap in plan is a vertical transfer and carries no lateral current. Each path is taken at the whole 1 A, and the clamp's two drain buses, and its two source buses, are each one collector. The table below is written by `make routes` from the check's report on the drawn core.

<!-- route table: written by make routes from the GDS current check -->
Made by `python3 -m crowbar_pad.current_check` from crowbar_pad_core.gds and layout/stress_paths.toml.

| Path | From | To | Current | Narrowest metal, needed | Fewest cuts, needed | Status |
|---|---|---|---|---|---|---|
| pad_dn | PAD | dn_k | 1 A | TopMetal1 8.11 um, 2.25 um | TopVia2 52, 48 | met |
| pad_dp1 | PAD | dp1_a | 1 A | TopMetal1 8.11 um, 2.25 um | TopVia2 52, 48 | met |
| w1 | dp1_k | dp2_a | 1 A | TopMetal1 3.30 um, 2.25 um | TopVia1 64, 48 | met |
| w2 | dp2_k | dp3_a | 1 A | TopMetal1 3.30 um, 2.25 um | TopVia1 64, 48 | met |
| dp3_vdd | dp3_k | VDD | 1 A | TopMetal1 3.30 um, 2.25 um | TopVia1 64, 48 | met |
| vdd_drains | VDD | clamp_drain_upper+clamp_drain_lower | 1 A | TopMetal1 4.00 um, 2.25 um | TopVia1 412, 48 | met |
| sources_vss | clamp_source_upper+clamp_source_lower | VSS | 1 A | TopMetal1 4.00 um, 2.25 um | TopVia1 412, 48 | met |
| vss_dn | VSS | dn_a | 1 A | TopMetal1 2.30 um, 2.25 um | TopVia1 62, 48 | met |

- NWell (31.26, 37.94; 59.7, 63.8): 120 anode(s), largest distance to an n-tap 2.54 um
- NWell (0.94, 37.98; 29.38, 63.84): 120 anode(s), largest distance to an n-tap 2.54 um
- NWell (61.58, 37.98; 90.02, 63.84): 120 anode(s), largest distance to an n-tap 2.54 um
- n+ on the net of dn_k (24 piece(s)): spacing to the nearest NWell 1.13 um
<!-- end of route table -->

Inside the cells, each anode and cathode drain is lifted by its own stack of 2 cuts at every level (12.5 mA a cut in the string diodes, 20.8 mA in Dn), and the column strips that collect them are 1.64 um or more of TopMetal1. These per-finger stacks are not paths of the check.

## Making the figures

| Command | Makes |
|---|---|
| `make model` | the model against the extracted macro at each corner, `runs/model.txt`, its fits in `runs/model_fits.txt` and the CSV tables of the capacitance and leakage plots |
| `make tlp` | the TLP-style sweeps, `runs/tlp_*.csv` (about 11 minutes) |
| `make rail_stress` | the clamp's rail stress, `runs/rail_stress.csv` |
| `make clamp_release` | the clamp's release with VDD held, `runs/clamp_release.txt` |
| `make kit_compare` | the comparison with the kit's diodes, after `make tlp` |
| `make powerup_record` | the power-up waveform, `runs/powerup_ff_hot.csv` |
| `make results` | the results table of this datasheet, from the report of the last `signoff run signoff/crowbar_pad.toml` |
| `make plots` | every picture in this datasheet, from the records in `runs/` and the drawn core |
| `make touchstone` | the one-port views in `build/views/` |
