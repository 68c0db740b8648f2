known pad loads, one-port S-parameters at PAD
.include cells.spice

* W1 and GATE float but for a DC path, as in the extracted core
vport pad 0 dc 0 ac 1 portnum 1 z0 50
vsup vdd 0 dc 0
xcore pad vdd 0 w1 w2 gate crowbar_pad_core
rw1 w1 0 1e12
rgate gate 0 1e12

* ngspice's sp analysis refuses a single port
vidle idle 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 3 3.1e9 10.6e9
echo "! known pad loads, S11 from ngspice sp" > pad.s1p
echo "# Hz S RI R 50" >> pad.s1p
set wr_singlescale
set appendwrite
wrdata pad.s1p S_1_1
.endc
.end
