sampling switch terminal voltages over the track window and its turn-off edge, overrange input
.include $ROOT/netlists/vtc_core.spice
* overrange input, 0.8 V peak-to-peak differential held at its peak
.param high=0.8 low=0.4 iref_typ=46.7u

vsupply vdd 0 {vdd}

* inputs through 50 ohm a side
vin1p in1p_src 0 {high}
vin1n in1n_src 0 {low}
rin1p in1p_src in1p 50
rin1n in1n_src in1n 50

* channel 1 window of phase A and the frame's boost, force and clear, 50 ps edges through 50 ohm
vtrack track_src 0 pulse(0 {vdd} 0.05n 50p 50p 1.15n 4n)
rtrack track_src track 50
vconv conv_src 0 pulse(0 {vdd} 2.7n 50p 50p 1.2n 4n)
rconv conv_src conv 50
vforce force_src 0 pulse(0 {vdd} 3.85n 50p 50p 0.1n 4n)
rforce force_src force 50
vclr clr_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.5n 4n)
rclr clr_src clr 50

* switches of both channel 1 nodes, each node with its held-off swap switch
xs1p in1p s1p track vdd 0 bootstrap_switch
xs1n in1n s1n track vdd 0 bootstrap_switch
xd1p in1n s1p 0 vdd 0 bootstrap_switch
xd1n in1p s1n 0 vdd 0 bootstrap_switch

* converter load, channel 2 nodes held at mid-scale
iref vdd iref {iref_typ * vdd / 1.2}
vrest2p s2p 0 0.85
vrest2n s2n 0 0.85
xcore s1p s1n s2p s2n conv force clr iref start stop vdd 0 vtc_core

.control
save in1p in1n s1p s1n track vdd
+ xs1p.gate xs1p.top xs1p.bottom xs1p.pgate xs1p.trkb xs1p.shield
+ xs1n.gate xs1n.top xs1n.bottom xs1n.pgate xs1n.trkb xs1n.shield
+ xd1p.gate xd1p.top xd1p.bottom xd1p.pgate xd1p.trkb xd1p.shield
+ xd1n.gate xd1n.top xd1n.bottom xd1n.pgate xd1n.trkb xd1n.shield
tran 2p 12n
set wr_singlescale
set wr_vecnames
wrdata switch.txt in1p in1n s1p s1n track vdd
+ xs1p.gate xs1p.top xs1p.bottom xs1p.pgate xs1p.trkb xs1p.shield
+ xs1n.gate xs1n.top xs1n.bottom xs1n.pgate xs1n.trkb xs1n.shield
+ xd1p.gate xd1p.top xd1p.bottom xd1p.pgate xd1p.trkb xd1p.shield
+ xd1n.gate xd1n.top xd1n.bottom xd1n.pgate xd1n.trkb xd1n.shield
rusage time
.endc
.end
