v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate-off hv NMOS used as an n+/p-substrate diode.
Gate, source and bulk sit on VSS (A).} -260 -150 0 0 0.3 0.3 {}
T {l 0.45 um, the kit minimum for the hv NMOS, for the least RJUND.
24 single-finger copies of 0.9 um (21.6 um) fill the 15 fF
budget at 1.08 V reverse, ss, 85 C, gate overlap included.
Two fingers sharing a drain give the same R C, because the
NMOS card doubles RWELL with ng, so one finger is kept.
ad, pd: one 0.34 um drain strip a finger, whole perimeter.} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=0.9u
ng=1
m=24
model=sg13_hv_nmos
spiceprefix=X
ad=0.306p
pd=2.48u
as=0.306p
ps=2.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
}
C {devices/iopin.sym} -120 -80 0 0 {name=p1 lab=K}
C {devices/iopin.sym} -120 -40 0 0 {name=p2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=A}
