crowbar-pad string diode admittances of the extracted core in forward
.include @HEADER@
.include @NETLIST@

* One core a string diode. Its anode is raised to the forward bias and its
* cathode carries the AC drive, so the source on the anode reads the diode
* and the wiring between the same two nodes. Every other node is held at
* 0 V with no drive, so the other junctions carry no AC current into it.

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

.control
set wr_singlescale
set appendwrite

foreach bias @BIASES@
  * raise each anode
  alter v1_pad dc = $bias
  alter v2_w1 dc = $bias
  alter v3_w2 dc = $bias

  * read each diode at a low frequency, then at the band centre
  ac lin 1 @LOW_HZ@ @LOW_HZ@
  let bias_v = 0 * frequency + $bias
  wrdata cap_forward.txt bias_v i(v1_pad) i(v2_w1) i(v3_w2)
  ac lin 1 @SPLIT_HZ@ @SPLIT_HZ@
  let bias_v = 0 * frequency + $bias
  wrdata cap_forward.txt bias_v i(v1_pad) i(v2_w1) i(v3_w2)
end
.endc
.end
