.subckt vtc_control conv force clr iref start stop boost boost_b gate_1p gate_1n gate_2p gate_2n
+ en_1p en_1n en_2p en_2n dump_1p dump_1n dump_2p dump_2n hit_1p hit_1n hit_2p hit_2n vdd vss

* the threshold inverters that give hit_1p to hit_2n are drawn in vtc_array, beside their nodes

* reference, a fifteenth of one source with its rsil scaled alike
* about 0.6 mA a source at slow_hot puts k near 0.8 ns/V at 1.08 V, where a tenth gave 1.08 ns/V.
* 621u keeps the reference's drop with the servo's 20 % more current
xref iref iref ref_deg vss sg13_lv_nmos w=1.6u l=0.25u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xref_deg ref_deg vss vss rsil w=1u l=621u
xref_cap iref vss cap_cmim w=18u l=18u

* boost driver, a strong pull-down in the first stage because only the rising boost is timed.
* the 120u pull-up brings the boost about 15 ps sooner at slow_hot than 80u did
xpre_p boost_b conv vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u
xpre_n boost_b conv vss vss sg13_lv_nmos w=36u l=0.13u ng=9 as=7.2p ad=7.6p ps=43.6u pd=43.8u
xdrv_p boost boost_b vdd vdd sg13_lv_pmos w=120u l=0.13u ng=30 as=23.04p ad=22.8p ps=139.52u pd=131.4u
xdrv_n boost boost_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.4p ad=3.8p ps=32.16u pd=21.52u

* arm, about 100 ps after the boost into 90 fF of gates
xarm_p arm boost_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xarm_n arm boost_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clear
xclr_p clr_b clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclr_n clr_b clr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate filters
* 40 kohm and 0.5 pF (20 ns) so each gate keeps its own turn-on kick for the whole ramp and
* never sees the kicks of the other sources through the reference
xfilt_1p iref gate_1p vss rsil w=0.5u l=2800u
xhold_1p gate_1p vss cap_cmim w=18u l=18u
xfilt_1n iref gate_1n vss rsil w=0.5u l=2800u
xhold_1n gate_1n vss cap_cmim w=18u l=18u
xfilt_2p iref gate_2p vss rsil w=0.5u l=2800u
xhold_2p gate_2p vss cap_cmim w=18u l=18u
xfilt_2n iref gate_2n vss rsil w=0.5u l=2800u
xhold_2n gate_2n vss cap_cmim w=18u l=18u

* 1p armed crossing. 6u on hit keeps the detector's load light, and 16u on arm makes the
* stack cost little, so cross_b_1p still falls within one gate delay
xcross_pa_1p cross_b_1p hit_1p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_pb_1p cross_b_1p arm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_na_1p cross_b_1p hit_1p cross_m_1p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u
xcross_nb_1p cross_m_1p arm vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.32p ad=3.04p ps=26.16u pd=17.52u
xcross_pi_1p cross_1p cross_b_1p vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcross_ni_1p cross_1p cross_b_1p vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1p enable, on with the boost until the armed crossing
* 16u pmos turn the 48u cascode on about 40 ps sooner at slow_hot than 8u
xen_pa_1p en_1p boost_b en_m_1p vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.32p ad=3.04p ps=26.16u pd=17.52u
xen_pb_1p en_m_1p cross_1p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.32p ad=3.04p ps=26.16u pd=17.52u
xen_na_1p en_1p boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_1p en_1p cross_1p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_1p dump_1p vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* 1n armed crossing, sized as 1p
xcross_pa_1n cross_b_1n hit_1n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_pb_1n cross_b_1n arm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_na_1n cross_b_1n hit_1n cross_m_1n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u
xcross_nb_1n cross_m_1n arm vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.32p ad=3.04p ps=26.16u pd=17.52u
xcross_pi_1n cross_1n cross_b_1n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcross_ni_1n cross_1n cross_b_1n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1n enable, on with the boost until the armed crossing
xen_pa_1n en_1n boost_b en_m_1n vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.32p ad=3.04p ps=26.16u pd=17.52u
xen_pb_1n en_m_1n cross_1n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.32p ad=3.04p ps=26.16u pd=17.52u
xen_na_1n en_1n boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_1n en_1n cross_1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_1n dump_1n vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* 2p steering
* the enable is a single 24u pmos from a 48u rail that the latch drops, so it rises one gate
* after the armed crossing; half those widths cost about 15 ps of hand-over at slow_hot. the dump gate takes hit and arm directly and falls with it rather than
* a gate later, because while both gates are high the node gets only part of the current.
* its 3u and 6u pull-down matches the fall to the rise of the enable
xrail_p_2p rail_2p start vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u
xrail_n_2p rail_2p start vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p_2p en_2p cross_b_1p rail_2p vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xen_na_2p en_2p cross_b_1p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_2p en_2p start vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump_pa_2p dump_2p boost_b dump_m_2p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_pb_2p dump_m_2p hit_1p vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_pc_2p dump_m_2p arm vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_na_2p dump_2p boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump_nb_2p dump_2p hit_1p dump_s_2p vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdump_nc_2p dump_s_2p arm vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u

* start latch, weak keeper. the 8u arm nmos and the 8u output pmos bring START about 60 ps
* closer to the crossing at the slow corners
xset_a_2p start_b hit_2p set_m_2p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_b_2p set_m_2p arm vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.88p ad=1.52p ps=17.44u pd=8.76u
xforce_2p start_b force vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear_2p start_b clr_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p_2p start start_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.88p ad=1.52p ps=17.44u pd=8.76u
xout_n_2p start start_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkeep_p_2p start_b start vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_n_2p start_b start vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 2n steering
xrail_p_2n rail_2n stop vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u
xrail_n_2n rail_2n stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p_2n en_2n cross_b_1n rail_2n vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xen_na_2n en_2n cross_b_1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_2n en_2n stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump_pa_2n dump_2n boost_b dump_m_2n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_pb_2n dump_m_2n hit_1n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_pc_2n dump_m_2n arm vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_na_2n dump_2n boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump_nb_2n dump_2n hit_1n dump_s_2n vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdump_nc_2n dump_s_2n arm vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u

* stop latch, sized as the start latch
xset_a_2n stop_b hit_2n set_m_2n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_b_2n set_m_2n arm vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.88p ad=1.52p ps=17.44u pd=8.76u
xforce_2n stop_b force vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear_2n stop_b clr_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p_2n stop stop_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.88p ad=1.52p ps=17.44u pd=8.76u
xout_n_2n stop stop_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkeep_p_2n stop_b stop vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_n_2n stop_b stop vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends vtc_control
