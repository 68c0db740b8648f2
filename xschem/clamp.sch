v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail clamp: thin-oxide NMOS finger array.} -260 -150 0 0 0.3 0.3 {}
T {1600 um in 160 fingers of 10 um: 1.30 A
at Vgs 1.8 V, Vds 2.0 V, ss, 85 C, against 1.2 A needed.
Minimum l for the most current per width.
Off-state leakage 0.10 uA at tt, 27 C, 1.2 V
and 6 uA at ff, 85 C, 1.32 V.} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1600u
ng=160
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} -120 -100 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -120 -70 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -120 -40 0 0 {name=p3 lab=S}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=S}
