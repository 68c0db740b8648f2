# Design failures

Each entry gives what failed, its cause and its fix. Figures are from schematic runs with `signoff sim` unless the entry says otherwise.

## 2026-12-22

### Swing current of the first-cut string
The swing bench at ff_hot read 21.9 uA against the 10 uA limit with `diode_p` at l 0.45 um. A forward-biased gate-off PMOS is also a PMOS whose source is the anode, and at 0.44 V forward, ff, 85 C, one diode carried 138 uA of channel current against 21 nA of junction current. The fix is l 2.4 um, which brings the swing figure to 5.4 uA at ff_hot. The architecture's 1 uA budget for this row is out of reach with gate-off PMOS diodes: it would need a W/l near 15, about 300 Ohm a diode.

### Stress figure, attempt 1 (lever: diode R C)
The first cut puts 27.2 V on the pad at tt in `stress_ps` (8 mismatch samples 27.06 to 27.23 V), against the 7 V limit. The string's R C is fixed by the diode card (design review DR1), and l 2.4 um, taken for the swing row, raises the diode's series resistance to 70 Ohm (card RJUND plus RWELL). The dr1 run at ss_hot fits 54.5 Ohm of on-resistance and 80 fF, a product of 4.4 ps. A scratch copy with l 0.45 um and 250 um of width read 17.8 V, still far above 7 V. The string can't carry 1 A inside the 90 fF pad budget, so the figure is kept as low as the swing and capacitance rows allow and stays unmet.

### ngspice sp analysis with one port
The rf deck failed at first because ngspice's `sp` analysis refuses a single port. A second port on its own node, touching nothing, was added, and the deck writes S11 itself as a one-port Touchstone file.

### Lost capacitance in the DR1 deck
The DR1 deck printed no capacitance because the dc sweep replaced the ac plot that held it. The value is now carried across in a control variable.

### DR2 junction current by subtraction
The junction current of a forward `diode_p`, taken as the anode current minus the channel current, was below the solver's tolerance (about 4 nA on 17 nA). The DR2 deck now sums the model's own junction currents instead.

### Swing window and well presets
The wells settled in 10 to 800 periods, much faster than planned, and a preset taken at the generator's zero crossing kicked W1 up by about 140 mV at the start, leaving up to 52 mV of drift in the window. The wells are now preset at the pad's rising crossing through VDD, which matches the operating point, and the drift is 0.3 mV at ff_hot. A window that started at a pad-voltage crossing read 0.21 uA on the linear 90 fF case, because the displacement current peaks there. It now starts at a zero crossing of the pad current, and reads 0.007 uA.

### Integration error in the swing mean
With gear integration at T/100 the swing mean read 17% high (6.37 uA against 5.45 uA of conduction current). The swing decks use trapezoidal integration, whose capacitor current is exactly the charge step, and read 5.44 uA at T/100.

### Clamp share of the stress current
The clamp fires in `stress_ps` but carries only 88 mA at tt, because the string's 55 to 70 Ohm a diode passes little current to VDD, which stays below 1 V. The n-well junction under Dp1 (the kit's `dsub_2kv_mod`, 10 V breakdown) clamps W1 near 10.7 V and takes most of what the macro draws. Averaged from 12 to 30 ns, the macro's pad pin carries 0.31 A and the PA cascode 0.34 A. There is no fix inside the capacitance limit (design review DR1). The figure is listed as open.

### Ringing of the PA cascode in the stress bench
From the end of the pulse's rise, the pad and the PA cascode relax at about 5 GHz, the pad swinging between 19 and 27 V and the PA's gate up to 3.3 V. The printed PA peak of 1.8 A is the pad's discharge during each collapse. A scratch run with the well junction's breakdown removed did not ring, and neither did the first-cut string, whose pad stayed near 18 V. The cause is the PA: with its drain near 20 V, six times its rating, the card's avalanche current (0.17 A at 20 V drain, 0.65 V gate) flows through its bulk resistance network and forward-biases its source junction, which gives a negative resistance. A 0.6 to 1.35 pF MIM from the clamp's GATE to VDD stopped it at tt but not at the other corners, so none was kept. The ringing stays listed until the pad voltage can be brought down.

