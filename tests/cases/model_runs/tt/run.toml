# copied by tests/cases/make_model_cases.py from build/sim/model_tt, the run of signoff sim signoff/crowbar_pad.toml model --corner tt --out build/sim/model_tt on the extracted core, with the wrapper's resistances from spice/crowbar_pad.spice
corner = "tt"
vdd = 1.2
temp_c = 27
r_bus = 0.5
r_vdd = 0.2
