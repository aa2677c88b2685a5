whole notch on transistors, started locked and past the sequencer's hold-off
.param vctl=0.6 code=15 mode=1 duty=0.5 stop=300n
.param ripple=0.03 ripple_hz=96meg dc1=0 dc2=0 tau=0
.param freqa=100meg freqb=20meg amp1a=0 amp1b=0 amp2a=0 amp2b=0

* supply with ripple through 1 ohm and 1 nH
vsupply supply_src 0 dc {vdd} sin({vdd} {ripple} {ripple_hz} 0 0 0)
rsupply supply_src supply_mid 1
lsupply supply_mid vdd 1n

* clock through 50 ohm, 50 ps edges
vclock clk_src 0 pulse(0 {vdd} 0.5n 50p 50p {2n*duty - 50p} 2n)
rclock clk_src clk 50

vreset rst_n 0 {vdd}
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * floor(code / 8)}
vmode mode 0 {vdd * mode}

* channel 1 on 0.6 V common mode through 50 ohm a side; amp is differential peak-to-peak,
* dc the differential offset
vin1pa in1p_a 0 sin({0.6 + dc1 / 2} {amp1a / 4} {freqa} 0 0 0)
vin1pb in1p_b in1p_a sin(0 {amp1b / 4} {freqb} 0 0 0)
vin1na in1n_a 0 sin({0.6 - dc1 / 2} {-amp1a / 4} {freqa} 0 0 0)
vin1nb in1n_b in1n_a sin(0 {-amp1b / 4} {freqb} 0 0 0)
rin1p in1p_b in1p 50
rin1n in1n_b in1n 50

* channel 2, arriving tau later
vin2pa in2p_a 0 sin({0.6 + dc2 / 2} {amp2a / 4} {freqa} 0 0 {-360 * freqa * tau})
vin2pb in2p_b in2p_a sin(0 {amp2b / 4} {freqb} 0 0 {-360 * freqb * tau})
vin2na in2n_a 0 sin({0.6 - dc2 / 2} {-amp2a / 4} {freqa} 0 0 {-360 * freqa * tau})
vin2nb in2n_b in2n_a sin(0 {-amp2b / 4} {freqb} 0 0 {-360 * freqb * tau})
rin2p in2p_b in2p 50
rin2n in2n_b in2n 50

xnotch vdd 0 clk rst_n code0 code1 code2 code3 mode in1p in1n in2p in2n start stop notch_top
cstart start 0 100f
cstop stop 0 100f

* servo at its locked control
.ic v(xnotch.xservo.vctl)={vctl}

