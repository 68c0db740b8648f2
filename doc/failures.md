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
