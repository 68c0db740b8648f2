v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {crowbar_pad.sym} 0 0 0 0 {name=xesd}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=pa_out}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 60 0 0 {name=l3 sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vdd value=1.2}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=0}
