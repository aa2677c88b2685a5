.subckt vtc_core s1p s1n s2p s2n conv force clr iref start stop vdd vss

* reference, a tenth of one source; 41.5 uA gives k = 0.9 ns/V at tt
xref iref iref ref_deg vss sg13_lv_nmos w=2.4u l=0.25u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xref_deg ref_deg vss vss rsil w=1u l=660u
xref_cap iref vss cap_cmim w=18u l=18u

* boost driver, 80u in fingers lifts the four 100 fF units to half swing about 40 ps after boost_b
xpre_p boost_b conv vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpre_n boost_b conv vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdrv_p boost boost_b vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xdrv_n boost boost_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* arm, about 80 ps after the boost edge
xarm_p arm boost_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xarm_n arm boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clear
xclr_p clr_b clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclr_n clr_b clr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* s1p capacitors
xsample_1pa s1p vss cap_cmim w=8.11u l=8.11u
xsample_1pb s1p vss cap_cmim w=8.11u l=8.11u
xsample_1pc s1p vss cap_cmim w=8.11u l=8.11u
xlift_1p s1p boost cap_cmim w=8.11u l=8.11u
* s1p source, 0.19 V on rsil at 0.45 mA, 24u cascode keeps the source saturated at slow_cold
xcascode_1p s1p en_1p mid_1p vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_1p mid_1p gate_1p deg_1p vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_1p deg_1p vss vss rsil w=1u l=60u
* s1p gate filter
* 40 kohm and 0.5 pF (20 ns) so the gate keeps its own turn-on kick for the whole ramp
* and never sees the kicks of the other sources through the reference
xfilt_1p iref gate_1p vss rsil w=0.5u l=2800u
xhold_1p gate_1p vss cap_cmim w=18u l=18u
* s1p threshold inverter, supplied by the boost so it cannot trip before the lift
xdet_p_1p hit_1p s1p boost vdd sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xdet_n_1p hit_1p s1p vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* s1p armed crossing
xcross_pa_1p cross_b_1p hit_1p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_pb_1p cross_b_1p arm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_na_1p cross_b_1p hit_1p cross_m_1p vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcross_nb_1p cross_m_1p arm vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcross_pi_1p cross_1p cross_b_1p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_ni_1p cross_1p cross_b_1p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* s1p enable, on with the boost until the armed crossing, 8u for the cascode gate
xen_pa_1p en_1p boost_b en_m_1p vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_pb_1p en_m_1p cross_1p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_na_1p en_1p boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_1p en_1p cross_1p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* s1n capacitors
xsample_1na s1n vss cap_cmim w=8.11u l=8.11u
xsample_1nb s1n vss cap_cmim w=8.11u l=8.11u
xsample_1nc s1n vss cap_cmim w=8.11u l=8.11u
xlift_1n s1n boost cap_cmim w=8.11u l=8.11u
* s1n source, 0.19 V on rsil at 0.45 mA, 24u cascode keeps the source saturated at slow_cold
xcascode_1n s1n en_1n mid_1n vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_1n mid_1n gate_1n deg_1n vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_1n deg_1n vss vss rsil w=1u l=60u
* s1n gate filter
* 40 kohm and 0.5 pF (20 ns) so the gate keeps its own turn-on kick for the whole ramp
* and never sees the kicks of the other sources through the reference
xfilt_1n iref gate_1n vss rsil w=0.5u l=2800u
xhold_1n gate_1n vss cap_cmim w=18u l=18u
* s1n threshold inverter, supplied by the boost so it cannot trip before the lift
xdet_p_1n hit_1n s1n boost vdd sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xdet_n_1n hit_1n s1n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* s1n armed crossing
xcross_pa_1n cross_b_1n hit_1n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_pb_1n cross_b_1n arm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_na_1n cross_b_1n hit_1n cross_m_1n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcross_nb_1n cross_m_1n arm vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcross_pi_1n cross_1n cross_b_1n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_ni_1n cross_1n cross_b_1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* s1n enable, on with the boost until the armed crossing, 8u for the cascode gate
xen_pa_1n en_1n boost_b en_m_1n vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_pb_1n en_m_1n cross_1n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_na_1n en_1n boost_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_1n en_1n cross_1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* s2p capacitors
xsample_2pa s2p vss cap_cmim w=8.11u l=8.11u
xsample_2pb s2p vss cap_cmim w=8.11u l=8.11u
xsample_2pc s2p vss cap_cmim w=8.11u l=8.11u
xlift_2p s2p boost cap_cmim w=8.11u l=8.11u
* s2p source, 0.19 V on rsil at 0.45 mA, 24u cascode keeps the source saturated at slow_cold
xcascode_2p s2p en_2p mid_2p vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_2p mid_2p gate_2p deg_2p vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_2p deg_2p vss vss rsil w=1u l=60u
* s2p gate filter
* 40 kohm and 0.5 pF (20 ns) so the gate keeps its own turn-on kick for the whole ramp
* and never sees the kicks of the other sources through the reference
xfilt_2p iref gate_2p vss rsil w=0.5u l=2800u
xhold_2p gate_2p vss cap_cmim w=18u l=18u
* s2p threshold inverter, supplied by the boost so it cannot trip before the lift
xdet_p_2p hit_2p s2p boost vdd sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xdet_n_2p hit_2p s2p vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* s2p enable, on from the s1p crossing until start is set
xen_pa_2p en_2p cross_b_1p en_m_2p vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_pb_2p en_m_2p start vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_na_2p en_2p cross_b_1p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_2p en_2p start vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start latch, weak keeper
xset_a_2p start_b hit_2p set_m_2p vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xset_b_2p set_m_2p arm vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xforce_2p start_b force vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear_2p start_b clr_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p_2p start start_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout_n_2p start start_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkeep_p_2p start_b start vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_n_2p start_b start vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* s2n capacitors
xsample_2na s2n vss cap_cmim w=8.11u l=8.11u
xsample_2nb s2n vss cap_cmim w=8.11u l=8.11u
xsample_2nc s2n vss cap_cmim w=8.11u l=8.11u
xlift_2n s2n boost cap_cmim w=8.11u l=8.11u
* s2n source, 0.19 V on rsil at 0.45 mA, 24u cascode keeps the source saturated at slow_cold
xcascode_2n s2n en_2n mid_2n vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_2n mid_2n gate_2n deg_2n vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_2n deg_2n vss vss rsil w=1u l=60u
* s2n gate filter
* 40 kohm and 0.5 pF (20 ns) so the gate keeps its own turn-on kick for the whole ramp
* and never sees the kicks of the other sources through the reference
xfilt_2n iref gate_2n vss rsil w=0.5u l=2800u
xhold_2n gate_2n vss cap_cmim w=18u l=18u
* s2n threshold inverter, supplied by the boost so it cannot trip before the lift
xdet_p_2n hit_2n s2n boost vdd sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xdet_n_2n hit_2n s2n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* s2n enable, on from the s1n crossing until stop is set
xen_pa_2n en_2n cross_b_1n en_m_2n vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_pb_2n en_m_2n stop vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xen_na_2n en_2n cross_b_1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_nb_2n en_2n stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stop latch, weak keeper
xset_a_2n stop_b hit_2n set_m_2n vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xset_b_2n set_m_2n arm vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xforce_2n stop_b force vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear_2n stop_b clr_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p_2n stop stop_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout_n_2n stop stop_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkeep_p_2n stop_b stop vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_n_2n stop_b stop vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends vtc_core
