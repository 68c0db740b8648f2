v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path crowbar_pad.sym]]/../spice/crowbar_pad.spice]
.include [file normalize [file dirname [abs_sym_path crowbar_pad.sym]]/../build/merged/crowbar_pad_core.spice])"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PAD dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {PAD} -55 -6 0 0 0.2 0.2 {}
T {VDD} 4 -36 0 0 0.2 0.2 {}
T {VSS} 4 26 0 0 0.2 0.2 {}
T {@symname} -25 -16 0 0 0.25 0.25 {}
T {@name} 62 -56 0 0 0.2 0.2 {}