### Cold-start presets against the power-up row
Presets sized to hold GATE within 0.3 V of VDD from 1 V up at every corner (X2 preset 20 um square, inv2 NMOS 20 um and a MIM from GATE to VDD) raised the power-up peak to 343 uA at tt, 1.76 mA at ss_cold and 199 uA at ff_hot. Below the inverter thresholds the presets' charging current beats the inverters' subthreshold currents during a 10 us ramp. The presets are now 5 um square with no GATE capacitor, and the cold-start lag at ss_cold is 0.11 ns.

### Power-up peak of the first-cut trigger
The first-cut trigger with a 2000 um clamp gave 101 uA at ff_hot, 85 C, against the 100 uA limit. Below about 0.2 V the detector's 40 mV lag is about 30% of VDD, so the inverters read a slow ramp as a stress. The first inverter is now skewed low (2 um P, 4 um N), the clamp is 1600 um and the rhigh is shorter, giving 11.4 uA. The first inverter's threshold stays at 0.39 VDD or above, which holds DET below it for about 144 ns at ff_hot.

### Measurement names that clashed with figure names
The stress decks first named their measurements as the figures, so the sign-off read two values for one figure (`pa_peak_ma` as 1.78 and 1782). The measurements were renamed.

### Clamp gate hold at ff_hot
The clamp gate hold reads 0.891 at ff_hot against 0.9, run at that corner alone. VDD peaks at only 0.72 V there, so inv3's PMOS has little drive, and the ringing of the PA cascode bounces the rail faster than GATE follows. It meets the row at tt (0.904), ss_hot (0.920) and ss_cold (0.918). The row is listed as open.

## 2026-12-23

