# crowbar-pad

crowbar-pad is a low-capacitance ESD protection macro for the UWB transmitter output pad of a wireless microcontroller on IHP SG13G2. It adds at most 90 fF to the pad from 3.1 to 10.6 GHz. The pad sees a string of three p+/n-well diodes to VDD and one n+/p-substrate diode to VSS. Each diode is the drain junction of a gate-off sg13_hv device, because the pad swings from 0 to twice VDD. Positive stress is carried through the string onto VDD, where an RC-triggered thin-oxide NMOS clamp takes it to VSS. The trigger sits between the rails, so it adds no load to the pad. The macro has no logic, so it has no logic bench or flow.

The crowbar-pad datasheet tells you how to place and use the macro and gives every figure with the run that made it.

```
    PAD ──┬─────────────┬──────────────────────────────────┐
          │             │                                  │
        Dn (n+/psub)   Dp1 ── W1 ── Dp2 ── W2 ── Dp3 ── VDD    PA cascode drain
          │                   ┴Dw1         ┴Dw2        ┴Dw3    (testbench only)
         VSS
    VDD ── rhigh ── DET ── inv1 ── X1 ── inv2 ── X2 ── inv3 ── GATE ── clamp ── VSS
                    cmim
                     VSS
```

## Headline rows

These are the specification's main rows. Every row is judged by `signoff run signoff/crowbar_pad.toml` on the extracted core in its wrapper, at tt, ss_hot, ss_cold and ff_hot. The measured figures, with the run that made them, are in the crowbar-pad datasheet, section "Results".

| Row | Limit |
|---|---|
| pad capacitance, 3.1 to 10.6 GHz, pad at VDD | at most 90 fF |
| insertion loss at 10.6 GHz | at most 0.3 dB |
| peak pad voltage, 1 A positive-to-VSS pulse | at most 7 V |
| clamp gate hold during the pulse | at least 0.9 of the rail |
| clamp peak current during a 10 us power-up | at most 100 uA |
| mean pad current in the 0 to 2 VDD swing at 3.1 GHz, ff_hot | at most 10 uA |
| standby current, tt and ff_hot | at most 1 uA and 50 uA |

The drawn core adds 58.7 to 63.6 fF to the pad on the extracted layout, the largest value over the band at ff_hot and at ss_hot, which misses the project's own goal of 58 fF after three recorded attempts. The positive-to-VSS stress rows are missed and recorded as out of reach, because no three-diode string inside the capacitance limit can carry 1 A at 7 V on the kit's cards. The crowbar-pad datasheet explains the bound and the three recorded attempts in section "Unmet stress rows", and the failure log records them. The stress figures are circuit-level estimates, because the device models have no snapback, self-heating or well PNP.

## Ports

| Port | Direction | Description |
|---|---|---|
| PAD | inout | transmitter output pad, DC at VDD through the PA's choke, 0 to 2 VDD at 3.1 to 10.6 GHz |
| VDD | supply | 1.08 to 1.32 V core supply, also the ESD discharge rail |
| VSS | ground | p-substrate ground |

## Running it

