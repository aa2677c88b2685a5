.subckt vtc_core s1p s1n s2p s2n conv force clr iref start stop vdd vss

xarray s1p s1n s2p s2n boost boost_b gate_1p gate_1n gate_2p gate_2n en_1p en_1n en_2p en_2n
+ dump_1p dump_1n dump_2p dump_2n hit_1p hit_1n hit_2p hit_2n vdd vss vtc_array
xcontrol conv force clr iref start stop boost boost_b gate_1p gate_1n gate_2p gate_2n
+ en_1p en_1n en_2p en_2n dump_1p dump_1n dump_2p dump_2n hit_1p hit_1n hit_2p hit_2n vdd vss vtc_control

.ends vtc_core
