v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate-off hv PMOS used as a p+/n-well diode.
Gate, source and bulk sit on the n-well (K).} -260 -150 0 0 0.3 0.3 {}
T {80 single-finger copies: IMAX counts per copy,
so 80 keep the linear term small at 1 A.
l at the kit minimum for the least RJUND.
ad and pd explicit: one 0.34 um drain strip a finger.} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=80
model=sg13_hv_pmos
spiceprefix=X
ad=0.34p
pd=1.68u
as=0.34p
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
}
C {devices/iopin.sym} -120 -80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -120 -40 0 0 {name=p2 lab=K}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=K}
