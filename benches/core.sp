core: held-node window of the drawn array alone, its controls from bench sources
* full-scale inputs: 1p and 2n at the highest held input, 1n and 2p at the lowest,
* so every detector and both cascades see one extreme
.param high=0.725 low=0.475
* the probes are open in the transient; the sweep after it closes them and holds the boost at vdd
* to read each detector's static threshold, because a detector lags a ramping node by 50 to 100 mV.
* Its boost source is stiff there: through 50 ohm the four detectors' crowbar current would pull
* the boost, and so the thresholds, down by up to 30 mV
.param probe_r=1e15 boost_held=0 boost_r=50

* the corners of core.limits.toml are told apart by their supply: 1.08 V slow_cold, 1.2 V tt,
* 1.32 V fast_hot
.func corner(tt, slow_cold, fast_hot) {vdd < 1.14 ? slow_cold : vdd > 1.26 ? fast_hot : tt}

* the design's reference current with the servo locked (lock deck of the notch bench with
* vtc_control's reference device as the load of ivtc_a, 150 to 190 ns)
.param ref_current={corner(63.1u, 61.0u, 60.8u)}

* edges of vtc_control driving the drawn array at that current with these inputs, each from its
* half-vdd crossing after the boost's: boost_b falls a gate before the boost; channel 1's enables
* rise with it and fall after their own node's armed crossing; channel 2's dumps rise with it and
* fall at channel 1's armed crossing of the same polarity, where channel 2's enables rise; these
* fall at START and STOP; channel 1's dumps stay low. At tt the whole circuit's timing run puts
* channel 1's crossings and armed crossings within 10 ps of these times.
* The boost's source crosses half vdd at boost_at and the array's boost pin 18 ps later, behind
* 50 ohm and about 0.5 pF, so the other edges are placed from the pin
.param boost_at=2.75n boost_pin={boost_at + 18p}
.param boost_b_off={corner(-25p, -39p, -18p)}
.param en_1_on={corner(29p, 44p, 21p)} dump_2_on={corner(32p, 50p, 23p)}
.param en_1p_off={corner(531p, 835p, 403p)} en_1n_off={corner(396p, 674p, 275p)}
.param dump_2p_off={corner(404p, 631p, 306p)} dump_2n_off={corner(269p, 470p, 179p)}
.param en_2p_on={corner(418p, 657p, 307p)} en_2n_on={corner(282p, 496p, 178p)}
.param en_2_off={corner(829p, 1341p, 619p)}
* the sampling switches open here
.param hold_at=1.2n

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

* sampling: each node's switch is the kit nmos of bootstrap_switch, its gate at the input plus vdd
* until hold_at, as a bootstrapped gate is, so the nodes start from the inputs with the switch's
* pedestal; the swapped switch of every node is held off, as in the design. The sweep opens them all
vtrk_1p trk_1p_src 0 pwl(0 {(vdd + high) * (1 - boost_held)} {hold_at - 25p} {(vdd + high) * (1 - boost_held)} {hold_at + 25p} 0)
vtrk_1n trk_1n_src 0 pwl(0 {(vdd + low) * (1 - boost_held)} {hold_at - 25p} {(vdd + low) * (1 - boost_held)} {hold_at + 25p} 0)
vtrk_2p trk_2p_src 0 pwl(0 {(vdd + low) * (1 - boost_held)} {hold_at - 25p} {(vdd + low) * (1 - boost_held)} {hold_at + 25p} 0)
vtrk_2n trk_2n_src 0 pwl(0 {(vdd + high) * (1 - boost_held)} {hold_at - 25p} {(vdd + high) * (1 - boost_held)} {hold_at + 25p} 0)
rtrk_1p trk_1p_src trk_1p 50
rtrk_1n trk_1n_src trk_1n 50
rtrk_2p trk_2p_src trk_2p 50
rtrk_2n trk_2n_src trk_2n 50
xs1p in1p trk_1p s1p 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs1n in1n trk_1n s1n 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2p in2p trk_2p s2p 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2n in2n trk_2n s2n 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xx1p in1n 0 s1p 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xx1n in1p 0 s1n 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xx2p in2n 0 s2p 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xx2n in2p 0 s2n 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* boost and boost_b, through 50 ohm with 50 ps edges; the sweep holds the boost high
vboost boost_src 0 pwl(0 {vdd * boost_held} {boost_at - 25p} {vdd * boost_held} {boost_at + 25p} {vdd})
rboost boost_src boost {boost_r}
vboost_b boost_b_src 0 pwl(0 {vdd * (1 - boost_held)} {boost_pin + boost_b_off - 25p} {vdd * (1 - boost_held)}
+ {boost_pin + boost_b_off + 25p} 0)
rboost_b boost_b_src boost_b 50

