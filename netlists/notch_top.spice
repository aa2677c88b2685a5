.subckt notch_top vdd vss clk rst_n code0 code1 code2 code3 mode in1p in1n in2p in2n start stop

* clock and frame logic
xclock clk ck vdd vss clock_rx
xsequencer ck rst_n code0 code1 code2 code3 mode ph ph_f en c0 c1 c2 c3 mode_q vdd vss sequencer
xedges ph ph_f mode_q rep_a dl_a rep_b dl_b vsn vsp go_a go_b
+ trk1_a trk2s_a trk2x_a trk1_b trk2s_b trk2x_b conv_a conv_b force_a force_b clr_a clr_b vdd vss edge_gen

* sampling delays, replicas with their bank switches present and off
xrep_a go_a rep_a vss vss vss vss vsn vsp vdd vss delay_line
xdl_a go_a dl_a c0 c1 c2 c3 vsn vsp vdd vss delay_line
xrep_b go_b rep_b vss vss vss vss vsn vsp vdd vss delay_line
xdl_b go_b dl_b c0 c1 c2 c3 vsn vsp vdd vss delay_line

* servo and bias
* go_a also drives the code-15 replica, whose ramp kicks vsn in phase A only. replica_load gives
* go_b the same load and phase B the same kick, without which phase A sampled about 8 ps early
xline15 go_a rep15 vdd vdd vdd vdd vsn vsp vdd vss delay_line
xreplica_b go_b vsn vdd vss replica_load
xservo rep15 conv_a rst_n vsn vsp ivtc_a ivtc_b preset pbias nbias vdd vss servo
xbias preset pbias nbias vdd vss bias

* phase A switches
xs1p_a in1p s1p_a trk1_a vdd vss bootstrap_switch
xs1n_a in1n s1n_a trk1_a vdd vss bootstrap_switch
xd1p_a in1n s1p_a vss vdd vss bootstrap_switch
xd1n_a in1p s1n_a vss vdd vss bootstrap_switch
xs2p_a in2p s2p_a trk2s_a vdd vss bootstrap_switch
xs2n_a in2n s2n_a trk2s_a vdd vss bootstrap_switch
xx2p_a in2n s2p_a trk2x_a vdd vss bootstrap_switch
xx2n_a in2p s2n_a trk2x_a vdd vss bootstrap_switch

* phase B switches
xs1p_b in1p s1p_b trk1_b vdd vss bootstrap_switch
xs1n_b in1n s1n_b trk1_b vdd vss bootstrap_switch
xd1p_b in1n s1p_b vss vdd vss bootstrap_switch
xd1n_b in1p s1n_b vss vdd vss bootstrap_switch
xs2p_b in2p s2p_b trk2s_b vdd vss bootstrap_switch
xs2n_b in2n s2n_b trk2s_b vdd vss bootstrap_switch
xx2p_b in2n s2p_b trk2x_b vdd vss bootstrap_switch
xx2n_b in2p s2n_b trk2x_b vdd vss bootstrap_switch

* converters
xvtc_a s1p_a s1n_a s2p_a s2n_a conv_a force_a clr_a ivtc_a start_a stop_a vdd vss vtc_core
xvtc_b s1p_b s1n_b s2p_b s2n_b conv_b force_b clr_b ivtc_b start_b stop_b vdd vss vtc_core

* outputs
xout start_a start_b stop_a stop_b en start stop vdd vss output_stage

xdecap vdd vss supply_decap
xwires in1p in1n in2p in2n s1p_a s1n_a s2p_a s2n_a s1p_b s1n_b s2p_b s2n_b
+ trk1_a trk2s_a trk2x_a trk1_b trk2s_b trk2x_b go_a go_b rep_a dl_a rep_b dl_b
+ rep15 conv_a force_a clr_a conv_b force_b clr_b vsn vsp ivtc_a ivtc_b ck
+ ph ph_f en c0 c1 c2 c3 mode_q start_a start_b stop_a stop_b vss wire_loads

.ends notch_top