### The ringing in the stress bench is in the device cards
The 5 GHz ringing of the pad and the PA cascode in `stress_ps` was checked for a numerical cause at tt on the schematic. The bench as committed, the same with the time step limited to 5 ps and to 2 ps, and the same with trapezoidal integration all gave a peak pad voltage of 27.15 to 27.16 V and 8.29 to 8.30 V peak to peak on the pad from 40 to 100 ns (`runs/stress_ps_timestep.txt`). The ringing therefore belongs to the cards (the PA's avalanche current through its bulk resistance network, as found before), and the bench's time-step control is unchanged.

### Stress figure, attempt 2 (lever: tapered string)
Dp2 and Dp3 were made three times as wide as Dp1 (120 copies each, l 2.4 um, wells scaled to match), on the grounds that the well capacitance on W1 and W2 shields them from the pad. In a scratch copy of the macro without the estimated wire loads, `stress_ps` read 26.21 V at ss_hot and 25.53 V at tt, against 27.25 V at tt for the same macro with the untapered string. The pad capacitance rose from 58.0 to 71.2 fF at ss_hot, because the shielding is weaker than planned, and the swing bench read 12.2 uA at ff_hot against the 10 uA limit, since wider Dp2 and Dp3 pull W1 down and forward-bias Dp1 further at the top of the swing. The taper misses a binding row and was not kept.

### Stress figure, attempt 3 (lever: shortest l that the swing row allows)
The string's length was cut to the shortest that keeps the swing row at 8 uA or less at ff_hot, 20% inside its limit. The swing bench read 8.79 uA at l 1.6 um and 7.61 uA at l 1.8 um, so l is now 1.8 um, with the width unchanged. `stress_ps` reads 26.08 V at ss_hot and 25.30 V at tt, 2 V lower than with l 2.4 um, and the card's series resistance falls from 70 to 55 Ohm a diode (`make dr1`). The pad capacitance is unchanged (58.0 fF at ss_hot on the schematic). A wider string gains nothing here, because the swing row fixes W/l and the card's resistance goes as l/W. This design is kept, and the stress rows stay unmet.

### Bound on the stress figure
`make bound` (`benches/string_bound.sp`, recorded in `runs/string_bound.txt`) sizes strings of three gate-off sg13_hv_pmos diodes at ss_hot, with lengths from 0.4 to 2.4 um and Dp2 and Dp3 one, two and four times as wide as Dp1, each scaled so that the pad reads exactly 90 fF with Dn and the well junctions in place. Each is driven with 1 A while VDD is held at 0 V, which stands for an ideal clamp, and with nothing else on the pad. The lowest pad voltage is 18.6 V, at l 0.4 um with Dp2 and Dp3 four times as wide, and the swing row would fail there. No three-diode string of this kit's cards inside the pad capacitance limit therefore reaches 7 V at 1 A. The DR1 run agrees: the string's R C is 3.5 ps at l 1.8 um and the card's own resistance gives 4.4 ps.

### Clamp gate hold after the string was shortened
With the 1.8 um string the unchanged trigger read 0.935 at ff_hot, and `stress_ps` showed the core's rail dipping by about 0.25 V in about 1 ps, behind the 0.2 Ohm rail resistance, in bursts with a period near 16 ps (the 20 ps print step showed them as 5 GHz). GATE followed the dips through the clamp's gate-drain overlap and inv3's PMOS. A stronger inv3 made it worse (0.930 with twice the width). The fix is 2 pF of MIM from GATE to VSS and 2 pF from the trigger's VDD to VSS, which leaves no latch to release. The hold is now 0.970 or more at every corner on the extracted core (0.969 in the worst ff_hot mismatch sample), the power-up peak is 8.1 uA at worst, and `clamp_release` shows GATE back at 0 within 0.25 to 0.69 us with VDD held.

### Pad shorted to VSS in the first core
The first assembly of the core failed LVS with PAD and VSS shorted through the substrate net. The Metal1 strap from the VSS strip to Dn's A band reached 0.4 um above the band and touched the Metal1 landing of Dn's first drain column. The strap is now no taller than the band. A Metal1 notch of 0.18 um beside Dp3's ring (M1.b) was fixed the same way.

### Extracted stress runs too slow for CI
Magic's netlist of the core has one PSP device a finger, 458 in all. On it `stress_ps` took 604 s at ss_hot and 794 s at ss_cold for the nine runs of one corner, and at ff_hot the nominal run and two mismatch samples had not finished after 30 minutes, because the PA and the pad ring there (about 650,000 time points). The locked rows now run on Magic's netlist with its parallel fingers merged (`make extracted`), which gives the same figures within 1 mV and 0.001 fF and takes the ff_hot runs to 204 s (`runs/stress_ps_extracted_time.txt`).

### One AC point from a two-point linear sweep
The first run of the model bench at tt stopped with 11 rows where 22 were expected, because ngspice's `ac lin 2 f1 f2` returned a single point. The branch deck now makes two single-point AC runs, one at 100 MHz and one at the band's centre. The bench had stopped with a clear message, as it must.

### String fit pulled down by forward points
At ff_hot the model first missed, because the string diodes were fitted over forward-bias points too, where the gate-off PMOS channel adds charge. The fitted phi fell to 0.245 V and the pad sweep went past it. The fit now takes zero and reverse bias only, and the depletion formula runs on in a straight line past half of phi forward, as SPICE does. The error at ff_hot is now 0.37%.

### Dn fit on its bound
The first fit of Dn ended with its grading coefficient on its bound (m = 2), because Dn's gate overlap falls with reverse bias, from 17.4 to 15.5 fF at tt. The fixed part is now taken at the deepest reverse bias. Dn's fitted phi (2.2 to 3.3 V) and m (1.0 to 1.4) are therefore not physical junction values, but the fit matches the block runs within 0.2%.

### Model 1% low without the wiring
The first full model read 0.8 to 1.1% below the macro's rf figure, because the small wiring capacitances between nodes that no junction joins were left out (largest 1.1 fF, W1 to VDD). They are now read in the branch deck, and the error is 0.32 to 0.48% at the four corners (`make model`, extracted core).

### Standby model with one law a block
The first standby model gave each block (clamp, trigger, Dn) one temperature law and missed the simulated standby current by up to 100% at 0 C, because gate tunnelling, which hardly moves with temperature, carries most of the current at the cold corners. The model now sums a term for each mechanism (channel, gate tunnelling, junction) of each block, each read from the device's own currents in one temperature sweep. It agrees within 0.3% at 0 and 55 C, which are not fitting temperatures, at every corner.

### Swing current at ss_cold
At ss_cold the model gives 0.98 nA of swing current and the swing deck 3.9 nA. The wells in the swing deck drift by 0.39 mV a window there, and the quasi-static currents of the three diodes on the simulated waveforms (0.29, 1.8 and 1.7 nA) do not balance, so the deck has not settled at this corner. The swing row is judged at ff_hot alone, where the model is within 1.9% (7.87 against 8.02 uA), so the deck is unchanged.

### Pad capacitance against bias above 1.8 V
With junction terms alone, the model stayed near 53 fF above about 1.8 V of pad bias, while the extracted macro rose to 147 fF at 2 VDD at tt and 287 fF at 2.64 V at ff_hot, because the string diodes conduct there and carry channel charge. Each string diode now has a forward conductance and a forward charge, fitted to forward runs of the extracted diodes. The first try put them behind the junction's 70 Ohm series resistance, as for the depletion part, and the fit gave a negative conductance at 6 GHz (about -1.1 mS for Dp1 at 0.4 V, tt), because the channel charge sits between the well's gate and the p+ anode, not behind the junction's resistance. It now sits across the whole junction behind its own 4 to 5 Ohm. A charge taken as a constant transit time times dI/dV did not hold either (C/G fell from 3.1 to 1.4 ns between 0.35 and 0.45 V), so the charge follows the channel's inversion charge, with a pinch voltage of its own. The model now follows the macro over the bias sweep within 0.8 to 5.4% at 6 GHz (`make model`, `bias_error_pct`).

### Stress paths through a Metal1 neck and single via rows
Read on the GDS, the first drawn core passed the whole 1 A of the positive-to-VDD and negative-to-VSS modes through Metal1 straps 0.45 to 0.53 um tall and one row of 5 via cuts (Dp3's cathode to the VDD strip, and the VSS strip to Dn's anode), entered the pad through 2 TopVia2 cuts and collected Dp1's anodes on Metal5 strips 0.2 um wide. The capacitance-only extraction sees none of this, so every locked row was met. The cause is that the routes were drawn for capacitance and LVS alone, with no current rule. The fix is one rule for every level (the datasheet's Current rule), a GDS check of each stress path (`crowbar_pad/current_check.py`, run by pytest on the built core), and a redraw. Each diode now hands the core its high-current terminals on TopMetal1 with at least 48 cuts at every via level, the core joins them with TopMetal1 bridges and strips, the pad enters through 52 TopVia2 cuts, and every clamp bus carries Metal5 and TopMetal1 over its whole length. The check passes all 8 paths, and a planted strap with one row of cuts (`tests/faults/dp3_strap_one_row.patch`) fails it.