* enables and dumps, through 50 ohm with 50 ps edges, all low in the sweep
ven_1p en_1p_src 0 pwl(0 0 {boost_pin + en_1_on - 25p} 0 {boost_pin + en_1_on + 25p} {vdd}
+ {boost_pin + en_1p_off - 25p} {vdd} {boost_pin + en_1p_off + 25p} 0)
ven_1n en_1n_src 0 pwl(0 0 {boost_pin + en_1_on - 25p} 0 {boost_pin + en_1_on + 25p} {vdd}
+ {boost_pin + en_1n_off - 25p} {vdd} {boost_pin + en_1n_off + 25p} 0)
ven_2p en_2p_src 0 pwl(0 0 {boost_pin + en_2p_on - 25p} 0 {boost_pin + en_2p_on + 25p} {vdd}
+ {boost_pin + en_2_off - 25p} {vdd} {boost_pin + en_2_off + 25p} 0)
ven_2n en_2n_src 0 pwl(0 0 {boost_pin + en_2n_on - 25p} 0 {boost_pin + en_2n_on + 25p} {vdd}
+ {boost_pin + en_2_off - 25p} {vdd} {boost_pin + en_2_off + 25p} 0)
vdump_1p dump_1p_src 0 0
vdump_1n dump_1n_src 0 0
vdump_2p dump_2p_src 0 pwl(0 0 {boost_pin + dump_2_on - 25p} 0 {boost_pin + dump_2_on + 25p} {vdd}
+ {boost_pin + dump_2p_off - 25p} {vdd} {boost_pin + dump_2p_off + 25p} 0)
vdump_2n dump_2n_src 0 pwl(0 0 {boost_pin + dump_2_on - 25p} 0 {boost_pin + dump_2_on + 25p} {vdd}
+ {boost_pin + dump_2n_off - 25p} {vdd} {boost_pin + dump_2n_off + 25p} 0)
ren_1p en_1p_src en_1p 50
ren_1n en_1n_src en_1n 50
ren_2p en_2p_src en_2p 50
ren_2n en_2n_src en_2n 50
rdump_1p dump_1p_src dump_1p 50
rdump_1n dump_1n_src dump_1n 50
rdump_2p dump_2p_src dump_2p 50
rdump_2n dump_2n_src dump_2n 50

* gate bias: a bench copy of vtc_control's reference device, with its rsil and decoupling, fed
* with the design's reference current and buffered onto every gate through 50 ohm. The design's
* gate filters let each source's turn-on kick its gate up by 23 to 42 mV, which the stiff gates
* here do not, so the ramps run 4 to 12 % slower; the peaks that set the two rows at their
* corners, 2p's at slow_cold and 2n's at fast_hot, come before those nodes ramp
vref_sense vdd ref_src 0
iref ref_src ref {ref_current}
xref ref ref ref_deg 0 sg13_lv_nmos w=1.6u l=0.25u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xref_deg ref_deg 0 0 rsil w=1u l=621u
xref_cap ref 0 cap_cmim w=18u l=18u
egate gate_src 0 ref 0 1
rgate_1p gate_src gate_1p 50
rgate_1n gate_src gate_1n 50
rgate_2p gate_src gate_2p 50
rgate_2n gate_src gate_2n 50

* threshold probes
vprobe probe 0 0
rprobe_1p s1p probe {probe_r}
rprobe_1n s1n probe {probe_r}
rprobe_2p s2p probe {probe_r}
rprobe_2n s2n probe {probe_r}

xarray s1p s1n s2p s2n boost boost_b gate_1p gate_1n gate_2p gate_2n en_1p en_1n en_2p en_2n
+ dump_1p dump_1n dump_2p dump_2n hit_1p hit_1n hit_2p hit_2n vdd 0 vtc_array

.save v(s1p) v(s1n) v(s2p) v(s2n) v(boost) v(hit_1p) v(hit_1n) v(hit_2p) v(hit_2n) v(gate_1p) i(vref_sense)
.tran 2p 5.5n
.control
run
meas tran reference find i(vref_sense) at=2.5n
meas tran gate_bias find v(gate_1p) at=2.5n
let reference_ua = reference * 1e6
let gate_bias_mv = gate_bias * 1e3
echo "reference_ua = $&reference_ua"
echo "gate_bias_mv = $&gate_bias_mv"
set wr_singlescale
set wr_vecnames
wrdata core.txt v(s1p) v(s1n) v(s2p) v(s2n) v(boost) v(hit_1p) v(hit_1n) v(hit_2p) v(hit_2n)
alterparam probe_r=1
alterparam boost_held=1
alterparam boost_r=1m
reset
dc vprobe 0.2 0.9 2m
wrdata core_dc.txt v(s1p) v(s1n) v(s2p) v(s2n) v(boost) v(hit_1p) v(hit_1n) v(hit_2p) v(hit_2n)
rusage time
.endc
.end
