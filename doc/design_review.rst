Design review
=============

The plan was reviewed before design work began. The reviewers worked concrete cases through it by hand, from the kit's model cards and the PSP source, and reported only faults that they could show. A second review of the plan and the specification added case R2-1, a review of the layout and model plan added L1 to L3, a review of the drawn core and the model added R3-1 to R3-8, and a review of the robust core added R4-1 to R4-6. The table keeps each failing case, its severity, the fix or the reason for none, and the test or run that covers it, with its result. Results are from the extracted core unless they say otherwise.

The design-review runs are Makefile targets (``make dr1`` and so on), and each records its printed result in ``runs/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - The string's R C product equals one diode's R C for any split of width. The card puts RJUND (5000 l/w) and RWELL (0.001 ng/w) in series with the drain junction, so a 45 fF string has at least 13 Ohm and the 1 A positive-to-VSS pulse puts 12 to 20 V on the pad, not 7 V.
     - serious
     - No extra diode resistor, since the card's network follows the drawn w, l and ng. The pad capacitance and every other row are kept, and the stress figure is made as low as they allow. The stress rows stay unmet, and are proposed as out of reach after three recorded attempts, each a different lever.
     - ``make dr1`` (``diode_p`` schematic at ss_hot): on-resistance from 10 to 100 mA, capacitance at the macro's bias, their product and the card's RJUND plus RWELL. Result: see ``runs/dr1_diode_rc.txt``. At l 1.8 um the junction path agrees with the card's 55 Ohm within 2%, and the string's R C is 3.5 ps. ``make bound`` sizes every three-diode string of 0.4 to 2.4 um to exactly 90 fF, and the lowest pad voltage at 1 A is 18.6 V (``runs/string_bound.txt``). Attempts 1 to 3 are in the failure log. ``stress_ps`` reads 25.75 V at ss_hot, and the stress rows are proposed as out of reach.
   * - DR2
     - A forward-biased gate-off PMOS conducts through its channel. At the swing's peak (ff, 85 C) each string diode sits near 0.44 V forward, and a wide short device gives 3 to 30 uA against the 10 uA row.
     - serious
     - The diode length is set by the swing row first, because the channel current falls as 1/l while RJUND rises as l. The first cut at l 0.45 um read 21.9 uA. l 2.4 um read 5.4 uA, and l is now 1.8 um, the shortest that keeps the row 20% inside its limit.
     - ``make dr2`` (``diode_p`` forward I-V at ff_hot, channel and junction current apart), then the ``swing`` bench at ff_hot. Result: see ``runs/dr2_diode_channel.txt`` (53 uA of channel current against 19 nA of junction current at 0.44 V). The swing row is met at 8.0 uA. The 1 uA budget in the plan is out of reach with this device.
   * - DR3
     - A through line gives a singular Y matrix for a shunt element, and a bench choke and the PA cascode enter the figure. A 5 nH choke reads -45 fF at 10.6 GHz and the PA adds 44 to 68 fF.
     - serious
     - A one-port S-parameter run at the macro's own PAD pin, biased at VDD through the port, with no choke and no PA. The insertion loss is S21 of the same admittance as a shunt on a 50 Ohm line.
     - ``make dr3`` (a 90 fF kit MIM capacitor in the rf fixture, at tt) and ``tests/test_rf.py`` (known capacitor, factor of 2, sign flip, open port, both orders, missing and garbled files). Result: see ``runs/dr3_known_cap.txt``. The fixture reads the capacitor's model value within 0.001 fF.
   * - DR4
     - The clamp turns on too late, and the inverter chain races from cold. The pulse lifts an unclamped rail past 2.5 V about 1.5 ns in, and from an all-zero start inv2 lifts X2 as fast as inv1 lifts X1.
     - serious
     - GATE must be within 0.3 V of VDD once VDD passes 1 V. X1 is preset high and X2 low by small MIM capacitors to the rails. The presets are kept at 5 um square because larger ones turned the clamp on during a slow power-up.
     - ``make dr4`` (``trigger`` with the clamp as load at ss_cold, 6 V/ns ramp onto 20 pF from an all-zero start) and ``gate_lag_ns`` in ``stress_ps``. Result: see ``runs/dr4_trigger_cold.txt``. The lag is 0.17 ns with the 2 pF on GATE. In ``stress_ps`` the lag is 0.14 ns at ss_hot and 0.18 ns at ss_cold, and the rail stays below 1 V at tt and ff_hot, so it is not measured there.
   * - DR5
     - The stressed rail turns the PA cascode on through its bias resistor, and the bench would credit its current as protection.
     - serious
     - Every stress bench prints the PA's peak current. The datasheet states the PA bias that the figures assume (gate on VDD through a kit resistor, source on VSS).
     - ``stress_ps`` prints ``pa_peak_ma`` at every corner. Result: 1.37 A at ss_hot and 1.52 A at ff_hot, more than the 50 Ohm line can deliver. With its drain near 20 V, the PA's avalanche current forward-biases its own source junction through the card's bulk resistance, and the PA and the pad ring. The ringing does not move with the time step or the integration method (``runs/stress_ps_timestep.txt``). This is listed as pending.
   * - DR6
     - PSP's junction is linear above IMAX per finger, so fingers count like instances.
     - minor
     - N = ng m of at least 80 (``diode_p`` has 2 fingers in 40 copies).
     - ``imax_drop_v`` in ``stress_ps``. Result: 0.05 to 0.07 V per diode.
   * - DR7
     - The wells settle slowly, and a window of other than whole periods leaves displacement current of either sign.
     - minor
     - The wells are preset with ``.ic`` at the pad's rising crossing through VDD, the window is exactly 100 periods from a zero crossing of the pad current, the step is at most T/100 and the integration is trapezoidal. The magnitude is printed with the signed value beside it.
     - ``make dr7`` (the swing bench with a linear 90 fF MIM capacitor in place of the macro, ff_hot). Result: see ``runs/dr7_swing_linear.txt``, 0.007 uA against 0.05 uA.
   * - DR8
     - The power-up ramp ends at the standby point, so its peak includes the clamp's leakage.
     - minor
     - A power-up budget of 45 uA.
     - ``powerup`` at every corner and at ff_hot, -40 C. Result: at most 8.2 uA (ff_hot, 85 C), and 17.0 uA at the crossing of ff devices with wcs passives at 85 C (``runs/crossings.txt``).
   * - DR9
     - The clamp was sized at a 2.0 V gate, while the hold row allows 1.8 V.
     - minor
     - Size at Vgs 1.8 V, Vds 2.0 V, ss, 85 C.
     - A clamp I-V run on the schematic gave 1.30 A for 1600 um against 1.2 A needed.
   * - DR10
     - The thin-oxide devices are rated 1.6 V, and VDD may reach 2.5 V in a stress.
     - minor
     - The datasheet states this as a transient assumption, and ``vdd_peak_v`` is printed.
     - ``stress_ps`` prints ``vdd_peak_v``. Result: 1.10 V at most (ss_cold), because the string passes little current to the rail. The clamp's own rail stress at 1 A (``make rail_stress``) takes the rail to 1.54 V at tt and 1.76 V at ss_hot (``runs/rail_stress.txt``).
   * - DR11
     - The capacitance margin is thin at ss_hot.
     - minor
     - The budget is written at ss_hot.
     - ``rf`` at every corner. Result: 55.0 fF at ss_hot, the largest, and 69.97 fF at ss_hot after the stress paths were drawn for 1 A (R3-2).
   * - R2-1
     - The binding rows need the extracted macro, but only leaves would be extracted. With 10 fF of bus estimated and 25 fF drawn, pad_cap would read 80 fF while the layout holds 95 fF. Extracting the whole macro instead drops the n-well junctions and metal resistors, which are not drawn devices.
     - serious
     - One core holds every device and route, with W1, W2 and GATE as ports. Dw1 to Dw3 and the resistance of the pad bus and the rail sit in the wrapper, which the schematic and the extracted runs share. Every locked row runs on the extracted core, and a configuration of kind analog checks DRC, LVS and one row on the core alone.
     - ``signoff run signoff/crowbar_pad_core.toml`` (DRC, LVS, extraction, ``core_pad_cap`` at tt, ss_hot and ff_hot, the layout fault) and ``tests/test_wells.py`` (the wrapper's well area and perimeter against the drawn wells, within 2%). Result: pass.
   * - L1
     - The extracted core has one device a finger, 458 against 11, and the locked rows run ``stress_ps`` twelve times, so the stress runs can't fit in CI.
     - serious
     - The ringing was shown to be in the cards, not numerical. The locked rows run on Magic's netlist with its parallel fingers merged (``make extracted``), which keeps Magic's capacitance.
     - ``runs/stress_ps_extracted_time.txt``. Result: on Magic's own netlist the ff_hot runs did not finish in 30 minutes. The merged netlist gives the same figures within 1 mV and 0.001 fF, and the nine ff_hot runs take 204 s.
   * - L2
     - The extracted devices run with ``pre_layout=0``, which drops the pre-layout overlap, so each string diode loses about a third of its capacitance, and a model fitted from the leaf schematics would miss the extracted figure.
     - serious
     - The pad capacitance is reported from the schematic and the extracted core side by side, and the larger is quoted. The model takes its diode terms from block runs of the extracted core, whose W1 and W2 are ports.
     - ``make l2`` (Dp1 at 0.3 V reverse, tt). Result: 69.0 fF in the leaf's schematic and 65.1 fF in the extracted core, which includes the 19.8 fF that the pad bus couples to W1 (``runs/l2_dp1_cap.txt``). At the pad the wiring more than makes up for the lost overlap: 56.0 fF on the schematic and 63.6 fF extracted at ss_hot. The model bench reads 0.23 to 0.39% from the extracted macro at the four corners (``make model``, ``runs/model.txt``).
   * - L3
     - Once the core is drawn, a slip planted in a leaf schematic alone reaches no locked row.
     - serious
     - Planted faults go where the extracted run sees them. The layout fault drops the via stack that joins Dn to the pad bus in the core's script and is rebuilt by ``make layout``. Each circuit fault patches a leaf schematic and its layout script alike, and its build step draws and extracts the core again (``make layout extracted``).
     - ``[[fault]] pad_via_dropped`` in ``signoff/crowbar_pad_core.toml``, which now leaves out the TopVia2 array at the pad, caught by LVS (port PAD lacks one sg13_hv_nmos and one sg13_hv_pmos drain). ``[[fault]] dn_width_typed`` (Dn's finger width typed 9 um for 0.9 um) and ``[[fault]] detector_resistor_wide`` (the detector rhigh typed 5 um wide for 0.5 um) in ``signoff/crowbar_pad.toml``, each now one hunk in a leaf schematic whose size the layout script reads. In a scratch copy at ss_hot the first moved the model's pad capacitance from 69.9 to 180.8 fF. Result in ``signoff run signoff/crowbar_pad.toml`` (faults check, on a clean clone of the redrawn core): ``dn_width_typed`` is caught by ``pad_cap`` (167.3 to 181.1 fF over the corners), and ``detector_resistor_wide`` by ``clamp_hold_mismatch`` (0.0060 to 0.0064 over the 8 samples at tt).
   * - R3-1
     - The extraction is capacitance only, so no figure sees the metal. Dp3's cathode reached the VDD strip through Metal1 0.53 um tall and one row of 5 cuts, and VSS reached Dn's anode through Metal1 0.45 um tall and 5 cuts, so in the positive-to-VDD and negative-to-VSS modes each cut carried about 200 mA.
     - serious
     - One current rule for every level at 1 A for 100 ns, stated in the datasheet: adiabatic heating of aluminium at a 100 K rise gives 12.40 um/A on Metal1, 10.04 um/A on Metal2 to Metal5, 2.25 um/A on TopMetal1 and 1.53 um/A on TopMetal2, and no cut carries more than 20.8 mA, the load of a Via1 cut on the pad-diode landing of the kit's analog IO pad cell at 1 A (``make kit_io_current``). Every stress path is redrawn on TopMetal1 with via arrays of 48 cuts or more at each level.
     - ``crowbar_pad/current_check.py`` on the built core, run by pytest (``tests/test_current_check.py``), and its planted strap with one row of cuts (``tests/test_layout_fault.py``). Result: 8 of 8 paths met, the tightest being 2.30 um of TopMetal1 against 2.25 um from VSS to Dn's anode, and the planted strap fails on TopVia1 (3 cuts) and Metal5 (2.30 um).
   * - R3-2
     - The pad entered through 2 TopVia2 cuts, the pad bus was Metal5 2 um wide, and Dp1's anodes and Dn's cathode were collected by strips 0.2 um wide.
     - serious
     - As R3-1. The pad pin sits on a TopMetal1 plate that holds Dp1's anode bus and Dn's cathode bus, joined by 52 TopVia2 cuts. Each anode and cathode drain has 2 cuts at every level and is collected on TopMetal1. The pad capacitance was rerun, because the wider metal at the pad adds load.
     - The current check (``pad_dn``, ``pad_dp1``) and ``rf``. Result: 52 TopVia2 cuts and 8.11 um of TopMetal1 against 48 and 2.25 um. The pad capacitance at ss_hot rose from 54.98 to 69.97 fF on the extracted core, inside 90 fF.
   * - R3-3
     - W1 and W2 dropped through single via rows of 22 cuts fed from a 0.53 um band.
     - serious
     - As R3-1. Each cathode band is 2 um of Metal1 with two via rows on its whole length up to a TopMetal1 strap, and the core bridges each strap to the next anode bus on TopMetal1.
     - The current check (``w1``, ``w2``, ``dp3_vdd``). Result: 132 cuts at Via2 to Via4, 64 TopVia1 cuts and 3.30 um of TopMetal1 on each.
   * - R3-4
     - Dn's n+ sat 2.86 um from Dp1's n-well W1 with only its own p-tap between, which left a PNPN path of 3 to 4 um (Dp1 p+, W1, substrate, Dn n+), and the string wells had no substrate tap between them.
     - serious
     - An n-well collector ring tied to VDD around Dn's p+ frame, and a p+ substrate ring tied to VSS around each string well, as the kit's ``sg13g2_DCNDiode`` and ``sg13g2_DCPDiode`` draw them.
     - DRC and LVS in ``signoff run signoff/crowbar_pad_core.toml``, and the spacing figure of the current check. Result: DRC clean and LVS matched with the rings. Dn's n+ is 1.13 um from its own collector well and 5.52 um from W1.
   * - R3-5
     - DET joins the rhigh, the MIM's top plate and inv1's gates with no diffusion, and the kit's antenna deck reports Ant.b on TopMetal1 and TopMetal2 (ratio 1690 against 200). ``signoff`` runs no antenna rules on a configuration of kind analog.
     - serious
     - A kit ``dpantenna`` from DET to VDD, in the trigger's schematic and layout alike (the ``dantenna`` card stalls the stress runs, see the failure log), and the kit's antenna deck run on the core on one thread by ``make antenna``, which CI runs and which fails on any violation or on a deck that does not run. The gap in ``signoff`` stays listed in ``signoff/pending`` as a ``tool:`` row.
     - ``make antenna``. Result: 4 violations before (Ant.b, TopMetal1 and TopMetal2), none after.
   * - R3-6
     - The string diodes' n-taps were only at the well's edge, so the centre anodes sat about 11 um from a tap, where the well resistance that the card does not see is largest.
     - minor
     - n-tap stripes between the device columns of each string well.
     - The anode-to-tap figure of the current check. Result: 11.19 um before, 2.54 um after in each string well. The wells grew to 735.46 um2 (``tests/test_wells.py``), and the swing row reads 8.07 uA at ff_hot against 8.02 uA before.
   * - R3-7
     - The model's main figure mostly re-adds the block runs it was fitted to, because at the pad at VDD the string diodes sit within 36 mV of a fitted bias. With Dp2 and Dp3 doubled it read 9.7% at tt and with Dn's depletion doubled 8.7%, both inside the 10% row. The bias sweep caught both, but nothing judged it, and Re(Y11) sat 17 to 20% above the macro's with nothing comparing it.
     - serious
     - The capacitance bench prints ``bias_error_pct``, the worse of the band at VDD and the pad sweep from 0 to 2 VDD at 6 GHz, and ``real_error_pct``, the error of Re(Y11) over the band. Rows of the project's own judge them at 5% and 20% at every corner. The fits were mended where the review found them wrong: each junction's series resistance and depletion part now come from its own junction capacitance at its operating point, the resistance is constant with bias (49.8 Ohm a string diode, 199 Ohm for Dn), Dn's fixed part follows its gate overlap with bias, the depletion law bends to twice C0 in forward bias, and the string channel is fitted once and shared by the capacitance and leakage parts. Parameters without junction physics are called effective in the docstrings.
     - ``model_bias`` and ``model_real`` in ``signoff run signoff/crowbar_pad.toml``, and ``tests/test_model_discrimination.py`` on block runs recorded at tt, ss_cold and ff_hot. Result: 0.29 to 1.32% and 0.66 to 1.02% over the four corners on the redrawn core (``make model``). The string diodes' bias read with the wrong sign, Dp2 and Dp3 doubled, Dn's depletion part doubled and the well junctions doubled each fail a judged row at all three corners. Five smaller faults pass every row and are listed as misses in the test file (among them Dn's series resistance 1.44 times too large and the channel conductance doubled).
   * - R3-8
     - The model could not be called outside its bench. Its parameters lived only as log text, the pad capacitance needed W1 and W2 from a SPICE operating point (with W1 = W2 = VDD the bias error went from 1.1% to 59%), and no unit or valid range was stated.
     - serious
     - Each model bench writes its fitted parameters, and ``make model`` gathers them into one generated parameter file a corner. ``crowbar_pad.model.load(corner)`` gives calls in SI units for the pad capacitance and admittance, the well bias, the standby and swing current, the detector time constant, the gate hold, the gate lag and the release. W1 and W2 come from the wells' own DC balance, with a reverse law for the string diodes and an n-well junction law fitted to a reverse sweep of the extracted core. An input outside the fitted range raises an error that names the range.
     - ``tests/test_model_calls.py`` against block runs copied by ``make model``. Result: W1 and W2 within 0.5 to 2.8 mV of the macro's operating point at pad biases that no junction was fitted at, the standby current within 0.3% at 0 and 55 C, which were not fitted, and out-of-range inputs and garbled parameter files refused. The swing current at ss_cold can't be compared, because the deck does not resolve 1 nA there (``signoff/pending``).
   * - R4-1
     - The 1 A metal cost 15 fF of pad capacitance. The extracted pad read 69.97 fF at ss_hot against 54.98 fF in the drawing before the stress paths were widened and 56.04 fF on the schematic. PAD to VSS went from 10.0 to 15.7 fF, PAD to W1 from 7.9 to 21.1 fF, W1 to W2 from 8.3 to 21.2 fF and VDD to W2 from 8.3 to 24.1 fF. With every coupling on PAD, W1 and W2 removed the pad reads 43.3 fF, so the wiring added 26.7 fF where it had added 13.6 fF.
     - serious
     - The pad-side and well-side metal was redrawn within the same current rule. Dn's anode strap sits 7 um from its K bus with its frame strapped on Metal1, the pad's TopVia2 array has the 48 cuts the rule needs, the string's bridges keep to the straps' height and its cathode columns carry Metal2 only where Metal1 alone is too narrow. A shared drain stack a row pair was drawn and not kept, because it doubles each drain's p+ path. Three attempts are in the failure log.
     - ``make pad_load`` writes the pad-load tables into the datasheet, and the project's goal of at most 58 fF on ``spec.pad_cap`` is judged by ``signoff run signoff/crowbar_pad.toml``. Result: 59.82, 63.55, 61.38 and 58.73 fF at tt, ss_hot, ss_cold and ff_hot, with PAD to VSS at 10.2 fF and PAD to W1 at 19.9 fF. The goal is missed by 5.55 fF and stands in ``signoff/pending``. The GDS current check passes on all 8 paths, and DRC, LVS and the antenna deck are clean.
   * - R4-2
     - The stress figures depended on the time step. With a 10 ps maximum step a tt mismatch sample rang as the ff_hot run does, and its gate hold read 0.972 against 0.99997.
     - minor
     - The bench takes its largest step as a parameter, and ``make stress_step`` runs it at 20 and 5 ps at every corner and every tt sample, and at 2.5 ps at tt. The 5 ps figures are the converged ones. The bench keeps 20 ps, because each ringing run takes about six minutes and a 5 ps step would take CI past 30 minutes. No row changes its verdict.
     - ``runs/stress_step.txt``. Result: at 5 ps every run rings, and 2.5 ps agrees with 5 ps within 0.04% at tt. At 20 ps ff_hot and ss_hot agree within 2%, while tt, its 8 samples and ss_cold read a gate hold of 0.99997 against 0.972 to 0.975 and a pad peak 0.3 to 0.6% lower. The item stands in ``signoff/pending`` (``stress_ringing``).
   * - R4-3
     - The load over the full swing was not given. The PA swings the pad from 0 to 2 VDD, where the bias curve reads about 156 fF at tt and 296 fF at ff_hot, but only the small-signal load at VDD was reported.
     - minor
     - The bench ``large_signal`` drives the extracted macro from 0 to 2 VDD through the PA's choke at 3.1, 6.85 and 10.6 GHz and takes C_eff, G_eff, the shunt loss and the second and third harmonic currents over a whole number of periods. The model predicts the same from its own laws, and a row of the project's own holds its C_eff within 10%.
     - ``tests/test_large_signal.py`` (known loads, swapped and flipped columns, broken windows and files), ``tests/test_model_large_signal.py`` and the row ``model_large_signal`` in ``signoff run signoff/crowbar_pad.toml``. Result (``make large_signal``): C_eff 58.5 to 63.9 fF at tt, ss_hot and ss_cold, close to the small-signal figure at VDD, and 74.8 to 76.0 fF at ff_hot, where the string conducts at the top of the swing, with the second harmonic at -8 to -10 dBc at ff_hot and -23 to -47 dBc elsewhere. The model is within 0.04 to 0.78%. Dn's depletion charge doubled is caught at ss_hot and ss_cold and missed at tt and ff_hot, which are listed misses.
   * - R4-4
     - The datasheet did not say what current the macro holds to 7 V. In the TLP-style records the pad passed 7 V near 40 mA in the positive-to-VSS mode, where the kit's 2 kV pair holds 7 V to about 0.6 A, and a reader saw only the 1 A figures.
     - minor
     - The sweeps take fine line amplitudes around each 7 V crossing, and ``make held_current`` interpolates the current at which the pad first reaches 7 V in every mode, for the macro and the kit pair, with and without the PA, at tt and ss_hot. The table opens the datasheet's ESD section, with the human-body-model voltage of the same peak current as an estimate.
     - ``tests/test_held_current.py`` (a known crossing, unequal curves in both orders, a curve that never reaches 7 V, failed runs between the brackets, garbled and missing records) and ``runs/held_current.txt``. Result: 29.5 to 34.2 mA in the positive modes and 198 to 264 mA in the negative modes for the macro, 577 to 1230 mA for the kit pair, every crossing bracketed within 3.4%.
   * - R4-5
     - The core had no abstract, and ``signoff`` reported that no block is handed over with a LEF.
     - minor
     - ``make lef`` writes the core's abstract with Magic, with the pins on their metals and obstructions over all other metal, and the committed copy in ``views/`` is compared with the one built from the layout.
     - ``signoff run signoff/crowbar_pad_core.toml``, checks lef and rebuilt, and ``tests/test_lef.py``. Result: both pass, 184.62 by 83.10 um with six pins.
   * - R4-6
     - The datasheet gave an earlier drawing's pad load, and stated the release, supply ramp and protection beyond the conditions they were run at.
     - minor
     - Each statement now names its conditions.
     - Figures from the results table and ``clamp_release``.
