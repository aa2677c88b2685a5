timing blocks alone until the servo locks, sequencer phases from the bench
* the switches' window inputs and the converters' reference mirrors stand in as their own
* kit devices, so the servo sees its real loads
.param code=15 mode=1 stop=190n
* a supply step at step_at, after the lock, gives the lines' delay per volt; 0 leaves it out
.param step=0 step_at=190n
vsupply vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 50p} {vdd + step})
vph ph 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vphf ph_f 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
vreset rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vmode mode_q 0 {vdd * mode}
vc0 c0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 c1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 c2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 c3 0 {vdd * floor(code / 8)}

xedges ph ph_f mode_q rep_a dl_a rep_b dl_b vsn vsp go_a go_b
+ trk1_a trk2s_a trk2x_a trk1_b trk2s_b trk2x_b conv_a conv_b force_a force_b clr_a clr_b vdd 0 edge_gen
xrep_a go_a rep_a 0 0 0 0 vsn vsp vdd 0 delay_line
xdl_a go_a dl_a c0 c1 c2 c3 vsn vsp vdd 0 delay_line
xrep_b go_b rep_b 0 0 0 0 vsn vsp vdd 0 delay_line
xdl_b go_b dl_b c0 c1 c2 c3 vsn vsp vdd 0 delay_line
xline15 go_a rep15 vdd vdd vdd vdd vsn vsp vdd 0 delay_line
xreplica_b go_b vsn vdd 0 replica_load
xservo rep15 conv_a rst_n vsn vsp ivtc_a ivtc_b preset pbias nbias vdd 0 servo
xbias preset pbias nbias vdd 0 bias

* window loads, two switch inputs and their wire each
xw1 trk1_a 0 cap_cmim w=3.6u l=3.6u
xw2 trk2s_a 0 cap_cmim w=3.6u l=3.6u
xw3 trk2x_a 0 cap_cmim w=3.6u l=3.6u
xw4 trk1_b 0 cap_cmim w=3.6u l=3.6u
xw5 trk2s_b 0 cap_cmim w=3.6u l=3.6u
xw6 trk2x_b 0 cap_cmim w=3.6u l=3.6u
xw7 conv_a 0 cap_cmim w=4.5u l=4.5u
xw8 conv_b 0 cap_cmim w=4.5u l=4.5u

* reference mirrors; phase A's is vtc_control's own reference device, whose current is read
vref_sense ivtc_a ref_a 0
xra ref_a ref_a ref_deg_a 0 sg13_lv_nmos w=1.6u l=0.25u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xra_deg ref_deg_a 0 0 rsil w=1u l=621u
xra_cap ref_a 0 cap_cmim w=18u l=18u
xrb ivtc_b ivtc_b ref_deg_b 0 sg13_lv_nmos w=1.6u l=0.25u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrb_deg ref_deg_b 0 0 rsil w=1u l=621u
xrb_cap ivtc_b 0 cap_cmim w=18u l=18u

.save v(trk1_a) v(trk2s_a) v(trk2x_a) v(trk1_b) v(trk2s_b) v(trk2x_b) v(conv_a) v(conv_b) v(xservo.vctl) v(go_a) v(rep15) v(vsn)
+ v(vsp) v(ph) v(vdd) i(vref_sense)
.option klu
.tran 20p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(trk1_a) v(trk2s_a) v(trk2x_a) v(trk1_b) v(trk2s_b) v(trk2x_b) v(conv_a) v(conv_b) v(xservo.vctl) v(go_a)
+ v(rep15) v(vsn) v(vsp) v(ph) v(vdd) i(vref_sense)
.endc
.end
