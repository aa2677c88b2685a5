.subckt edge_gen ph ph_f mode_q rep_a dl_a rep_b dl_b vsn vsp go_a go_b trk1_a trk2s_a trk2x_a trk1_b trk2s_b trk2x_b conv_a conv_b force_a force_b clr_a clr_b vdd vss

* frame edges, each side drives eight gate inputs
* ph_comp takes three inverters from ph, the last a copy of ph_true's, so both frames start
* within 6 ps of each other; a pass gate from ph_n held ph_comp through two devices at zero
* drain-source voltage and stopped the solver
* 1.2u/0.6u: ph_true 122 ps after ph at tt
xpphn ph_n ph vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnphn ph_n ph vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xppht ph_true ph_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpht ph_true ph_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.8u/0.4u and 1.8u/0.9u: together as fast as the ph_n stage
* 2.2u of cap_cmim on ph_comp_1 holds ph_comp about 0.1 ns behind ph_true at slow_cold. the
* sequencer's ph is high about 0.1 ns less than it is low there, which put phase B's samples
* 0.2 ns further ahead of its boost than phase A's and cut phase B's windows below 1 ns
xpphc1 ph_comp_1 ph vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnphc1 ph_comp_1 ph vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcphc1 ph_comp_1 vss cap_cmim w=2.2u l=2.2u
xpphc2 ph_comp_2 ph_comp_1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xnphc2 ph_comp_2 ph_comp_1 vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpphc ph_comp ph_comp_2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnphc ph_comp ph_comp_2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* late phase, 0.8 ns, the delay line's stage pair so it follows vsn and vsp
* late: nmos starved stage, 3 cap units delay the rising edge
* with 5, go_a fell about 0.2 ns later than go_b at slow_cold, which shortened phase A's code 15 window
xplater late_rise ph_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnlater late_rise ph_n late_rise_src vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlaters late_rise_src vsn vss vss sg13_lv_nmos w=1.85u l=0.5u as=0.629p ad=0.629p ps=4.38u pd=4.38u
xnlaterb late_rise_src late_mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplateri late_mid late_rise vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlateri late_mid late_rise vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* late: pmos starved stage, 5 cap units delay the falling edge
xplatefs late_fall_src vsp vdd vdd sg13_lv_pmos w=11.5u l=0.5u as=3.91p ad=3.91p ps=23.68u pd=23.68u
xplatefb late_fall_src late_comp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplatef late_fall late_mid late_fall_src vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlatef late_fall late_mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplatefi late_comp late_fall vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlatefi late_comp late_fall vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclate_rise0 late_rise vss cap_cmim w=1.8u l=1.8u
xclate_rise1 late_rise vss cap_cmim w=1.8u l=1.8u
xclate_rise2 late_rise vss cap_cmim w=1.8u l=1.8u
xclate_fall0 late_fall vss cap_cmim w=1.8u l=1.8u
xclate_fall1 late_fall vss cap_cmim w=1.8u l=1.8u
xclate_fall2 late_fall vss cap_cmim w=1.8u l=1.8u
xclate_fall3 late_fall vss cap_cmim w=1.8u l=1.8u
xclate_fall4 late_fall vss cap_cmim w=1.8u l=1.8u
xplate late_true late_comp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlate late_true late_comp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* go, 2u/4u drivers for 15 fF of delay line inputs
xpgoaa goa_mid ph_true vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgoab go_a_n late_true goa_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xngoaa go_a_n ph_true vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xngoab go_a_n late_true vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpgoa go_a go_a_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xngoa go_a go_a_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgoba gob_mid ph_comp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgobb go_b_n late_comp gob_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xngoba go_b_n ph_comp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xngobb go_b_n late_comp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpgob go_b go_b_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xngob go_b go_b_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset delay for force, conv and busy
xpphfn ph_f_n ph_f vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnphfn ph_f_n ph_f vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset: nmos starved stage, 1 cap unit delays the rising edge
xpresetr reset_rise ph_f vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnresetr reset_rise ph_f reset_rise_src vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnresetrs reset_rise_src vsn vss vss sg13_lv_nmos w=1.9u l=0.5u as=0.646p ad=0.646p ps=4.48u pd=4.48u
xnresetrb reset_rise_src reset_mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpresetri reset_mid reset_rise vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnresetri reset_mid reset_rise vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset: pmos starved stage, two and a half cap units delay the falling edge
* with five units phase A's reset came 80 to 100 ps after phase B's in the whole circuit at the
* slow corners, and phase A's code 15 window fell below 1 ns, so the units are trimmed until both
* phases reset together. the pmos stage is the stronger at the servo's biases, so it still carries
* more units than the nmos stage
xpresetfs reset_fall_src vsp vdd vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xpresetfb reset_fall_src reset_0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpresetf reset_fall reset_mid reset_fall_src vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnresetf reset_fall reset_mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpresetfi reset_0 reset_fall vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnresetfi reset_0 reset_fall vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcreset_rise0 reset_rise vss cap_cmim w=1.8u l=1.8u
* half a unit on reset_mid delays both phases' reset by about 25 ps
xcreset_mid0 reset_mid vss cap_cmim w=1.3u l=1.3u
xcreset_fall0 reset_fall vss cap_cmim w=1.8u l=1.8u
xcreset_fall1 reset_fall vss cap_cmim w=1.8u l=1.8u
xcreset_fall2 reset_fall vss cap_cmim w=1.3u l=1.3u
* taps one inverter apart, alternating sense
xptap1 reset_1 reset_0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xntap1 reset_1 reset_0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xptap2 reset_2 reset_1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xntap2 reset_2 reset_1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* force, 8 fF of latch set inputs, 0.5u series nmos
* two small inverters delay each force so that it comes about 0.1 ns before its phase's reset
* rather than 0.15 to 0.18 ns, which forced full-scale conversions at slow_hot
xpforceda force_a_early reset_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnforceda force_a_early reset_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpforcela force_a_late force_a_early vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnforcela force_a_late force_a_early vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpforcedb force_b_early reset_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnforcedb force_b_early reset_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpforcelb force_b_late force_b_early vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnforcelb force_b_late force_b_early vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpforceaa force_a_n ph_comp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpforceab force_a_n force_a_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnforceaa force_a_n ph_comp forcea_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnforceab forcea_mid force_a_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpforcea force_a force_a_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnforcea force_a force_a_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpforceba force_b_n ph_true vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpforcebb force_b_n force_b_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnforceba force_b_n ph_true forceb_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnforcebb forceb_mid force_b_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpforceb force_b force_b_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnforceb force_b force_b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* conv, tapered to 12u/6u so that 40 fF of vtc_core sees an edge of 100 ps or less at slow
* the long series nmos put the boost 2.15 ns after go, 0.1 ns behind the code 15 sample
xpconvaa conv_a_n ph_comp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpconvab conv_a_n reset_2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnconvaa conv_a_n ph_comp conva_mid vss sg13_lv_nmos w=0.5u l=0.35u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnconvab conva_mid reset_2 vss vss sg13_lv_nmos w=0.5u l=0.35u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpconva1 conv_a_1 conv_a_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnconva1 conv_a_1 conv_a_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpconva2 conv_a_2 conv_a_1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnconva2 conv_a_2 conv_a_1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpconva conv_a conv_a_2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=3.24p ad=2.28p ps=19.62u pd=13.14u
xnconva conv_a conv_a_2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.02u pd=6.57u
xpconvba conv_b_n ph_true vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpconvbb conv_b_n reset_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnconvba conv_b_n ph_true convb_mid vss sg13_lv_nmos w=0.5u l=0.35u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnconvbb convb_mid reset_1 vss vss sg13_lv_nmos w=0.5u l=0.35u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpconvb1 conv_b_1 conv_b_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnconvb1 conv_b_1 conv_b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpconvb2 conv_b_2 conv_b_1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnconvb2 conv_b_2 conv_b_1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpconvb conv_b conv_b_2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=3.24p ad=2.28p ps=19.62u pd=13.14u
xnconvb conv_b conv_b_2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.02u pd=6.57u

