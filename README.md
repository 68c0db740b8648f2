# crowbar-pad

crowbar-pad is a low-capacitance ESD protection macro for the UWB transmitter output pad of a wireless microcontroller on IHP SG13G2. It adds at most 90 fF to the pad from 3.1 to 10.6 GHz. The pad sees a string of three p+/n-well diodes to VDD and one n+/p-substrate diode to VSS. Each diode is the drain junction of a gate-off sg13_hv device, because the pad swings from 0 to twice VDD. Positive stress is carried through the string onto VDD, where an RC-triggered thin-oxide NMOS clamp takes it to VSS. The trigger sits between the rails, so it adds no load to the pad.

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

| Port | Direction | Description |
|---|---|---|
| PAD | inout | transmitter output pad, DC at VDD through the PA's choke, 0 to 2 VDD at 3.1 to 10.6 GHz |
| VDD | supply | 1.08 to 1.32 V core supply, also the ESD discharge rail |
| VSS | ground | p-substrate ground |

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff run signoff/crowbar_pad.toml` on the commit that added this table. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). The stress figures are circuit-level estimates, because the device models have no snapback, self-heating or well PNP.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| pad capacitance, 3.1 to 10.6 GHz | at most 90 fF | 67.3 fF (61.4 to 67.3) | ss_hot | met |
| insertion loss at 10.6 GHz | at most 0.3 dB | 0.118 dB | ss_hot | met |
| peak pad voltage, positive-to-VSS, 1 A | at most 7 V | 27.9 V | ss_hot | missed |
| the same at typical | at most 7 V | 27.2 V | tt | missed |
| the same at every corner | at most 7 V | not judged | | open |
| clamp gate hold | at least 0.9 | not judged | | open |
| clamp gate hold, 8 mismatch samples | at least 0.9 | 0.903 | tt | met |
| power-up clamp peak, fast corner | at most 100 uA | 11.4 uA | ff_hot, 85 C | met |
| power-up clamp peak, every corner | at most 100 uA | 11.4 uA | ff_hot | met |
| mean pad current in the 3.1 GHz swing | at most 10 uA | 5.44 uA | ff_hot | met |
| standby current, typical | at most 1 uA | 0.109 uA | tt | met |
| standby current, fast | at most 50 uA | 6.51 uA | ff_hot | met |
| model against transistors | at most 10% | no model yet | | open |

Two rows are not judged by the sign-off. Their stress bench leaves VDD unpowered, as the specification requires, and the sign-off stops a row that runs at several supply voltages with a deck that never uses the corner's supply unless the row's reason says so. The rows are locked, so the reason can't be added here. Run at one corner at a time (`signoff sim signoff/crowbar_pad.toml stress_ps --corner C`), the clamp gate hold reads 0.904 at tt, 0.920 at ss_hot and 0.918 at ss_cold, and misses at ff_hot with 0.891.

The string can't carry the 1 A positive-to-VSS pulse at 7 V inside the capacitance limit (design review DR1), and the diode length needed for the swing row makes it worse. In `stress_ps` at tt the clamp fires and carries the 88 mA that the string delivers to VDD, which stays below 1 V. Averaged from 12 to 30 ns, the PA cascode carries about half of the pulse, and the n-well junction under the first string diode, which breaks down near 10.7 V, carries most of the rest. The PA's drain then sits near 20 V, where its avalanche current forward-biases its own source junction through the card's bulk resistance. The pad and the PA relax at about 5 GHz, so the PA's printed peak current exceeds what the 50 Ohm line can deliver. Both are recorded in `doc/failures.md` and listed in `signoff/pending`.

## Running it

You need the tools that the project calls, as installed on the chip machines: xschem, ngspice with the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`, which judges every row. The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest (`python3 -m pip install numpy scipy scikit-rf matplotlib pytest`).

Run the tests with

```
make test
```

and the sign-off with

```
make signoff
```

Both netlist the xschem leaves into `build/` first. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which also lists every part of the specification not built yet. `.ci/run` installs the packages, builds from source, runs both and prints the pending list.

While designing, run one bench at one corner with `signoff sim signoff/crowbar_pad.toml BENCH --corner tt`. The design-review runs are `make dr1`, `make dr2`, `make dr3`, `make dr4` and `make dr7`, and each records what it printed in `runs/`.

## Design notes

The string diodes are gate-off sg13_hv_pmos devices, 2 fingers of 2.5 um at l 2.4 um in 40 copies, each in its own n-well. A forward-biased gate-off PMOS conducts through its channel, because the anode acts as its source. At the swing's peak (0.44 V forward per diode, ff, 85 C) this channel current sets the swing row, so l is 2.4 um rather than the kit minimum. The series resistance of each diode is the card's own RJUND and RWELL, which follow the drawn w, l and ng, so no extra resistor is added. Dn is a gate-off sg13_hv_nmos, 0.9 um in 24 copies.

The trigger's rhigh (0.5 by 76 um) and 2 pF of MIM give a time constant of 294 ns (ff, 85 C) to 795 ns (ss, -40 C). Small MIM capacitors preset X1 high and X2 low, so the clamp gate follows VDD from a cold start. The clamp is 1600 um of sg13_lv_nmos at l 0.13 um in 160 fingers, which gives 1.3 A at Vgs 1.8 V and Vds 2.0 V at ss, 85 C. VDD may rise above the thin-oxide rating of 1.6 V during a stress. This is a transient assumption.

Each diode's junction area and perimeter are given explicitly in the schematic. The n-well junctions to the substrate (Dw1 to Dw3) use the kit's `dsub_2kv_mod` with the planned well's area and perimeter, because the MOS model stops at the well and extraction gives no well junction. The pad bus, the well links and the rail carry estimated resistance and capacitance.

## Layout

No cell is drawn yet. The binding rows hold after extraction, so the layout will draw one core that holds every device and route, with the well links W1 and W2 as ports, and extract it whole. The n-well junctions (Dw1 to Dw3) and the metal resistances, which extraction can't give, will sit in a wrapper that the schematic and the extracted runs share. Every row is then judged on the extracted core in a configuration of kind analog. Judging only the leaves would leave the pad bus and the well links as estimates, and extracting the whole macro without the wrapper would drop the well capacitance and the rail resistance.

## Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: `diode_p`, `diode_n`, `trigger`, `clamp` |
| `spice/crowbar_pad.spice` | the macro, hand-written above the leaves, with the n-well junctions and estimated wiring |
| `benches/` | ngspice testbenches, one a figure group, and the PA cascode load |
| `crowbar_pad/` | Python: the pad admittance measurement (`rf.py`) and its post script |
| `tests/` | pytest tests, with their input files in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `runs/` | recorded output of the design-review runs |
| `doc/` | the design review table and the failure log |