### Pad capacitance after the current redraw
The redraw for 1 A raised the extracted pad capacitance at ss_hot from 54.98 to 69.97 fF (`signoff sim signoff/crowbar_pad.toml rf --corner ss_hot`, extracted core). Dp1's anode wiring went from 9.7 to 21.8 fF, because each drain now has 2 cuts at every level and a TopMetal1 column strip, and Dn's cathode wiring from 4.2 to 12.8 fF, because its TopMetal1 bus of 2.3 um lies over its anode frame. The binding row keeps 20 fF of margin. The stretch row of 70 fF is met by 0.03 fF at ss_hot and is the first to go if the pad side grows further.

### No guard ring between the pad diodes
Dn's n+ sat 2.86 um from Dp1's n-well with only its own 0.3 um p-tap between them, and the string wells stood 1.8 um apart with no substrate tap, so a Dp1 p+, W1, substrate, Dn n+ path about 3 to 4 um long was left for latch-up under stress. Dn now sits in its p+ frame inside an n-well collector ring tied to VDD, and each string diode's n-well inside a p+ substrate ring tied to VSS. Dn's n+ is now 1.13 um from its own collector well and 5.52 um from Dp1's well. The centre anodes of each string well were 11.19 um from the well's tap ring, and n-tap stripes between the device columns take the largest anode-to-tap distance to 2.54 um. The wells grew from 595.85 to 735.46 um2, and the swing row moved from 8.02 to 8.07 uA at ff_hot on the extracted core.

