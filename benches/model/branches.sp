crowbar-pad junction admittances of the extracted core and of one n-well
.include @HEADER@
.include @NETLIST@

* One core a junction. The core's nodes run VSS, PAD, W1, W2, VDD, one
* junction between each neighbouring pair, and every node above the junction
* under test is raised to the bias, so that it alone is biased. The node just
* above it carries the AC drive and the source on the node below reads the
* junction's current, with the wiring that couples the same two nodes. The
* sources on the other nodes read the wiring alone.

* Dn, PAD to VSS
vn_vss n_vss 0 dc 0
vn_pad n_pad 0 dc 0 ac 1
vn_w1 n_w1 0 dc 0
vn_w2 n_w2 0 dc 0
vn_vdd n_vdd 0 dc 0
xn n_pad n_vdd n_vss n_w1 n_w2 n_gate crowbar_pad_core

* Dp1, PAD to W1
v1_vss p1_vss 0 dc 0
v1_pad p1_pad 0 dc 0
v1_w1 p1_w1 0 dc 0 ac 1
v1_w2 p1_w2 0 dc 0
v1_vdd p1_vdd 0 dc 0
x1 p1_pad p1_vdd p1_vss p1_w1 p1_w2 p1_gate crowbar_pad_core

* Dp2, W1 to W2
v2_vss p2_vss 0 dc 0
v2_pad p2_pad 0 dc 0
v2_w1 p2_w1 0 dc 0
v2_w2 p2_w2 0 dc 0 ac 1
v2_vdd p2_vdd 0 dc 0
x2 p2_pad p2_vdd p2_vss p2_w1 p2_w2 p2_gate crowbar_pad_core

* Dp3, W2 to VDD
v3_vss p3_vss 0 dc 0
v3_pad p3_pad 0 dc 0
v3_w1 p3_w1 0 dc 0
v3_w2 p3_w2 0 dc 0
v3_vdd p3_vdd 0 dc 0 ac 1
x3 p3_pad p3_vdd p3_vss p3_w1 p3_w2 p3_gate crowbar_pad_core

* n-well to substrate, as the wrapper draws it
vw_sub w_sub 0 dc 0
vw_well w_well 0 dc 0 ac 1
dwell w_sub w_well @WELL_MODEL@ area=@WELL_AREA@ pj=@WELL_PERIM@

.control
set wr_singlescale
set appendwrite

foreach bias @BIASES@
  * raise every node above each junction
  alter vn_pad dc = $bias
  alter vn_w1 dc = $bias
  alter vn_w2 dc = $bias
  alter vn_vdd dc = $bias
  alter v1_w1 dc = $bias
  alter v1_w2 dc = $bias
  alter v1_vdd dc = $bias
  alter v2_w2 dc = $bias
  alter v2_vdd dc = $bias
  alter v3_vdd dc = $bias
  alter vw_well dc = $bias

  * read each junction at a low frequency, then at the band centre
  ac lin 1 @LOW_HZ@ @LOW_HZ@
  let bias_v = 0 * frequency + $bias
  wrdata branches.txt bias_v i(vn_vss) i(v1_pad) i(v2_w1) i(v3_w2) i(vw_sub) i(vn_w2) i(vn_vdd) i(v1_vdd) i(v1_vss) i(v2_vss)
  ac lin 1 @SPLIT_HZ@ @SPLIT_HZ@
  let bias_v = 0 * frequency + $bias
  wrdata branches.txt bias_v i(vn_vss) i(v1_pad) i(v2_w1) i(v3_w2) i(vw_sub) i(vn_w2) i(vn_vdd) i(v1_vdd) i(v1_vss) i(v2_vss)
end
.endc
.end
