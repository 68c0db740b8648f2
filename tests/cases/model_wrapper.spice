* wrapper for tests/test_model.py, with values unlike the macro's
.subckt crowbar_pad PAD VDD VSS
Rbus PAD PADC 0.7
Rvdd VDD VDDC 300m
Xcore PADC VDDC VSS W1 W2 GATE crowbar_pad_core
.param well_area=100 well_perim=40
Dw1 VSS W1 dsub_2kv_mod area={well_area} pj={well_perim}
Dw2 VSS W2 dsub_2kv_mod area={well_area} pj={well_perim}
Dw3 VSS VDDC dsub_2kv_mod area={well_area} pj={well_perim}
.ends crowbar_pad
