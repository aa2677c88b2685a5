threshold: static switching point of each detector of the drawn array, boost held at vdd
vsupply vdd 0 {vdd}
vboost boost 0 {vdd}

* one sweep drives all four held nodes
vprobe probe 0 0.5
vs1p s1p probe 0
vs1n s1n probe 0
vs2p s2p probe 0
vs2n s2n probe 0

* sources, cascodes and dumps off
xarray s1p s1n s2p s2n boost 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 hit_1p hit_1n hit_2p hit_2n vdd 0 vtc_array

.control
dc vprobe 0.2 0.9 1m
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(s1p) v(s1n) v(s2p) v(s2n) v(hit_1p) v(hit_1n) v(hit_2p) v(hit_2n)
.endc
.end
