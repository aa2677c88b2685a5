core: held-node window of the drawn array, sampled through the bootstrap switches
* full-scale inputs: 1p and 2n at the highest held input, 1n and 2p at the lowest,
* so every detector and both cascades see one extreme
.param high=0.725 low=0.475
* source-gate voltage of the servo's output device for about 41.5 uA at tt
.param ref_vsg=0.67
* the probes are open in the transient; the sweep after it closes them and holds the boost high
* to read each detector's static threshold, because a detector lags a ramping node by 50 to 100 mV
.param probe_r=1e15 boost_held=0

vsupply vdd 0 {vdd}

* inputs through 50 ohm a side
vin1p in1p_src 0 {high}
vin1n in1n_src 0 {low}
vin2p in2p_src 0 {low}
vin2n in2n_src 0 {high}
rin1p in1p_src in1p 50
rin1n in1n_src in1n 50
rin2p in2p_src in2p 50
rin2n in2n_src in2n 50

* track window, boost and clear, 50 ps edges through 50 ohm; the overrange force is held off
* so that every node reaches its detector at every corner
vtrack track_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 100n)
rtrack track_src track 50
vconv conv_src 0 pulse({vdd * boost_held} {vdd} 2.7n 50p 50p 3n 100n)
rconv conv_src conv 50
vforce force_src 0 0
rforce force_src force 50
vclear clear_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rclear clear_src clear 50

* sampling switches; the swapped pair of every node is held off, as in the design
xs1p in1p s1p track vdd 0 bootstrap_switch
xs1n in1n s1n track vdd 0 bootstrap_switch
xs2p in2p s2p track vdd 0 bootstrap_switch
xs2n in2n s2n track vdd 0 bootstrap_switch
xx1p in1n s1p 0 vdd 0 bootstrap_switch
xx1n in1p s1n 0 vdd 0 bootstrap_switch
xx2p in2n s2p 0 vdd 0 bootstrap_switch
xx2n in2p s2n 0 vdd 0 bootstrap_switch

* reference current from a copy of the servo's output device
vref_gate vdd ref_gate {ref_vsg}
xref_source ref_drain ref_gate vdd vdd sg13_lv_pmos w=5.7u l=0.5u as=1.938p ad=1.938p ps=12.08u pd=12.08u
vref_sense ref_drain iref 0

* threshold probes
vprobe probe 0 0
rprobe_1p s1p probe {probe_r}
rprobe_1n s1n probe {probe_r}
rprobe_2p s2p probe {probe_r}
rprobe_2n s2n probe {probe_r}

xarray s1p s1n s2p s2n boost gate_1p gate_1n gate_2p gate_2n en_1p en_1n en_2p en_2n
+ dump_1p dump_1n dump_2p dump_2n vdd 0 vtc_array
xcontrol s1p s1n s2p s2n conv force clear iref start stop boost gate_1p gate_1n gate_2p gate_2n
+ en_1p en_1n en_2p en_2n dump_1p dump_1n dump_2p dump_2n vdd 0 vtc_control
cstart start 0 100f
cstop stop 0 100f

.save v(s1p) v(s1n) v(s2p) v(s2n) v(boost) v(xcontrol.hit_1p) v(xcontrol.hit_1n) v(xcontrol.hit_2p)
+ v(xcontrol.hit_2n) i(vref_sense)
.tran 2p 5.5n
.control
run
meas tran reference find i(vref_sense) at=2.5n
let reference_ua = reference * 1e6
echo "reference_ua = $&reference_ua"
set wr_singlescale
set wr_vecnames
wrdata core.txt v(s1p) v(s1n) v(s2p) v(s2n) v(boost) v(xcontrol.hit_1p) v(xcontrol.hit_1n) v(xcontrol.hit_2p) v(xcontrol.hit_2n)
alterparam probe_r=1
alterparam boost_held=1
reset
dc vprobe 0.2 0.9 2m
wrdata core_dc.txt v(s1p) v(s1n) v(s2p) v(s2n) v(boost) v(xcontrol.hit_1p) v(xcontrol.hit_1n) v(xcontrol.hit_2p) v(xcontrol.hit_2n)
.endc
.end
