results table case, a tracked input of the run
v1 a 0 dc {vdd}
r1 a 0 1k
.end
