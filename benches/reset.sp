whole notch on transistors from the supply ramp and reset, nothing preset
.param ramp=100n stop=420n freqa=20meg amp1a=0.5
vsupply supply_src 0 pwl(0 0 {ramp} {vdd})
rsupply supply_src supply_mid 1
lsupply supply_mid vdd 1n

vclock clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rclock clk_src clk 50

* reset released as the ramp ends
vreset rst_n 0 pwl(0 0 {ramp} 0 {ramp + 50p} {vdd})
vcode code 0 {vdd}
vmode mode 0 {vdd}

* full-scale tone on channel 1 through 50 ohm a side, channel 2 at its common mode
vin1p in1p_src 0 sin(0.6 {amp1a / 4} {freqa} 0 0 0)
vin1n in1n_src 0 sin(0.6 {-amp1a / 4} {freqa} 0 0 0)
vin2p in2p_src 0 0.6
vin2n in2n_src 0 0.6
rin1p in1p_src in1p 50
rin1n in1n_src in1n 50
rin2p in2p_src in2p 50
rin2n in2n_src in2n 50

xnotch vdd 0 clk rst_n code code code code mode in1p in1n in2p in2n start stop notch_top
cstart start 0 100f
cstop stop 0 100f

.save v(xnotch.xservo.vctl) v(xnotch.en) v(start) v(stop) v(xnotch.conv_a) v(xnotch.conv_b)
+ v(xnotch.xvtc_a.hit_1p) v(xnotch.xvtc_a.hit_1n) v(xnotch.xvtc_a.hit_2p) v(xnotch.xvtc_a.hit_2n)
+ v(xnotch.xvtc_b.hit_1p) v(xnotch.xvtc_b.hit_1n) v(xnotch.xvtc_b.hit_2p) v(xnotch.xvtc_b.hit_2n)
.option klu method=trap
.tran 20p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata reset.txt v(xnotch.xservo.vctl) v(xnotch.en) v(start) v(stop) v(xnotch.conv_a) v(xnotch.conv_b)
+ v(xnotch.xvtc_a.hit_1p) v(xnotch.xvtc_a.hit_1n) v(xnotch.xvtc_a.hit_2p) v(xnotch.xvtc_a.hit_2n)
+ v(xnotch.xvtc_b.hit_1p) v(xnotch.xvtc_b.hit_1n) v(xnotch.xvtc_b.hit_2p) v(xnotch.xvtc_b.hit_2n)
.endc
.end