* busy, 30 fF of track gate inputs
* a copy of conv whose 0.8u series nmos keep its rise clear of the code 15 sample and
* whose 0.7u pull-down puts its fall just after the tapered conv's. with 0.5u the channel-1
* windows opened about 0.2 ns after the reset and fell below 1 ns at the slow corners
xpbusyaa busy_a_n ph_comp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpbusyab busy_a_n reset_2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnbusyaa busy_a_n ph_comp busya_mid vss sg13_lv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbusyab busya_mid reset_2 vss vss sg13_lv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbusya busy_a busy_a_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnbusya busy_a busy_a_n vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpbusyba busy_b_n ph_true vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpbusybb busy_b_n reset_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnbusyba busy_b_n ph_true busyb_mid vss sg13_lv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbusybb busyb_mid reset_1 vss vss sg13_lv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbusyb busy_b busy_b_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnbusyb busy_b busy_b_n vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* clr while ph and ph_f differ, 1 ns after the next frame starts, 10 fF of latch inputs
xpclraa clra_mid ph_comp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpclrab clr_a ph_f clra_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnclraa clr_a ph_comp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnclrab clr_a ph_f vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpclrba clrb_mid ph_true vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpclrbb clr_b ph_f_n clrb_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnclrba clr_b ph_true vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnclrbb clr_b ph_f_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* track windows into 20 fF: 1.5u nmos for the sampling edge, 6u pmos to open within 0.1 ns
* channel 1 uses the same gate with its select at the enabling level, and a dummy gate
* loads each rep line like the two gates on its dl line
xpmode mode_n mode_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnmode mode_n mode_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpt1as t1a_top vss vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1al t1a_mid rep_a t1a_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1ab trk1_a busy_a t1a_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt1al trk1_a rep_a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt1ab trk1_a busy_a vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt1as trk1_a vss vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpt1das t1da_top vdd vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1dal t1da_mid rep_a t1da_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1dab trk1_dummy_a busy_a t1da_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt1dal trk1_dummy_a rep_a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt1dab trk1_dummy_a busy_a vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt1das trk1_dummy_a vdd vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpt2sas t2sa_top mode_q vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2sal t2sa_mid dl_a t2sa_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2sab trk2s_a busy_a t2sa_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt2sal trk2s_a dl_a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt2sab trk2s_a busy_a vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt2sas trk2s_a mode_q vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpt2xas t2xa_top mode_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2xal t2xa_mid dl_a t2xa_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2xab trk2x_a busy_a t2xa_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt2xal trk2x_a dl_a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt2xab trk2x_a busy_a vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt2xas trk2x_a mode_n vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpt1bs t1b_top vss vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1bl t1b_mid rep_b t1b_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1bb trk1_b busy_b t1b_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt1bl trk1_b rep_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt1bb trk1_b busy_b vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt1bs trk1_b vss vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpt1dbs t1db_top vdd vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1dbl t1db_mid rep_b t1db_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt1dbb trk1_dummy_b busy_b t1db_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt1dbl trk1_dummy_b rep_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt1dbb trk1_dummy_b busy_b vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt1dbs trk1_dummy_b vdd vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpt2sbs t2sb_top mode_q vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2sbl t2sb_mid dl_b t2sb_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2sbb trk2s_b busy_b t2sb_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt2sbl trk2s_b dl_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt2sbb trk2s_b busy_b vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt2sbs trk2s_b mode_q vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpt2xbs t2xb_top mode_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2xbl t2xb_mid dl_b t2xb_top vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpt2xbb trk2x_b busy_b t2xb_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnt2xbl trk2x_b dl_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnt2xbb trk2x_b busy_b vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xnt2xbs trk2x_b mode_n vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u

.ends edge_gen