### Detector node against the antenna rules
The kit's antenna deck reported Ant.b on TopMetal1 and TopMetal2 at DET, where the rhigh, the MIM's top plate and inv1's gates meet with no diffusion (a ratio of 1690 against 200). A kit `dantenna` (0.78 um square, cathode on DET, anode on VSS) was drawn first, and `make antenna` read no violation, but `stress_ps` at tt then ran for more than 2 minutes where it had taken 1.2 s, and the stress attempts stalled. The cause is the card's 700 ns transit time on its area diode, which gives the solver a stiff charge at DET. The diode is now a `dpantenna` of the same size from DET (p+) to VDD (n-well), reverse biased in use, whose card has a 1 ps transit time. It hangs from the trigger's VDD rail, the antenna deck reads no violation on the core, and `stress_ps` at ss_hot reads 25.74 V and a gate hold of 0.99996 on the extracted core, as before.

### TopMetal1 spacing in the first redrawn core
The first assembly of the redrawn core failed TM1.a and TM1.b, because the shared via-stack procedure grew TopMetal1 by the TopVia1 enclosure also where the stack started on TopMetal1 for a TopVia2 array, which pushed the pad plate within 1.32 um of Dn's anode strap. The procedure now grows TopMetal1 only over a TopVia1, and the core passes DRC.

### Stress attempts recorded on the redrawn core
The three attempts at the positive-to-VSS figure are now patches that `make ps_attempts` applies to scratch copies, and each run is recorded in `runs/ps_attempt_1.txt` to `runs/ps_attempt_3.txt`. With the redrawn wells and the dpantenna, attempt 1 (l 0.45 um, 250 um of width, schematic) reads 18.63 V at ss_hot and 17.73 V at tt and fails the swing row at 61.4 uA. Attempt 2 (Dp2 and Dp3 three times as wide, l 1.8 um, schematic) reads 23.40 V and 22.27 V, 69.8 fF, and fails the swing row at 16.9 uA. Attempt 3, the design as built on the extracted core, reads 25.74 V and 24.98 V, 69.97 fF and 8.07 uA. The rows stay unmet and are recorded as out of reach.


### Planted Dn width that the core could not place
With Dn's width typed as 9 um in its schematic, the redrawn Dn grew from 8.34 to 15.47 um tall, but the core placed its straps by Dn's drawn size, so the VSS strap missed Dn's anode and the extraction refused the layout. The planted fault then failed to build instead of failing its row. Dn's script now writes its bus positions to `build/layout/diode_n.geometry.tcl`, and the core places the pad plate and the VSS strap by them.

### Time step at the stress pulse's fall
In the first CI run on the redrawn core, mismatch sample 3 of `stress_ps` at tt stopped with "Timestep too small" at the pad at 110.006 ns, as the PA cascode's avalanche current collapsed at the pulse's fall, so `clamp_hold_mismatch` had no value. A maximum step of 10 ps, looser abstol and vntol, or a gmin of 0.1 nS each let it finish, and the bench now sets gmin to 0.1 nS, which adds nothing measurable at stress currents. The nominal figures at tt are unchanged (24.97 V, gate hold 0.99997), and all 8 samples run.

