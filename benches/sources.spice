* bench sources around notch_top: supply, clock, reset, code, mode, two tones a channel

* supply with ripple through 1 ohm and 1 nH
vsupply supply_src 0 dc {vdd} sin({vdd} {ripple} {ripple_hz} 0 0 0)
rsupply supply_src supply_mid 1
lsupply supply_mid vdd 1n

* clock through 50 ohm, 50 ps edges
vclock clk_src 0 pulse(0 {vdd} 0.5n 50p 50p {2n*duty - 50p} 2n)
rclock clk_src clk 50

vreset rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vdd})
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