* sequencer past its hold-off, phases as in reset, registers holding code and mode
* each flop is set on its slave (net5, equal to q) and its master (net6, the inverse), so the
* operating point cannot settle either latch the other way
.ic v(xnotch.xsequencer.xff_sync0.net5)={vdd} v(xnotch.xsequencer.xff_sync0.net6)=0
.ic v(xnotch.xsequencer.xff_rst_sync_n.net5)={vdd} v(xnotch.xsequencer.xff_rst_sync_n.net6)=0
.ic v(xnotch.xsequencer.xff_en.net5)={vdd} v(xnotch.xsequencer.xff_en.net6)=0
.ic v(xnotch.xsequencer.xff_ph.net5)=0 v(xnotch.xsequencer.xff_ph.net6)={vdd}
.ic v(xnotch.xsequencer.xff_ph_f.net5)=0 v(xnotch.xsequencer.xff_ph_f.net6)={vdd}
.ic v(xnotch.xsequencer.xff_c0.net5)={vdd * (code - 2 * floor(code / 2))}
+ v(xnotch.xsequencer.xff_c0.net6)={vdd * (1 - code + 2 * floor(code / 2))}
.ic v(xnotch.xsequencer.xff_c1.net5)={vdd * (floor(code / 2) - 2 * floor(code / 4))}
+ v(xnotch.xsequencer.xff_c1.net6)={vdd * (1 - floor(code / 2) + 2 * floor(code / 4))}
.ic v(xnotch.xsequencer.xff_c2.net5)={vdd * (floor(code / 4) - 2 * floor(code / 8))}
+ v(xnotch.xsequencer.xff_c2.net6)={vdd * (1 - floor(code / 4) + 2 * floor(code / 8))}
.ic v(xnotch.xsequencer.xff_c3.net5)={vdd * floor(code / 8)} v(xnotch.xsequencer.xff_c3.net6)={vdd * (1 - floor(code / 8))}
.ic v(xnotch.xsequencer.xff_mode_q.net5)={vdd * mode} v(xnotch.xsequencer.xff_mode_q.net6)={vdd * (1 - mode)}
.save v(start) v(stop) v(vdd) v(xnotch.trk1_a) v(xnotch.trk2s_a) v(xnotch.trk2x_a) v(xnotch.trk1_b)
+ v(xnotch.trk2s_b) v(xnotch.trk2x_b) v(xnotch.xservo.vctl) v(xnotch.conv_a) v(xnotch.xvtc_a.boost) v(xnotch.s1p_a)
+ v(xnotch.s1n_a) v(xnotch.s2p_a) v(xnotch.s2n_a) v(xnotch.xvtc_a.hit_1p)
+ v(xnotch.xvtc_a.hit_1n) v(xnotch.xvtc_a.hit_2p) v(xnotch.xvtc_a.hit_2n)
+ v(xnotch.xvtc_a.xcontrol.cross_1p) v(xnotch.xvtc_a.xcontrol.cross_1n) v(xnotch.start_a)
+ v(xnotch.stop_a) v(xnotch.conv_b) v(xnotch.xvtc_b.boost) v(xnotch.s1p_b) v(xnotch.s1n_b) v(xnotch.s2p_b)
+ v(xnotch.s2n_b) v(xnotch.xvtc_b.hit_1p) v(xnotch.xvtc_b.hit_1n) v(xnotch.xvtc_b.hit_2p)
+ v(xnotch.xvtc_b.hit_2n) v(xnotch.xvtc_b.xcontrol.cross_1p)
+ v(xnotch.xvtc_b.xcontrol.cross_1n) v(xnotch.start_b) v(xnotch.stop_b) i(vsupply)
* trapezoidal steps with KLU take about a fifth less CPU than gear on the whole circuit
.option klu method=trap
.tran 20p {stop}
.control
run
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(start) v(stop) v(vdd) v(xnotch.trk1_a) v(xnotch.trk2s_a) v(xnotch.trk2x_a)
+ v(xnotch.trk1_b) v(xnotch.trk2s_b) v(xnotch.trk2x_b) v(xnotch.xservo.vctl) v(xnotch.conv_a)
+ v(xnotch.xvtc_a.boost) v(xnotch.s1p_a) v(xnotch.s1n_a) v(xnotch.s2p_a) v(xnotch.s2n_a) v(xnotch.xvtc_a.hit_1p)
+ v(xnotch.xvtc_a.hit_1n) v(xnotch.xvtc_a.hit_2p) v(xnotch.xvtc_a.hit_2n)
+ v(xnotch.xvtc_a.xcontrol.cross_1p) v(xnotch.xvtc_a.xcontrol.cross_1n) v(xnotch.start_a)
+ v(xnotch.stop_a) v(xnotch.conv_b) v(xnotch.xvtc_b.boost) v(xnotch.s1p_b) v(xnotch.s1n_b) v(xnotch.s2p_b)
+ v(xnotch.s2n_b) v(xnotch.xvtc_b.hit_1p) v(xnotch.xvtc_b.hit_1n) v(xnotch.xvtc_b.hit_2p)
+ v(xnotch.xvtc_b.hit_2n) v(xnotch.xvtc_b.xcontrol.cross_1p)
+ v(xnotch.xvtc_b.xcontrol.cross_1n) v(xnotch.start_b) v(xnotch.stop_b) i(vsupply)
.endc
.end
