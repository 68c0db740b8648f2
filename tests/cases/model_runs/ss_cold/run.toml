# copied by tests/cases/make_model_cases.py from build/sim/model_ss_cold, the run of signoff sim signoff/crowbar_pad.toml model --corner ss_cold --out build/sim/model_ss_cold on the extracted core, with the wrapper's resistances from spice/crowbar_pad.spice
corner = "ss_cold"
vdd = 1.08
temp_c = -40
r_bus = 0.5
r_vdd = 0.2