### Re(Y11) of the model 17 to 20% above the macro's
The model's real part of the pad admittance read 17.3 to 20.2% above the extracted macro's over the band (`signoff sim signoff/crowbar_pad.toml model --corner C`, extracted core), and nothing judged it. Each string diode's fixed part was taken at 3 V reverse and its series resistance from the median of a split of the low-frequency and band-centre admittance, which reads the fixed part from a second-order drop in capacitance. Too much capacitance therefore sat behind too large a resistance (65 to 79 Ohm for Dp1, 435 to 593 Ohm for Dn). The junction decks now write each device's own junction capacitance from its operating point, and the loss over that capacitance squared gives one constant resistance at every bias (49.8 Ohm a string diode and 199 Ohm for Dn, the card's junction and well resistors). What moves with bias is Dn's gate overlap, which the fixed part now follows with a slope. The Re(Y11) error is now 0.65 to 1.02% over the four corners, judged by the row `model_real`.

### Model against the bias sweep at ff_hot
At ff_hot the model read 318.9 against 303.3 fF at a pad bias of 2.64 V, 5.15% off, which fails the project's `model_bias` row of 5%. The junction's forward capacitance was a straight line extended from a fit at reverse bias alone, and one 4 Ohm resistance stood for a forward charge of which part rolls off inside the band. The depletion law now bends smoothly to twice C0 in forward bias, as the kit's junction model does, and is fitted to the forward junction capacitance too, and the forward part carries a second branch behind its own resistance for the slow share of the charge (0.22 to 0.33 of it behind 41 to 105 Ohm). The row reads 0.26 to 1.29% over the four corners.

### String channel fitted twice, 18% off
The string diode's channel was fitted twice with different parameters, once from its AC conductance for the capacitance and once from DC sweeps for the leakage, and the DC law missed the block runs by up to 18%. The cause was the ln-squared interpolation of the inversion charge and a pinch-off voltage linear in temperature. The channel now uses the exact long-channel charge relation with a thermal term in the pinch-off voltage, fitted once to the current and its slope together from 0.02 to 0.6 V forward at -40, 27 and 85 C (`crowbar_pad/channel_fit.py`). It holds the current within 1.1 to 1.3% and the slope within 2.5 to 3.0% at every corner, and the capacitance part takes its conductance from the same law.

### Kit reference in the rf and swing decks
With the kit's pad diodes chosen by a `protection` parameter inside `rf.sp` and `swing.sp`, the model bench stopped with "unknown subckt trigger", because ngspice reads the subcircuits of both `.if` branches and the bench's netlist holds only the core. The kit reference file now includes the trigger and clamp leaf netlists. `signoff` then ran the two leaves from their schematics in those benches and printed the locked rf and swing rows as met on the schematic, although the macro ran extracted. The models configuration now gives the leaves their layout, so every cell in these benches runs extracted and the figures are unchanged (66.231 fF at tt).

### String diodes' reverse law up to 2 VDD
The first reverse sweep of Dp1 for the wells' DC balance ran to 2 VDD, and the reverse law ran into its fit bounds, because band-to-band tunnelling dominates above VDD and no single power law held the whole sweep. With the pad from 0 to 2 VDD no string diode sees more than VDD in reverse, so the sweep now stops at VDD and leaves out biases within 5 mV of zero. The law holds the block run within 0.9 to 1.7% from -40 to 85 C, at 0 and 55 C too, which it was not fitted at.

### Anode current below the simulator's resolution at -40 C
At -40 C the reverse current of Dp1 is a few fA, and the current through a source is only resolved to about that, so the sweep read quantisation noise. The fit now reads the device's own probes and checks them against the anode current where the current is resolved.

### make model stopped at a missed row
`signoff sim` exits 1 when a row it prints is missed, so `make model` stopped at ff_hot while `model_bias` and `model_real` still missed there, and no parameter file was written. The target now records the exit status beside the figures and goes on. A bench that really failed leaves no parameters, and gathering them stops the target there.

### Swing deck at ss_cold
The swing deck prints 0.00111 uA at ss_cold, with the signed mean at -1.11 nA, against 0.96 nA from the model. The same deck at reltol 1e-6 reads 0.93 nA and with a 1000-period window 0.63 nA, and one continuous 10 us transient at reltol 1e-6 settles at 0.90 to 0.96 nA with its wells within 3.5 mV of the model's. Each restart from the deck's well presets moves the wells by about 6 mV, which take microseconds to settle, and reltol 1e-4 leaves about 2 nA of charge error in the 100-period mean, so the deck can't resolve 1 nA. The swing row is judged at ff_hot alone and a settled run at ss_cold would take about 15 minutes, so the deck is unchanged and the item stays in `signoff/pending`.

### Pad capacitance lost to the 1 A metal, three attempts at the 58 fF goal
Widening every stress path for 1 A raised the extracted pad capacitance from 54.98 to 69.97 fF at ss_hot, against 56.04 fF on the schematic. The wiring on PAD, W1 and W2 added 26.7 fF where it had added 13.6 fF. The project's own goal for the drawn core is at most 58 fF at every corner. Each attempt below kept the current rule, the devices, the rings and the taps, and each figure is `pad_cap_max_ff` of `signoff sim signoff/crowbar_pad.toml rf --corner ss_hot` on the extracted core.

1. Dn's anode metal (lever: Dn's anode side). Dn's A strap moved from 1.64 um to 5 um below its K bus, the band's Via1 rows feed a Metal2 sheet whose stack to TopMetal1 stands under the strap, and the p-tap frame's top and sides are strapped on Metal1 alone. 69.97 to 65.46 fF, with PAD to VSS from 15.69 to 11.08 fF.
2. The pad entry (lever: the pad plate and the VSS link). The TopVia2 array was cut from 52 to the 48 cuts that the rule needs and the pad pin shrunk to it, the VSS strip narrowed to its link width above the clamp, Dn's collector tie moved off the W2 bridge, the band's vias moved over the collector gap, and the A strap gap was swept from 3.5 to 9 um (Dn alone 8.89 to 8.45 fF, least at 7 um). 64.29 fF, with PAD to VSS at 10.02 fF.
3. The string's well-side metal (lever: the string's cathode columns and bridges). The W1, W2 and VDD bridges were cut back to the straps' height, and each cathode column's Metal2 stops where Metal1 alone carries the current still to be collected. 63.55 fF with the two attempts above (59.82, 63.55, 61.38 and 58.73 fF at tt, ss_hot, ss_cold and ff_hot), with PAD to W1 from 21.09 to 19.85 fF.