You need the tools that the project calls, as installed on the chip machines: xschem, Magic, KLayout, ngspice with the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`, which judges every row. Install the Python packages that `pyproject.toml` lists with

```
make packages
```

Run the tests with

```
make test
```

and the sign-off with

```
make signoff
```

Both netlist the xschem leaves into `build/`, draw the layout into `build/layout/` and write the extracted core into `build/merged/` first. `make signoff` runs `signoff run` on every configuration in `signoff/` and fails unless the last line of each is `SIGNOFF PASS` or `SIGNOFF OPEN`. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which also lists every part of the specification not built yet. After a sign-off, `make results` writes the datasheet's results table from the report of `signoff/crowbar_pad.toml`. `.ci/run` installs the packages, builds from source, runs the tests and the sign-off and prints the pending list.

While designing, run one bench at one corner with `signoff sim signoff/crowbar_pad.toml BENCH --corner tt`. Note that `--corner` also runs the eight mismatch samples of any row that has them. The design-review runs are `make dr1`, `make dr2`, `make dr3`, `make dr4`, `make dr7` and `make l2`, the string bound is `make bound` and the corner crossings are `make crossings`. The model against the extracted macro is `make model`, the clamp's release is `make clamp_release`, and the stress-level sweeps and records are `make tlp`, `make rail_stress`, `make kit_compare` and `make powerup_record`, which run outside CI. Each records what it printed in `runs/`. `make plots` draws the datasheet's pictures from those records, and `make touchstone` writes the extracted macro's one-port views into `build/views/`. `make antenna` runs the kit's antenna deck on the core, `make routes` writes the route table into the datasheet from the GDS current check, `make pad_load` writes the datasheet's pad-load tables from the extracted core (about 3 minutes), `make stress_step` runs the stress bench at three time steps into `runs/stress_step.txt` (about 40 minutes), `make stress_time` times the stress bench on the merged netlist and on Magic's own, `make held_current` writes the current held at 7 V from the TLP-style records into the datasheet, `make lef` renews the committed abstract `views/crowbar_pad_core.lef`, `make large_signal` records the load over the swing at every corner and frequency into `runs/large_signal.csv` and the datasheet, `make kit_io_current` measures the via limit on the kit's IO cell, and `make ps_attempts` reruns the three recorded stress attempts into `runs/ps_attempt_1.txt` to `runs/ps_attempt_3.txt`.

The crossings of the specification's ranges (slow and cold, ff at 85 C and 1.08 V, ff devices with wcs passives at -40 C and ss devices with bcs passives at 85 C) were run with `make crossings` on the redrawn, extracted core. Every block works there, and every row that applies there is met (`runs/crossings.txt`). The largest power-up peak, 17.0 uA, is at ff devices with wcs passives, 85 C.

## Benches

Each bench is a plain ngspice deck in `benches/` that prints its figures as `name = value`. A failed `meas` in ngspice keeps the value that its vector held before, so a stale figure can pass for a measured one. Every bench therefore presets each measured vector to a value that no run gives (1e30, or -1 for a time) and prints its figures only when every measure has changed it. The `rf`, `swing`, `tlp` and `rail_stress` benches take a `protection` parameter, 0 for the macro (the default) and 1 for the kit's pad diodes `diodevdd_2kv` and `diodevss_2kv` with the project's trigger and clamp, which serve as a reference only. The PA cascode and the idle PA that the benches hang on the pad are in `benches/pa_cascode.inc`.

The `large_signal` bench gives the load that the PA sees over its whole swing. It drives the pad from 0 to 2 VDD as the `swing` bench does, at the frequency set by its `freq` parameter (3.1, 6.85 and 10.6 GHz with `--at freq=6.85g`), and writes ten settled periods of the pad voltage and of the macro's own pad current, sampled at 100 points a period, into `large_signal.dat` in the run folder. Its post script `python3 -m crowbar_pad.large_signal_post` takes the fundamental and harmonic phasors by a DFT over the whole window and prints the effective capacitance and conductance (`ceff_ff`, `geff_us`), their loss in shunt on a matched 50 Ohm line (`shunt_loss_db`) and the second and third harmonic currents (`h2_dbc`, `h3_dbc`, and `h2_dbm`, `h3_dbm` into 50 Ohm). It refuses a window that is not a whole number of periods within 1e-4 of a period, and a negative effective capacitance, which means a flipped current or swapped columns. You can run the same measurement on a waveform of your own with `crowbar_pad.large_signal.harmonics(time_s, voltage_v, current_a, freq_hz)`, whose docstring gives the units.

## Design notes

The string diodes are gate-off sg13_hv_pmos devices, 2 fingers of 2.5 um at l 1.8 um in 40 copies, each in its own n-well. A forward-biased gate-off PMOS conducts through its channel, because the anode acts as its source. At the swing's peak (0.44 V forward per diode, ff, 85 C) this channel current sets the swing row, so l is the shortest that keeps the row 20% inside its limit. The series resistance of each diode is the card's own RJUND and RWELL (49.8 Ohm in `make model`), which follow the drawn w, l and ng, so no extra resistor is added. Dn is a gate-off sg13_hv_nmos, 0.9 um in 24 copies.

The trigger's rhigh (0.5 by 76 um) and 2 pF of MIM give a time constant of 293 ns (ff, 85 C) to 794 ns (ss, -40 C). Small MIM capacitors preset X1 high and X2 low, so the clamp gate follows VDD from a cold start. A 2 pF MIM from GATE to VSS and another from the trigger's VDD to VSS keep the gate at 0.97 of the rail or more while the rail rings during a stress. The trigger has no latch. When the supply rises from 0 V to VDD in 1 ns through 1.2 Ohm with no inductance, and that edge fires the clamp, GATE falls through half the supply for the last time 0.25 to 0.69 us after the edge (`clamp_release`, extracted core). Through a supply with bond-wire inductance the clamp fires again and again as it lets go, and the rail rings well above the thin-oxide rating before it settles. The clamp is 1600 um of sg13_lv_nmos at l 0.13 um in 160 fingers, which gives 1.3 A at Vgs 1.8 V and Vds 2.0 V at ss, 85 C on the schematic. VDD may rise above the thin-oxide rating of 1.6 V during a stress. This is a transient assumption.

The wrapper `spice/crowbar_pad.spice` holds the drawn core and what extraction can't give. The n-well junctions to the substrate (Dw1 to Dw3) use the kit's `dsub_2kv_mod` with the drawn well's area (735.46 um2) and perimeter (108.6 um), because the MOS model stops at the well and extraction gives no well junction. `tests/test_wells.py` checks these against the GDS. The pad bus from the bond pad to the core (0.5 Ohm) and the rail to the core (0.2 Ohm) are estimates. A resistor inside the core would short one drawn net in LVS, so the routes inside the core carry no resistor.

Every route and via that a stress mode's whole current crosses is drawn for 1 A for 100 ns. The rule comes from the adiabatic heating of a line at a 100 K rise (12.40 um/A on Metal1, 10.04 um/A on Metal2 to Metal5, 2.25 um/A on TopMetal1, 1.53 um/A on TopMetal2), and no cut carries more than 20.8 mA, as a Via1 cut on the pad-diode landing of the kit's analog IO pad cell does at 1 A. `crowbar_pad/current_check.py` checks every stress path on the GDS, pytest runs it on the built core, and a planted strap with one row of cuts (`tests/faults/dp3_strap_one_row.patch`) must fail it. The route table that `make routes` writes from its report, and the derivation of the rule, are in the crowbar-pad datasheet, section "Current rule".


## Layout

![core layout](doc/layout.png)

One Magic Tcl script a cell draws the layout (`layout/`), and `layout/crowbar_pad_core.tcl` places the four leaves and routes the core. Each leaf script reads its device sizes from its schematic, the rule values live in `layout/rules.tcl` and the shared shapes in `layout/shapes.tcl`. The core is 185 by 83 um (15,335 um2), with its ports PAD (TopMetal2), VDD and VSS (TopMetal1), W1 and W2 (TopMetal1) and GATE (Metal5) labelled in the top cell, beside the labels that name the ends of the stress paths.

The string diodes sit in a row above the clamp, with Dp2 flipped so that TopMetal1 bridges join each cathode strap to the next anode bus. Each string well has n-tap stripes between its device columns and a p+ substrate ring tied to VSS. Dn sits above Dp1 in its p+ frame inside an n-well collector ring tied to VDD, and the pad pin lies on a TopMetal1 plate that holds Dp1's anode bus and Dn's cathode bus, joined to it by 48 TopVia2 cuts. The VDD strip runs on TopMetal1 right of the clamp and takes Dp3's cathode, both drain buses and the trigger, and the VSS strip runs on TopMetal1 left of the clamp and takes both source buses and Dn's anode. Each clamp bus carries Metal5 and TopMetal1 over its whole length, which takes a source bus from about 0.55 to 0.19 Ohm end to end (a hand estimate from the extraction deck's sheet resistances), so the far fingers keep their gate drive. The trigger's VSS joins the clamp's lower source bus on Metal5, and its detector node carries a kit `dpantenna` to VDD. Magic writes the rhigh without its nSD and EXTBlock markers, so `layout/gds_fix.py` adds them to the GDS.

The core is extracted whole, with capacitance only, and judged on its own by `signoff/crowbar_pad_core.toml` (DRC, LVS, extraction and the pad capacitance at tt, ss_hot and ff_hot), which also checks each leaf. `signoff` runs no antenna rules there, so `make antenna` runs the kit's antenna deck on the core on one thread, and CI runs it. The locked rows in `signoff/crowbar_pad.toml` simulate Magic's netlist of the core with its parallel fingers merged (`make extracted`), because one PSP instance a finger made the stress runs too slow for CI. On the redrawn core the merged netlist gives the same figures within 1 mV and 0.001 fF, and runs `stress_ps` and `rf` at ss_hot and tt in 13 s against 250 s on Magic's own netlist (`make stress_time`, `runs/stress_ps_extracted_time.txt`). The extracted devices run with the kit's `pre_layout=0`, and Magic adds no gate-to-contact fringe back, so the extracted string diodes have less capacitance than the schematic's. A planted fault leaves out the TopVia2 array at the pad, and LVS catches it.

## Model

`crowbar_pad/model/` gives the pad capacitance and admittance against bias and frequency, the well bias, the leakage against temperature and the clamp's turn-on. Two command benches fit it to block runs of the extracted core at each corner, from the templates in `benches/model/`. The `model` bench (`crowbar_pad/cap_bench.py`) fits the junctions and the string diodes' forward parts and compares the model with the macro, and the `model_leakage` bench (`crowbar_pad/leakage_bench.py`) fits the leakage laws, the wells' DC balance and the turn-on. The string channel is fitted once (`crowbar_pad/channel_fit.py`) and shared by both. The diode terms come from the extracted core rather than the leaves, because the extracted devices run without the kit's pre-layout overlap. `make model` runs both benches at the four corners, records their output in `runs/` and writes one parameter file a corner into `crowbar_pad/model/parameters/`, which `crowbar_pad.model.load(corner)` reads. The rows that judge the model, its figures and how to call it are in the crowbar-pad datasheet, sections "Pad capacitance", "Leakage", "Clamp turn-on" and "Using the model".

The large-signal load over the swing comes from `load(corner).large_signal(freq_hz, pad_low_v, pad_high_v)` (`crowbar_pad/model/large_signal.py`). It drives the model's own network with a sine from 0 to 2 VDD by default and solves one period by harmonic balance, with each junction's charge and DC current at its instantaneous bias and the wells left floating, so their means settle on the swing's mean currents as the macro's do. It returns C_eff and G_eff of the fundamental, the shunt loss on a 50 Ohm line and the 2nd and 3rd harmonic currents. `compare(corner, freq_hz, measured_ceff_f)` in the same module gives `model_ceff_ff` and `ceff_error_pct` for a post script, and `python3 -m crowbar_pad.model.large_signal tt` prints the model's figures at the three band frequencies. Against runs of the extracted macro in the swing bench's set-up at every corner (`tests/cases/large_signal.csv`), the model's C_eff is within 0.7%.

Two planted circuit faults are judged in `signoff/crowbar_pad.toml`, each a one-hunk patch of a leaf schematic, whose size the leaf's layout script reads, then drawn and extracted again. One types Dn's finger width as 9 um for 0.9 um, which fails the pad capacitance row (167.3 to 181.1 fF over the corners) and, in a scratch copy run with `signoff sim` at ss_hot, moved the model's pad capacitance from 69.9 to 180.8 fF. The other types the detector resistor 5 um wide for 0.5 um, which cuts the detector's time constant tenfold and fails the clamp gate hold.

## Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: `diode_p`, `diode_n`, `trigger`, `clamp`, and the macro's symbol `crowbar_pad.sym` for a PA designer's testbench |
| `spice/` | the core (`crowbar_pad_core.spice`), hand-written above the leaves, and its wrapper (`crowbar_pad.spice`) with the n-well junctions and the outer resistances |
| `layout/` | Magic Tcl scripts, one a cell and one for the core, with the shared rule values (`rules.tcl`) and shapes (`shapes.tcl`), the rhigh marker fix, the antenna run, the stress path tables for the current check and the layout picture script |
| `benches/` | ngspice testbenches, one a figure group, the PA cascode and idle PA (`pa_cascode.inc`), the kit's pad-diode reference (`kit_pad.inc`), the crossing corners, the stress attempts' patches (`benches/attempts/`), the templates of the model benches' block decks (`benches/model/*.sp.in`) and the stress-level sweeps (`benches/sweeps.toml`) |
| `crowbar_pad/` | Python: the pad admittance measurement (`rf.py`) and its post script, the large-signal load and harmonic measurement (`large_signal.py`) and its post script, the finger merge of the extracted netlist, the model (`model/`), its capacitance bench (`cap_bench.py`), its leakage and turn-on bench (`leakage_bench.py`) and their shared ngspice helpers (`spice_bench.py`), the sweep records (`records.py`), the datasheet plots (`plots.py`) and results table (`results_table.py`), the current rule (`current_rule.py`), the GDS current check (`current_check.py`) and its route table writer (`route_table.py`), and the pad-load tables (`pad_load.py`, with Magic's coupling rules in `cap_rules.py`) |
| `tests/` | pytest tests, with their input files in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `runs/` | recorded output of the design-review runs, the stress bound, the stress attempts, the kit IO cell's via measurement, the crossings, the timing of the extracted runs, the model and the stress-level sweeps |
| `doc/` | the datasheet and its pictures (made by `make plots`), the design review table and the failure log |
