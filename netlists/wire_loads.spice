.subckt wire_loads
+ in1p in1n in2p in2n s1p_a s1n_a s2p_a s2n_a s1p_b s1n_b s2p_b s2n_b
+ trk1_a trk2s_a trk2x_a trk1_b trk2s_b trk2x_b go_a go_b rep_a dl_a rep_b dl_b
+ rep15 conv_a force_a clr_a conv_b force_b clr_b vsn vsp ivtc_a ivtc_b ck
+ ph ph_f en c0 c1 c2 c3 mode_q start_a start_b stop_a stop_b
+ vss
* inputs to eight switches each
xw_in1p in1p vss cparasitic c=20f
xw_in1n in1n vss cparasitic c=20f
xw_in2p in2p vss cparasitic c=20f
xw_in2n in2n vss cparasitic c=20f
* held nodes, switch to core
xw_s1p_a s1p_a vss cparasitic c=5f
xw_s1n_a s1n_a vss cparasitic c=5f
xw_s2p_a s2p_a vss cparasitic c=5f
xw_s2n_a s2n_a vss cparasitic c=5f
xw_s1p_b s1p_b vss cparasitic c=5f
xw_s1n_b s1n_b vss cparasitic c=5f
xw_s2p_b s2p_b vss cparasitic c=5f
xw_s2n_b s2n_b vss cparasitic c=5f
* track windows, equal for both channels
xw_trk1_a trk1_a vss cparasitic c=8f
xw_trk2s_a trk2s_a vss cparasitic c=8f
xw_trk2x_a trk2x_a vss cparasitic c=8f
xw_trk1_b trk1_b vss cparasitic c=8f
xw_trk2s_b trk2s_b vss cparasitic c=8f
xw_trk2x_b trk2x_b vss cparasitic c=8f
* line inputs and outputs
xw_go_a go_a vss cparasitic c=6f
xw_go_b go_b vss cparasitic c=6f
xw_rep_a rep_a vss cparasitic c=6f
xw_dl_a dl_a vss cparasitic c=6f
xw_rep_b rep_b vss cparasitic c=6f
xw_dl_b dl_b vss cparasitic c=6f
xw_rep15 rep15 vss cparasitic c=6f
* frame edges to the cores
xw_conv_a conv_a vss cparasitic c=10f
xw_force_a force_a vss cparasitic c=10f
xw_clr_a clr_a vss cparasitic c=10f
xw_conv_b conv_b vss cparasitic c=10f
xw_force_b force_b vss cparasitic c=10f
xw_clr_b clr_b vss cparasitic c=10f
* starve biases and reference currents
xw_vsn vsn vss cparasitic c=30f
xw_vsp vsp vss cparasitic c=30f
xw_ivtc_a ivtc_a vss cparasitic c=30f
xw_ivtc_b ivtc_b vss cparasitic c=30f
* logic
xw_ck ck vss cparasitic c=5f
xw_ph ph vss cparasitic c=5f
xw_ph_f ph_f vss cparasitic c=5f
xw_en en vss cparasitic c=5f
xw_c0 c0 vss cparasitic c=5f
xw_c1 c1 vss cparasitic c=5f
xw_c2 c2 vss cparasitic c=5f
xw_c3 c3 vss cparasitic c=5f
xw_mode_q mode_q vss cparasitic c=5f
* core outputs
xw_start_a start_a vss cparasitic c=5f
xw_start_b start_b vss cparasitic c=5f
xw_stop_a stop_a vss cparasitic c=5f
xw_stop_b stop_b vss cparasitic c=5f
.ends
