* PA cascode on the pad

* The gate is biased from VDD through a kit resistor, as on the product.
* The stress benches tie SRC to VSS, so that any current that the stressed
* rail lets the device carry is printed as PA current, not as protection.
.subckt pa_cascode PAD VDD VSS SRC
xrbias VDD PAG VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
xmcas PAD PAG SRC VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=1
.ends pa_cascode

* idle PA, common-source device held off
.subckt pa_idle PAD VDD VSS
xcascode PAD VDD VSS SRC pa_cascode
xmcs SRC VSS VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=1
.ends pa_idle
