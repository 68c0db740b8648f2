* PA cascode output device on the pad

* The gate is biased from VDD through a kit resistor, as on the product.
* SRC is the cascode's source. The stress benches tie it to VSS, so that any
* current the stressed rail lets the device carry shows up in pa_peak_ma
* instead of passing for protection.
.subckt pa_cascode PAD VDD VSS SRC
xrbias VDD PAG VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
xmcas PAD PAG SRC VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=1
.ends pa_cascode
