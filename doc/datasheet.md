# crowbar-pad datasheet

crowbar-pad is the ESD protection for the UWB transmitter output pad on IHP SG13G2. You place it between the bond pad and the PA's output, and it adds 58.7 to 63.6 fF to the pad on the extracted layout, the largest value from 3.1 to 10.6 GHz at ff_hot and at ss_hot (section "Results"), against a limit of 90 fF. A string of three p+/n-well diodes carries positive stress from the pad to VDD, where an RC-triggered NMOS clamp takes it to VSS, and an n+/p-substrate diode takes negative stress from VSS. The macro has no logic and no control pins. It holds the pad's 0 to 2 VDD swing with a mean pad current of 8.1 uA at ff, 85 C.

Every figure here names the run that made it. "Extracted" figures come from the drawn core, extracted with capacitance only, inside its wrapper. "Model" figures come from the Python model `crowbar_pad/model/`, whose parameters are fitted at each corner to block runs of the extracted core.

## Ports

The pins are labelled in the top cell of the core `crowbar_pad_core`. Coordinates are in um, in the cell's own frame.

| Port | Layer | Pin rectangle | Connect it to |
|---|---|---|---|
| PAD | TopMetal2 | 5.1, 62.29 to 28.6, 70.4 | the bond pad and the PA's output, which also carries the choke to VDD |
| VDD | TopMetal1 | 91.0, 10.0 to 95.0, 20.0 | the 1.2 V core supply, which is also the ESD discharge rail |
| VSS | TopMetal1 | -4.64, 40.0 to -0.64, 50.0 | the p-substrate ground |
| W1, W2 | TopMetal1 | 29.0, 37.0 to 33.8, 39.3 and 59.4, 62.51 to 64.1, 64.81 | nothing (the string's inner wells) |
| GATE | Metal5 | 40.0, 14.9 to 50.0, 18.1 | nothing (the clamp's gate) |

W1, W2 and GATE are ports of the core so that the wrapper can hang the well junctions on them and the benches can read them. Leave them unconnected in your layout.

## Placing it on the pad

The core is 184.62 by 83.10 um (15,335 um2). Its abstract is `views/crowbar_pad_core.lef`, which `make lef` writes from the drawn core with Magic, and `signoff run signoff/crowbar_pad_core.toml` checks it against the layout and against a copy built again. The abstract's origin is the core's lower-left corner, 4.64 um left of the cell's own origin, and each pin covers its net's whole metal on the pin's level, so it is larger than the labelled rectangle in the table above.

| Pin | Metal | Lower left (um) | Upper right (um) | Connect it to |
|---|---|---|---|---|
| PAD | TopMetal2 | 9.74, 62.29 | 33.24, 70.40 | the bond-pad bus |
| VDD | TopMetal1 | 95.64, 0.00 | 99.64, 65.31 | the core supply, from the bottom edge |
| VSS | TopMetal1 | 0.00, 40.00 | 4.00, 50.00 | ground, from the left edge |
| W1 | TopMetal1 | 33.30, 37.00 | 61.70, 39.30 | nothing |
| W2 | TopMetal1 | 63.62, 62.51 | 92.02, 64.81 | nothing |
| GATE | Metal5 | 5.44, 14.90 | 92.84, 18.10 | nothing |

The abstract obstructs Metal1 to Metal5 and TopMetal1 over the whole core, except a ring about 1.64 um wide around each TopMetal1 pin and 0.21 um at the ends of GATE, which Magic leaves for reaching the pins. TopMetal2 carries only the PAD pin, so a router may cross the core on TopMetal2. Note that the pad capacitance was extracted with nothing above the core, and a TopMetal2 route over the pad plate or the string adds pad load that no figure here includes. Keep TopMetal2 off the core, or extract it again with the route in place.

Place the core beside the bond pad, so that the bus from the bond pad to the PAD pin is short and runs on the top metals. Every figure assumes 0.5 Ohm for this bus and 0.2 Ohm from the supply rail to the VDD pin, as the wrapper `spice/crowbar_pad.spice` holds them. A longer or narrower feed adds capacitance at the pad and raises the pad voltage during a stress. Draw the bond-pad bus and the VDD and VSS feeds to the current rule below, for 1 A.

To simulate your PA with the macro, include `spice/crowbar_pad_core.spice` (or the extracted core, `build/merged/crowbar_pad_core.spice` after `make extracted`) and then `spice/crowbar_pad.spice`, and instantiate `crowbar_pad PAD VDD VSS`. The wrapper also holds the three n-well junctions to the substrate, which the core's netlist can't carry. In an xschem testbench, add the project's `xschem/` folder to `XSCHEM_LIBRARY_PATH` and place `crowbar_pad.sym`. Its netlist includes the wrapper and the extracted core by their paths in this project, so run `make extracted` first, and include the kit's models in your testbench as usual (`tests/test_symbol.py` netlists such a testbench).

To match the PA to the pad, run `make touchstone`. It writes the extracted macro's one-port S-parameters at PAD, with the pad at VDD, from 3.1 to 10.6 GHz at 50 Ohm, to `build/views/crowbar_pad_CORNER.s1p` for tt, ss_hot, ss_cold and ff_hot. These files are not committed, so make them on your machine.

## Operating conditions

| Condition | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Pad DC level | VDD, through the PA's choke |
| Pad swing | 0 to 2 VDD at 3.1 to 10.6 GHz |
| Supply ramp | linear from 0 V to VDD, 10 us or longer, and at no point steeper than VDD in 10 us |

The power-up row is judged on a linear ramp. A supply that settles like an RC, 10% to 90% in 10 us, is steeper at its start, and at ff devices with wcs passives, at 85 C and at -40 C, it draws more clamp current than the power-up row allows.

The clamp and the trigger are thin-oxide devices, rated 1.6 V. During a stress the rail can rise above this (1.76 V at 1 A at ss_hot in `make rail_stress`). This is a transient assumption, and no figure here covers the devices' reliability.

## Results

Every row is judged by `signoff run signoff/crowbar_pad.toml` on the extracted core in its wrapper, at each corner that the row names, and `make results` writes the table below from that run's report. Each corner column gives the row's worst value at that corner, over any mismatch samples or temperatures that the row names, and the worst of the row is in bold. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). `signoff sim signoff/crowbar_pad.toml BENCH --corner C` gives the figures of one bench at one corner.

<!-- results table: written by make results from the last sign-off report -->
Generated by `make results` (python3 -m crowbar_pad.results_table) from the report of `signoff run signoff/crowbar_pad.toml` on commit 487d9b7e38db (signoff 1.6c, SIGNOFF OPEN). Every figure is simulated on the extracted core in its wrapper, except the model rows, which compare the model with it. Bold marks the corner where the row is worst.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| pad capacitance, 3.1 to 10.6 GHz | at most 90 fF | 59.816 | **63.55** | 61.385 | 58.734 | met |
| insertion loss at 10.6 GHz | at most 0.3 dB | 0.08019 | **0.09688** | 0.08847 | 0.07567 | met |
| peak pad voltage, positive to VSS, 1 A | at most 7 V |  | **25.74** |  |  | missed, recorded as out of reach |
| the same at the typical corner | at most 7 V | **24.976** |  |  |  | missed, recorded as out of reach |
| the same at every corner | at most 7 V | 24.976 | **25.74** | 25.162 | 25.223 | missed, recorded as out of reach |
| clamp gate hold | at least 0.9 | 0.99997 | 0.99996 | 0.99997 | **0.96876** | met |
| clamp gate hold, mismatch samples | at least 0.9 | **0.99997** |  |  |  | met |
| power-up clamp peak, fast corner at -40 and 85 C | at most 100 uA |  |  |  | **8.1684** | met |
| power-up clamp peak, every corner | at most 100 uA | 1.9492 | 1.883 | 5.4645 | **8.1684** | met |
| mean pad current in the 3.1 GHz swing | at most 10 uA |  |  |  | **8.0579** | met |
| standby current, typical | at most 1 uA | **0.10795** |  |  |  | met |
| standby current, fast | at most 50 uA |  |  |  | **6.5081** | met |
| model pad capacitance against the extracted macro | at most 10 % | 0.2305 | **0.3911** | 0.2454 | 0.3234 | met |
| model pad capacitance over the pad bias (project row) | at most 5 % | 0.3538 | 0.616 | 0.2852 | **1.3238** | met |
| model Re(Y11) at the pad (project row) | at most 20 % | 0.6771 | 0.6612 | **1.022** | 0.9756 | met |
| model C_eff over the 0 to 2 VDD swing (project row) | at most 10 % | 0.35537 | 0.082516 | 0.18762 | **0.77618** | met |
| pad capacitance, stretch | at most 70 fF | 59.816 | **63.55** | 61.385 | 58.734 | stretch, met |
| peak pad voltage, positive to VDD, 1 A, stretch | at most 7 V |  | **30.224** |  |  | stretch, missed |
| peak pad voltage, negative to VSS, 1 A, stretch | at most 7 V |  | **12.542** |  |  | stretch, missed |
| peak pad voltage, negative to VDD, 1 A, stretch | at most 7 V |  | **14.342** |  |  | stretch, missed |
<!-- end of results table -->

The schematic gives 56.04 fF at ss_hot (`signoff sim signoff/crowbar_pad.toml rf --corner ss_hot --schematic`), so the metal drawn for 1 A adds 7.5 fF at the pad. The project's own goal for the drawn core is at most 58 fF at every corner, and it is missed by 5.55 fF at ss_hot and 0.73 fF at ff_hot. The section "Pad load" below shows what is left.

## Pad capacitance

![pad capacitance against frequency](pad_cap_frequency.png)

The pad capacitance falls by less than 1% across the band, because each diode's depletion capacitance sits behind its series resistance. That resistance is the card's junction and well resistors, 49.8 Ohm for each string diode and 199 Ohm for Dn, and it does not move with bias (`runs/model_fits.txt`). What does move with bias is Dn's gate overlap, which the model carries as a fixed part with a slope. The model builds Y11 from the junctions, their series resistances, the string diodes' forward parts, the well junctions and the wrapper's resistances, and takes C = Im(Y11)/(2 pi f).

![pad capacitance against pad bias](pad_cap_bias.png)

The capacitance against pad bias is taken at 6 GHz from an operating point and an AC run of the extracted macro at each bias (`make model`). Dn's capacitance falls as the pad rises. Above about 1.8 V the string conducts, and the channel charge of its forward-biased diodes raises the capacitance steeply, to 156 fF at 2 VDD at tt and 296 fF at 2.64 V at ff_hot. The PA sees this at the top of the swing. The model gives each string diode a forward part whose conductance comes from the same channel law as its leakage, with a forward charge of which a share sits behind its own resistance, fitted to forward runs of the extracted diodes.

Three rows judge the model against the extracted macro at every corner. The locked `model_cap` row takes the largest error of the pad capacitance over the band with the pad at VDD. Two rows of the project's own are stricter. `model_bias` takes the worse of that error and the largest error over the pad sweep from 0 to 2 VDD at 6 GHz, with W1 and W2 from the macro's operating point, and `model_real` takes the largest error of Re(Y11) over the band with the pad at VDD. They are not limits of the specification.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pad capacitance over the band, model against extracted (`model_cap`) | at most 10% | 0.23% | 0.39% | 0.25% | 0.32% |
| the same and over the bias sweep (`model_bias`) | at most 5% | 0.35% | 0.62% | 0.29% | 1.32% |
| Re(Y11) over the band (`model_real`) | at most 20% | 0.68% | 0.66% | 1.02% | 0.98% |

These figures come from `make model` (`runs/model.txt`), one `signoff sim signoff/crowbar_pad.toml model model_leakage --corner C` run a corner on the extracted core. The tests in `tests/test_model_discrimination.py` fit the model to block runs recorded at tt, ss_cold and ff_hot and check that each of four wrong laws fails one of these rows: the string diodes' bias read with the wrong sign, Dp2 and Dp3 doubled, Dn's depletion part doubled and the well junctions doubled. All four are caught at all three corners. Five smaller faults pass all three rows and are listed there as misses, among them a 1.44 times larger series resistance of Dn and a channel conductance doubled.

### Pad load

The extracted core loads the pad with more than its devices, because the metal of PAD and of the well nets W1 and W2 couples to its neighbours. The tables below split the extracted pad capacitance at ss_hot by net and by Magic's coupling rules, so that you can see which coupling to attack and which layer pair carries it. Run `make pad_load` after a change to the layout to rewrite them.

<!-- pad-load table: written by make pad_load from the extracted core -->
Made by `make pad_load` from build/merged/crowbar_pad_core.spice and crowbar_pad_core.gds, on the extracted core with the rf testbench at ss_hot, which ngspice runs on copies of the netlist.

Each figure is pad_cap_max_ff of the rf testbench at ss_hot with some coupling capacitors removed from a copy of the merged netlist. A coupling's cost is the drop when it alone is removed, so the costs do not add up exactly to the difference between the devices and the whole core (21.32 fF against 20.28 fF).

| Load | In the netlist (fF) | On the pad (fF) |
|---|---|---|
| the devices alone, every coupling on PAD, W1 and W2 removed | | 43.27 |
| PAD to VSS (Cw6) | 10.17 | 10.17 |
| PAD to W1 (Cw7) | 19.85 | 6.70 |
| W1 to W2 (Cw20) | 19.73 | 1.71 |
| W1 to VDD (Cw10) | 5.05 | 1.07 |
| W2 to VDD (Cw11) | 21.01 | 0.80 |
| PAD to VDD (Cw5) | 0.52 | 0.52 |
| PAD to W2 (Cw8) | 0.50 | 0.33 |
| the extracted core | | 63.55 |

The rule table comes from Magic's extraction of the core's GDS with a copy of the kit's extraction rules in which one of its 66 coupling rules is set to zero, either the sidewall rule of one layer or the overlap and side-overlap rules of one layer pair. The area and perimeter rules are never changed, because Magic's fringe rules use them. Each cell is the drop of one coupling, shown from 0.2 fF on. These drops are leave-one-out as well, and the last two rows compare their sum with each coupling. The last column weights the drops with each coupling's cost on the pad per fF from the table above, which is an estimate and not a run.

| Rule at zero | PAD to VSS | PAD to W1 | W1 to W2 | W1 to VDD | W2 to VDD | On the pad, estimated (fF) |
|---|---|---|---|---|---|---|
| TopMetal1 sidewall | 1.47 | 1.10 | 1.10 | 2.68 | 1.65 | 2.65 |
| Metal1 sidewall | 1.65 | 0.88 | 0.88 |  | 0.88 | 2.05 |
| TopMetal1 over Metal1 | 0.76 | 0.92 | 0.92 |  | 0.93 | 1.40 |
| Metal1 over poly | 0.32 | 1.96 | 1.96 |  | 1.97 | 1.23 |
| TopMetal1 over poly |  | 2.30 | 2.28 |  | 2.29 | 1.12 |
| TopMetal1 over Metal2 | 0.49 | 0.68 | 0.68 |  | 0.68 | 0.84 |
| Metal5 over Metal1 | 0.52 | 0.51 | 0.49 |  | 0.53 | 0.84 |
| Metal5 over n-well |  | 1.35 | 1.33 |  | 1.38 | 0.71 |
| Metal2 over poly |  | 1.09 | 1.17 |  | 1.22 | 0.68 |
| Metal5 over poly |  | 1.12 | 1.07 |  | 1.13 | 0.63 |
| Metal5 over Metal2 | 0.39 | 0.31 | 0.31 |  | 0.31 | 0.55 |
| Metal2 over n-well |  | 0.95 | 1.00 |  | 1.06 | 0.48 |
| Metal3 over poly |  | 0.79 | 0.79 |  | 0.85 | 0.47 |
| Metal3 over n-well |  | 0.86 | 0.86 |  | 0.92 | 0.44 |
| Metal2 sidewall |  | 0.59 | 0.59 | 0.26 | 0.59 | 0.43 |
| Metal1 over thick-oxide diffusion |  | 0.42 | 0.42 |  | 0.42 | 0.39 |
| Metal4 over n-well |  | 0.66 | 0.66 |  | 0.71 | 0.35 |
| Metal4 over poly |  | 0.59 | 0.59 |  | 0.66 | 0.34 |
| Metal5 sidewall |  |  |  | 0.46 |  | 0.33 |
| Metal3 over Metal1 |  | 0.28 | 0.29 |  | 0.32 | 0.33 |
| Metal2 over Metal1 | 0.25 |  |  |  |  | 0.33 |
| Metal4 over Metal1 |  | 0.23 | 0.24 |  | 0.28 | 0.26 |
| Metal2 over thick-oxide diffusion |  | 0.31 | 0.31 |  | 0.32 | 0.23 |
| TopMetal1 over n-well |  | 0.23 | 0.24 |  | 0.25 | 0.22 |
| Metal5 over thick-oxide diffusion |  | 0.28 | 0.27 |  | 0.28 | 0.16 |
| Metal4 sidewall |  |  |  | 0.29 |  | 0.11 |
| Metal3 sidewall |  |  |  | 0.23 |  | 0.08 |
| all 66 rules, summed | 7.90 | 19.85 | 19.73 | 5.05 | 21.01 | |
| the coupling in the netlist | 10.17 | 19.85 | 19.73 | 5.05 | 21.01 | |
<!-- end of pad-load table -->

## Load over the swing

The capacitance row holds the pad at VDD, but the PA swings it from 0 to 2 VDD, where the string conducts near the top of the swing and its charge rises steeply. The bench `large_signal` feeds the pad at VDD through the PA's choke, as the swing row does, and drives it from 50 Ohm with a sine that takes the pad from 0 to 2 VDD. Over a whole number of periods in steady state it takes the fundamental and harmonic phasors of the pad voltage and of the macro's own pad current. C_eff = Im(I1/V1)/(2 pi f) is the capacitance that the PA's output match sees at the fundamental, G_eff = Re(I1/V1) its loss, and the shunt loss is what that admittance would cost on a matched 50 Ohm line. The second and third harmonic currents are given against the fundamental and as the power they would deliver into 50 Ohm. These figures have no limit in the specification. The project's own row `model_large_signal` holds the model's C_eff within 10% of the extracted macro's at every corner and frequency.

<!-- large-signal table: written by make large_signal from the extracted macro -->
Made by `make large_signal` from signoff sim signoff/crowbar_pad.toml large_signal --corner tt,ss_hot,ss_cold,ff_hot --at freq=3.1g,6.85g,10.6g, on the extracted macro in its wrapper. The model's C_eff comes from its own capacitance and leakage laws over the same swing.

| Corner | f (GHz) | C_eff (fF) | model C_eff (fF) | model error (%) | G_eff (uS) | shunt loss (dB) | 2nd (dBc) | 3rd (dBc) | 2nd (dBm) | 3rd (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.1 | 60.69 | 60.60 | 0.15 | 14.0 | 0.0068 | -23.4 | -22.8 | -36.3 | -35.7 |
| tt | 6.85 | 60.65 | 60.47 | 0.30 | 76.2 | 0.0349 | -23.4 | -23.7 | -29.4 | -29.7 |
| tt | 10.6 | 60.48 | 60.27 | 0.36 | 179.7 | 0.0824 | -24.1 | -24.7 | -26.3 | -26.8 |
| ss_hot | 3.1 | 63.87 | 63.82 | 0.08 | 17.9 | 0.0081 | -22.8 | -22.6 | -36.2 | -36.0 |
| ss_hot | 6.85 | 63.70 | 63.65 | 0.08 | 95.7 | 0.0410 | -23.2 | -23.9 | -29.7 | -30.4 |
| ss_hot | 10.6 | 63.39 | 63.36 | 0.04 | 224.8 | 0.0962 | -24.1 | -25.4 | -26.8 | -28.0 |
| ss_cold | 3.1 | 58.80 | 58.89 | 0.15 | 12.6 | 0.0063 | -46.7 | -44.6 | -60.9 | -58.8 |
| ss_cold | 6.85 | 58.67 | 58.78 | 0.18 | 73.4 | 0.0331 | -44.1 | -46.0 | -51.4 | -53.3 |
| ss_cold | 10.6 | 58.48 | 58.59 | 0.19 | 177.6 | 0.0791 | -43.0 | -47.5 | -46.5 | -51.0 |
| ff_hot | 3.1 | 75.99 | 75.65 | 0.44 | 66.7 | 0.0204 | -8.1 | -9.1 | -18.1 | -19.2 |
| ff_hot | 6.85 | 75.63 | 75.05 | 0.78 | 217.9 | 0.0756 | -9.0 | -11.7 | -11.9 | -14.5 |
| ff_hot | 10.6 | 74.85 | 74.36 | 0.65 | 400.9 | 0.1522 | -10.1 | -13.9 | -9.0 | -12.8 |
<!-- end of large-signal table -->

![C_eff and harmonic currents over the swing](large_signal.png)

## Leakage

![leakage against temperature](leakage_temperature.png)

The standby current is the current from VDD with the pad at VDD and the macro idle. It is 0.108 uA at tt and 6.51 uA at ff_hot, and most of it is the clamp's subthreshold current (98.8 nA of the 108 nA at tt, from the model's terms in `make model`). At ss_cold, -40 C, it is 0.32 nA, and gate tunnelling in the clamp and the trigger carries most of it. The model sums each block's channel, tunnelling and junction terms with their own temperature laws, fitted at -40, 27 and 85 C. At 0 and 55 C, which it was not fitted to, it agrees with the block runs within 0.3% at every corner (`runs/model_leakage.csv`).

The swing current is the mean pad current while the pad swings 0 to 2 VDD at 3.1 GHz. It comes from the string's forward channel current at the top of the swing, which grows steeply with temperature and with the fast corner. The model averages the string's current over the sine with the wells where their own DC balance puts them.

| Swing current | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| model | 0.476 uA | 0.451 uA | 0.96 nA | 8.18 uA |
| `swing` deck, extracted | 0.463 uA | 0.433 uA | not resolved | 8.07 uA |

Both come from `make model`. At ss_cold the deck prints 1.11 nA with the wrong sign. Its restarts from the well presets and its reltol of 1e-4 leave about 2 nA of error in the 100-period mean, so it can't resolve 1 nA. One continuous 10 us transient at reltol 1e-6, run outside the project's targets, settles at 0.90 to 0.96 nA. The swing row is judged at ff_hot alone, so the deck is unchanged and the item stays in `signoff/pending`.

## Clamp turn-on

The model's turn-on figures and the runs of the extracted core that check them come from `make model` (`runs/model.txt` and `runs/model_fits.txt`). The gate lag and the release are compared with runs that no fit uses, the `turnon_lag` block run and the `clamp_release` deck. The clamp's on-resistance is compared only with the sweep it is fitted to, and the detector time constant and the gate hold with no run.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| detector time constant, model (ns) | 499 | 599 | 797 | 295 |
| gate lag from a cold start, model / block run (ns) | 0.145 / 0.149 | 0.188 / 0.193 | 0.166 / 0.168 | 0.115 / 0.120 |
| gate hold above 90% of a held rail, model (ns) | 295 | 359 | 504 | 161 |
| release with the rail held through 1.2 Ohm, model / `clamp_release` (ns) | 426 / 434 | 479 / 483 | 669 / 691 | 250 / 251 |
| clamp on-resistance at the corner's VDD, model / block run (Ohm) | 1.56 / 1.57 | 2.44 / 2.47 | 2.24 / 2.28 | 1.24 / 1.24 |
| clamp on-resistance at a 1.8 V gate, model / block run (Ohm) | 1.04 / 1.03 | 1.41 / 1.40 | 1.17 / 1.15 | 0.96 / 0.95 |

The gate lag runs from the rail passing 1 V, on a 6 V/ns ramp through 1 Ohm onto 20 pF from a cold start, until GATE stays within 0.3 V of the rail. The trigger has no latch. On the `clamp_release` deck, run on the extracted core in its wrapper, the supply rises from 0 V to VDD in 1 ns through 1.2 Ohm (the wrapper's 0.2 Ohm included) with no inductance, and that edge fires the clamp. GATE then falls through half the supply for the last time 0.25 to 0.69 us after the edge. Through a supply with bond-wire inductance the clamp fires again and again as it lets go: as GATE falls, the rail rises through the supply's impedance, which lifts the first inverter's threshold above the detector again, and the rail rings well above the thin-oxide rating before it settles.

## Using the model

The Python package `crowbar_pad.model` gives the macro's model at each corner, fitted by `make model` to block runs of the extracted core and kept in one parameter file a corner (`crowbar_pad/model/parameters/`). `load(corner)` reads one corner (tt, ss_hot, ss_cold or ff_hot) and solves W1 and W2 from the wells' own leakage balance, which puts them within 2.8 mV of the macro's operating point over the pad sweep at every corner (`tests/test_model_calls.py`). Every call takes and returns SI units.

```
>>> from crowbar_pad.model import load
>>> model = load("tt")
>>> model.pad_capacitance(1.2, 6e9)
array([5.98377103e-14])
>>> model.well_bias(1.2)
(1.1739023266845958, 1.163647842530245)
>>> model.standby_current(55)
3.892955231679189e-07
```

| Call | Returns | Valid range |
|---|---|---|
| `pad_capacitance(pad_v, freq_hz)`, `pad_admittance(pad_v, freq_hz)` | F, S | pad 0 to 2 VDD, 0.1 to 10.6 GHz, at the corner's temperature |
| `well_bias(pad_v)` | W1, W2 (V) | pad 0 to 2 VDD |
| `large_signal(freq_hz, pad_low_v=0, pad_high_v=2 VDD)` | C_eff (F), G_eff (S), shunt loss (dB), harmonic currents (A, dBc, dBm) over the swing, with the wells' means | 0.1 to 10.6 GHz, pad within 0 to 2 VDD |
| `standby_current(temp_c)`, `swing_current(temp_c)` | A | -40 to 85 C |
| `detector_tau()`, `gate_hold()` | s | |
| `gate_lag(ramp=None)` | s | ramp top 1 to 2.5 V |
| `release_time(source_ohm=None)` | s | a source that keeps the fired clamp's rail at 0.8 V or more (1.65 to 2.08 Ohm at most, by corner) |

An input outside its range raises `ValueError` with the range in its message, for example "the pad bias 3 V is outside the range the model was fitted over at tt, 0 to 2.4 V".

## ESD behaviour

The stress figures are circuit-level estimates. The kit's device models have no snapback, no self-heating and no well PNP, so a real pad will differ, and no figure here is a qualification result. Every stress bench drives the pad from a 50 Ohm line with 10 ns edges and a 100 ns flat top, leaves the unstressed rail unpowered on 20 pF, and keeps the PA's cascode on the pad with its gate on VDD through the kit's rppd resistor (0.5 by 20 um) and its source on VSS. The protection therefore covers an unpowered chip. On a powered chip the detector node sits at VDD, so the first inverter flips only once the rail is well above the detector node: the clamp fires late or not at all during a rail event, and the rail rises far above the thin-oxide rating. No figure here covers a powered chip. The benches print the PA's current, because it carries much of the pulse.

<!-- held-current table: written by make held_current from the TLP-style records -->
The table gives the line current at which the pad first reaches 7 V late in the pulse, with the human-body-model voltage that drives the same peak current through 1.5 kOhm in parentheses. `make held_current` interpolates it linearly in the records of `make tlp` between the last run below the level and the first at or above it, taking the runs in order of current. The macro's figures come from its extracted core and the kit pair's from the kit's cards, with the same trigger and clamp. The model caveats above apply, so the HBM figure is an estimate and not a rating (`runs/held_current.txt`).

| Mode | Macro, tt | Macro, ss_hot | Kit diodes, tt | Kit diodes, ss_hot |
|---|---|---|---|---|
| positive to VSS, PA on the pad | 32.8 mA (49.2 V) | 29.8 mA (44.7 V) | 609 mA (913 V) | 596 mA (895 V) |
| positive to VDD, PA on the pad | 34.2 mA (51.3 V) | 33.9 mA (50.9 V) | 717 mA (1080 V) | 721 mA (1080 V) |
| negative to VSS, PA on the pad | 264 mA (396 V) | 233 mA (350 V) | 1230 mA (1840 V) | 1200 mA (1800 V) |
| negative to VDD, PA on the pad | 225 mA (337 V) | 198 mA (297 V) | 958 mA (1440 V) | 910 mA (1370 V) |
| positive to VSS, no PA | 29.7 mA (44.6 V) | 29.5 mA (44.2 V) | 587 mA (881 V) | 577 mA (865 V) |
<!-- end of held-current table -->

![TLP-style I-V curves](tlp_iv.png)

The I-V curves come from `make tlp` on the extracted core at tt and ss_hot, with the pad's voltage and current averaged from 80 to 100 ns into the flat top. The same sweeps with the kit's pad diodes in place of the macro are drawn beside them.

| Mode | Macro, tt | Macro, ss_hot | Kit diodes, tt | Kit diodes, ss_hot |
|---|---|---|---|---|
| positive to VSS, PA on the pad | not reached (0.959 A at 27.0 V) | not reached (0.968 A at 28.6 V) | 9.88 V | 10.04 V |
| positive to VSS, no PA | 35.1 V | 37.0 V | 10.7 V | 10.9 V |
| positive to VDD | 36.0 V | 37.7 V | 9.35 V | 9.33 V |
| negative to VSS | 12.9 V | 13.3 V | 5.97 V | 6.05 V |
| negative to VDD | 14.9 V | 15.5 V | 7.23 V | 7.52 V |

The table gives the pad voltage at 1 A late in the pulse (`runs/kit_compare.txt`). With the PA on the pad, the positive-to-VSS runs of the macro at 70 V and above stopped, except one at 75 V at tt and one at 77 V at ss_hot, with "Timestep too small" at the pad, where the PA's avalanche current collapses within a picosecond. Neither a smaller step, trapezoidal integration, tighter tolerances nor a larger gmin helped, so that curve ends short of 1 A (`runs/tlp_macro_tt.txt`). In the negative modes the PA's drain junction carries about 80% of the current.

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
| 3 | the shortest l that keeps the swing row 20% inside its limit (1.8 um), as built | extracted | 25.74 V, 24.98 V | 63.55 fF | 8.06 uA, met | `runs/ps_attempt_3.txt` |

Attempts 1 and 2 lower the pad voltage but fail the swing row, so the design keeps attempt 3.

## Against the kit's pad diodes

The kit's own pad diodes (`diodevdd_2kv` from PAD to VDD and `diodevss_2kv` from VSS to PAD), with this macro's trigger and clamp between the rails, were run through the same benches (`make kit_compare`, `runs/kit_compare.txt`). They are a reference only.

| Figure | crowbar-pad | Kit diodes |
|---|---|---|
| pad capacitance at ss_hot | 63.55 fF | 57.77 fF |
| pad capacitance, worst corner | 63.55 fF (ss_hot) | 57.77 fF (ss_hot) |
| holds the 0 to 2 VDD swing (ff_hot) | yes, 8.06 uA mean | no, 8981 uA mean and the pad clipped at 2.51 V |
| pad voltage at 1 A, positive to VSS, tt | not reached (0.959 A at 27.0 V) | 9.88 V |

The kit pair loads the pad less than the macro drawn for 1 A (57.77 against 63.55 fF at ss_hot), but a single diode to VDD forward-biases as soon as the pad rises above VDD, so the kit pair can't hold the swing. The string's three diodes share the 1.3 V excess between them, at the cost of a higher pad voltage under stress.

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
| pad_dn | PAD | dn_k | 1 A | TopMetal1 8.11 um, 2.25 um | TopVia2 48, 48 | met |
| pad_dp1 | PAD | dp1_a | 1 A | TopMetal1 8.11 um, 2.25 um | TopVia2 48, 48 | met |
| w1 | dp1_k | dp2_a | 1 A | TopMetal1 2.30 um, 2.25 um | TopVia1 64, 48 | met |
| w2 | dp2_k | dp3_a | 1 A | TopMetal1 2.30 um, 2.25 um | TopVia1 64, 48 | met |
| dp3_vdd | dp3_k | VDD | 1 A | TopMetal1 2.30 um, 2.25 um | TopVia1 64, 48 | met |
| vdd_drains | VDD | clamp_drain_upper+clamp_drain_lower | 1 A | TopMetal1 4.00 um, 2.25 um | TopVia1 412, 48 | met |
| sources_vss | clamp_source_upper+clamp_source_lower | VSS | 1 A | TopMetal1 4.00 um, 2.25 um | TopVia1 412, 48 | met |
| vss_dn | VSS | dn_a | 1 A | TopMetal1 2.30 um, 2.25 um | TopVia1 62, 48 | met |

- NWell (31.26, 37.94; 59.7, 63.8): 120 anode(s), largest distance to an n-tap 2.54 um
- NWell (0.94, 37.98; 29.38, 63.84): 120 anode(s), largest distance to an n-tap 2.54 um
- NWell (61.58, 37.98; 90.02, 63.84): 120 anode(s), largest distance to an n-tap 2.54 um
- n+ on the net of dn_k (24 piece(s)): spacing to the nearest NWell 1.13 um
<!-- end of route table -->

Inside the cells, each string-diode drain is lifted at mid-finger by its own stack of 2 cuts at every level (12.5 mA a cut), each of Dn's cathode drains is lifted by its own stack of 2 cuts (20.8 mA a cut), and the column strips that collect them are 1.64 um or more of TopMetal1. The cathode columns of a string diode carry Metal2 only over their lower part, where Metal1 alone would be narrower than the rule for the current collected above. These per-finger stacks are not paths of the check.

## Making the figures

| Command | Makes |
|---|---|
| `make model` | the model against the extracted macro at each corner, `runs/model.txt`, its fits in `runs/model_fits.txt` and the CSV tables of the capacitance and leakage plots |
| `make tlp` | the TLP-style sweeps, `runs/tlp_*.csv` (about 31 minutes) |
| `make held_current` | the current held at 7 V in section "ESD behaviour", `runs/held_current.txt`, after `make tlp` |
| `make rail_stress` | the clamp's rail stress, `runs/rail_stress.csv` |
| `make clamp_release` | the clamp's release with VDD held, `runs/clamp_release.txt` |
| `make kit_compare` | the comparison with the kit's diodes, after `make tlp` |
| `make powerup_record` | the power-up waveform, `runs/powerup_ff_hot.csv` |
| `make results` | the results table of this datasheet, from the report of the last `signoff run signoff/crowbar_pad.toml` |
| `make plots` | every picture in this datasheet, from the records in `runs/` and the drawn core |
| `make touchstone` | the one-port views in `build/views/` |
| `make large_signal` | the load over the swing in section "Load over the swing", `runs/large_signal.csv` |
| `make lef` | the core's abstract, `views/crowbar_pad_core.lef` |
| `make pad_load` | the pad-load tables of this datasheet, from the extracted core (about 3 minutes) |
| `make stress_step` | the stress bench at 20, 5 and 2.5 ps of largest time step, `runs/stress_step.txt` (about 40 minutes) |
| `make stress_time` | the stress bench's time on the merged netlist and on Magic's own, `runs/stress_ps_extracted_time.txt` |
