vtc: one phase's converters at held input levels, and a supply step
* the reference current is the locked servo's, read from the lock deck by the bench
.param ref_current=60u step=0.03
* channel 2 is sampled hold2 before the boost, as the lock run places it at the bench's code
.param hold2=0.2n
* frames are 4 ns and every input level is held for one frame, changed at 3 ns while the
* switches hold. Frame 0 settles from the operating point, frames 1 to 5 step channel 1 and
* frames 6 to 9 channel 2 through 0, +/-0.125 and +/-0.25 V differential, frames 10 and 11
* hold both at zero, and the supply steps between them
.param step_at=44n

vsupply vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 50p} {vdd + step})

* inputs on 0.6 V common mode through 50 ohm a side
vin1p in1p_src 0 pwl(0 0.6 3n 0.6 3.05n 0.475 7n 0.475 7.05n 0.5375 11n 0.5375 11.05n 0.6 15n 0.6
+ 15.05n 0.6625 19n 0.6625 19.05n 0.725 23n 0.725 23.05n 0.6)
vin1n in1n_src 0 pwl(0 0.6 3n 0.6 3.05n 0.725 7n 0.725 7.05n 0.6625 11n 0.6625 11.05n 0.6 15n 0.6
+ 15.05n 0.5375 19n 0.5375 19.05n 0.475 23n 0.475 23.05n 0.6)
vin2p in2p_src 0 pwl(0 0.6 23n 0.6 23.05n 0.475 27n 0.475 27.05n 0.5375 31n 0.5375 31.05n 0.6625
+ 35n 0.6625 35.05n 0.725 39n 0.725 39.05n 0.6)
vin2n in2n_src 0 pwl(0 0.6 23n 0.6 23.05n 0.725 27n 0.725 27.05n 0.6625 31n 0.6625 31.05n 0.5375
+ 35n 0.5375 35.05n 0.475 39n 0.475 39.05n 0.6)
rin1p in1p_src in1p 50
rin1n in1n_src in1n 50
rin2p in2p_src in2p 50
rin2n in2n_src in2n 50

* frame edges through 50 ohm with 50 ps edges, at the times of the frame timing: channel 1
* tracking from 0.05 to 1.2 ns and channel 2 for as long up to hold2 before the boost, boost at
* 2.7 ns, force at 3.85 ns, reset at 3.95 ns, clear 0.3 to 1.3 ns into the next frame
vtrk trk_src 0 pulse(0 {vdd} 25p 50p 50p 1.1n 4n)
vtrk2 trk2_src 0 pulse(0 {vdd} {2.7n - hold2 - 1.175n} 50p 50p 1.1n 4n)
vconv conv_src 0 pulse(0 {vdd} 2.675n 50p 50p 1.2n 4n)
vforce force_src 0 pulse(0 {vdd} 3.825n 50p 50p 50p 4n)
vclr clr_src 0 pulse(0 {vdd} 4.275n 50p 50p 0.95n 4n)
rtrk trk_src trk1_a 50
rtrk2 trk2_src trk2s_a 50
rconv conv_src conv_a 50
rforce force_src force_a 50
rclr clr_src clr_a 50
ven en 0 {vdd}

* channel 2 straight, the swapped pair and channel 1's own swapped pair held off, as in phase A
xs1p_a in1p s1p_a trk1_a vdd 0 bootstrap_switch
xs1n_a in1n s1n_a trk1_a vdd 0 bootstrap_switch
xd1p_a in1n s1p_a 0 vdd 0 bootstrap_switch
xd1n_a in1p s1n_a 0 vdd 0 bootstrap_switch
xs2p_a in2p s2p_a trk2s_a vdd 0 bootstrap_switch
xs2n_a in2n s2n_a trk2s_a vdd 0 bootstrap_switch
xx2p_a in2n s2p_a 0 vdd 0 bootstrap_switch
xx2n_a in2p s2n_a 0 vdd 0 bootstrap_switch

iref vdd ivtc_a {ref_current}
xvtc_a s1p_a s1n_a s2p_a s2n_a conv_a force_a clr_a ivtc_a start_a stop_a vdd 0 vtc_core
xout start_a 0 stop_a 0 en start stop vdd 0 output_stage
cstart start 0 100f
cstop stop 0 100f

* the wires of phase A and the inputs; the other phase's nets are on ground
xwires in1p in1n in2p in2n s1p_a s1n_a s2p_a s2n_a 0 0 0 0
+ trk1_a trk2s_a 0 0 0 0 0 0 0 0 0 0
+ 0 conv_a force_a clr_a 0 0 0 0 0 ivtc_a 0 0
+ 0 0 en 0 0 0 0 0 start_a 0 stop_a 0 0 wire_loads

.save v(conv_a) v(xvtc_a.hit_1p) v(xvtc_a.hit_1n) v(start) v(stop) i(vsupply)
.option klu
.tran 10p 48.5n
.control
run
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata vtc.txt v(conv_a) v(xvtc_a.hit_1p) v(xvtc_a.hit_1n) v(start) v(stop) i(vsupply)
.endc
.end
