bias and servo start-up from a supply ramp
* the sequencer holds its phases low in reset, and reset is released as the ramp ends
* 2 ns maximum step, because nothing switches during the ramp; once the clocks run, the sources'
* breakpoints and the truncation error control set the steps
.param lock_window=700n
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vph ph 0 pulse(0 {vdd} {ramp + 1n} 50p 50p 1.95n 4n)
vphf ph_f 0 pulse(0 {vdd} {ramp + 2n} 50p 50p 1.95n 4n)
vreset rst_n 0 pwl(0 0 {ramp} 0 {ramp + 50p} {vdd})
vmode mode_q 0 0
xedges ph ph_f mode_q rep_a dl_a rep_b dl_b vsn vsp go_a go_b
+ trk1_a trk2s_a trk2x_a trk1_b trk2s_b trk2x_b conv_a conv_b force_a force_b clr_a clr_b vdd 0 edge_gen
xrep_a go_a rep_a 0 0 0 0 vsn vsp vdd 0 delay_line
xdl_a go_a dl_a vdd vdd vdd vdd vsn vsp vdd 0 delay_line
xrep_b go_b rep_b 0 0 0 0 vsn vsp vdd 0 delay_line
xdl_b go_b dl_b vdd vdd vdd vdd vsn vsp vdd 0 delay_line
xline15 go_a rep15 vdd vdd vdd vdd vsn vsp vdd 0 delay_line
xreplica_b go_b vsn vdd 0 replica_load
xservo rep15 conv_a rst_n vsn vsp ivtc_a ivtc_b preset pbias nbias vdd 0 servo
xbias preset pbias nbias vdd 0 bias
xra ivtc_a ivtc_a 0 0 sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb ivtc_b ivtc_b 0 0 sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.save v(xservo.vctl) v(preset) v(pbias) v(nbias) v(vsn) v(vsp) v(go_a) v(rep15)
.tran 200p {ramp + lock_window} 0 2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xservo.vctl) v(preset) v(pbias) v(nbias) v(vsn) v(vsp) v(go_a) v(rep15)
rusage time
.endc
.end
