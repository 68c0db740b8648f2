# copied by tests/cases/make_model_cases.py from build/sim/model_ff_hot, the run of signoff sim signoff/crowbar_pad.toml model --corner ff_hot --out build/sim/model_ff_hot on the extracted core, with the wrapper's resistances from spice/crowbar_pad.spice
corner = "ff_hot"
vdd = 1.32
temp_c = 85
r_bus = 0.5
r_vdd = 0.2