A fourth lever was drawn and not kept. Letting the two string drains that face each other across a row gap share one 3-cut stack halves the stacks under the pad and took the string alone from 69.23 to 68.56 fF, but it moves each drain's contacts to the finger's end and doubles the longest p+ path to a contact, about 1 to 2 um. That resistance sits in the ESD path and the capacitance-only extraction can't see it, so the contacts stay at mid-finger. The goal is missed by 5.55 fF at ss_hot and stays pending. What is left is mostly Dn's own drain landings beside its gates and source strips (about 5.4 fF of its 8.45 fF) and the per-drain stacks of Dp1 over its gates and well, which are set by the devices (`make pad_load`).

### Dn's anode straps narrower than the rule
With Dn's new Metal2 sheet under the A strap, the p-tap frame's side straps merged with it on Metal2, and the GDS current check measured the `vss_dn` path at 5.89 um of Metal2 against the 10.04 um it needs. The frame's sides are now strapped on Metal1 alone.

### Dn's collector ring left floating
The first rerouted tie of Dn's collector ring to VDD put its via beyond the ring, so the ring extracted as a net of its own coupled to PAD. Dn's script now writes the ring's box into its geometry file, and the core places the tie from that box.

### Leaf records on the extracted leaves
Since the leaves carry their layout in `signoff/crowbar_pad.toml`, `make dr1` stopped with "no such vector as ich", because the bench probes the device inside diode_p, which only the schematic names. `make l2` ran, but it compared the extracted leaf with the extracted core, while L2 sets the leaf's schematic beside the drawn core. `make crossings` failed the same way on `dr2_diode_channel`. `make dr1`, `make dr2` and the crossings' `dr2_diode_channel` now run on the schematic, and `make l2` adds a schematic run to its record.

### Stress figures that depend on the time step
`stress_ps` was run at its 20 ps step and at 5 ps at every corner and every tt mismatch sample, and at 2.5 ps at tt (`make stress_step`, `runs/stress_step.txt`). At 5 ps the pad and the PA cascode ring at every corner, at about 84 GHz, where at 20 ps only ff_hot rings, and the 2.5 ps run matches the 5 ps one within 0.04%. The 20 ps gate hold is 0.99997 at tt, its samples and ss_cold against 0.972 to 0.975 at 5 ps, 2.5 to 2.9% apart, and the pad peak is 0.3 to 0.6% lower. The bench was given a 5 ps step, and one `signoff run signoff/crowbar_pad.toml` then spent 820 s on its rows, with the planted faults' stress runs still to come, because every ringing run takes about six minutes. That would take CI past 30 minutes, so the bench keeps 20 ps and the dependence stays pending. No row changes its verdict at 5 ps.

### Large-signal row blind to Dn's depletion charge at tt and ff_hot
With Dn's depletion charge doubled in the model, its C_eff over the 0 to 2 VDD swing moves 9.4 to 9.9% from the extracted macro at tt and 6.6 to 7.0% at ff_hot, inside the project's 10% row (`tests/test_model_large_signal.py`, against `make large_signal`). Dn's depletion charge is about a tenth of the load, and at ff_hot the string's forward charge raises the load to 75 fF. The same wrong law is caught at ss_hot and ss_cold (10.1 to 11.3%). The six cases stay in the test file as listed misses, and the row is not tightened, because its 10% is the project's stated bound.
