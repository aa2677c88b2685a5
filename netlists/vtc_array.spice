.subckt vtc_array s1p s1n s2p s2n boost boost_b gate_1p gate_1n gate_2p gate_2n en_1p en_1n en_2p en_2n
+ dump_1p dump_1n dump_2p dump_2n hit_1p hit_1n hit_2p hit_2n vdd vss

* every node carries the same devices, so channel 1 also has a dump cascode, held off by vtc_control,
* and the four sources see equal drain parasitics.
* the 48u node cascode and the 45u rsil keep the source saturated at 0.6 mA at slow_hot, where
* the enable at 1.08 V leaves about 0.45 V at the source's drain.
* the rsil is 1.2u wide so that the servo's 20 % more current drops the same voltage across it.
* the drawing takes its length from this netlist, and a shorter rsil shorts boost to vss there

* node 1p
xsample_1pa s1p vss cap_cmim w=8.11u l=8.11u
xsample_1pb s1p vss cap_cmim w=8.11u l=8.11u
xsample_1pc s1p vss cap_cmim w=8.11u l=8.11u
xlift_1p s1p boost cap_cmim w=8.11u l=8.11u
xcascode_1p s1p en_1p mid_1p vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u
xdump_1p vdd dump_1p mid_1p vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_1p mid_1p gate_1p deg_1p vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_1p deg_1p vss vss rsil w=1.2u l=45u

* node 1n
xsample_1na s1n vss cap_cmim w=8.11u l=8.11u
xsample_1nb s1n vss cap_cmim w=8.11u l=8.11u
xsample_1nc s1n vss cap_cmim w=8.11u l=8.11u
xlift_1n s1n boost cap_cmim w=8.11u l=8.11u
xcascode_1n s1n en_1n mid_1n vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u
xdump_1n vdd dump_1n mid_1n vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_1n mid_1n gate_1n deg_1n vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_1n deg_1n vss vss rsil w=1.2u l=45u

* node 2p
xsample_2pa s2p vss cap_cmim w=8.11u l=8.11u
xsample_2pb s2p vss cap_cmim w=8.11u l=8.11u
xsample_2pc s2p vss cap_cmim w=8.11u l=8.11u
xlift_2p s2p boost cap_cmim w=8.11u l=8.11u
xcascode_2p s2p en_2p mid_2p vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u
xdump_2p vdd dump_2p mid_2p vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_2p mid_2p gate_2p deg_2p vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_2p deg_2p vss vss rsil w=1.2u l=45u

* node 2n
xsample_2na s2n vss cap_cmim w=8.11u l=8.11u
xsample_2nb s2n vss cap_cmim w=8.11u l=8.11u
xsample_2nc s2n vss cap_cmim w=8.11u l=8.11u
xlift_2n s2n boost cap_cmim w=8.11u l=8.11u
xcascode_2n s2n en_2n mid_2n vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u
xdump_2n vdd dump_2n mid_2n vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xsource_2n mid_2n gate_2n deg_2n vss sg13_lv_nmos w=24u l=0.25u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xdeg_2n deg_2n vss vss rsil w=1.2u l=45u

* threshold inverters, supplied by the boost so they cannot trip before the lift
* the pmos is the stronger because the rising output times each crossing.
* the nmos at 0.15 um puts the switching point 10 mV lower at the slow corners and 4 mV lower at
* fast_hot than 0.13 um does, which the held nodes need at slow_cold. a narrower nmos lowers it at
* -40 C alone but raises it at fast_hot, where the lowest node starts only about 30 mV above it.
* the small nmos holds each output low while the boost is released, where it would float
xdet_p_1p hit_1p s1p boost vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 as=2.916p ad=2.052p ps=18.36u pd=12.32u
xdet_n_1p hit_1p s1p vss vss sg13_lv_nmos w=6u l=0.15u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u
xidle_1p hit_1p boost_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdet_p_1n hit_1n s1n boost vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 as=2.916p ad=2.052p ps=18.36u pd=12.32u
xdet_n_1n hit_1n s1n vss vss sg13_lv_nmos w=6u l=0.15u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u
xidle_1n hit_1n boost_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdet_p_2p hit_2p s2p boost vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 as=2.916p ad=2.052p ps=18.36u pd=12.32u
xdet_n_2p hit_2p s2p vss vss sg13_lv_nmos w=6u l=0.15u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u
xidle_2p hit_2p boost_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdet_p_2n hit_2n s2n boost vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 as=2.916p ad=2.052p ps=18.36u pd=12.32u
xdet_n_2n hit_2n s2n vss vss sg13_lv_nmos w=6u l=0.15u ng=2 as=2.16p ad=1.14p ps=13.44u pd=6.76u
xidle_2n hit_2n boost_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummies, every terminal on vss: the capacitor ring, the row ends and gaps of the resistors, and
* the outer two fingers of each transistor dummy slot
xdummy_cap_00 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_01 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_02 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_03 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_04 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_05 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_06 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_07 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_08 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_09 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_10 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_11 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_12 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_13 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_14 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_15 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_16 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_17 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_18 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cap_19 vss vss cap_cmim w=8.11u l=8.11u
xdummy_cascode_0a vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_cascode_0b vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_cascode_1a vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_cascode_1b vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_cascode_2a vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_cascode_2b vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_0a vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_0b vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_1a vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_1b vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_2a vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_2b vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_3a vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_3b vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_4a vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_4b vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_5a vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_5b vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_6a vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_source_6b vss vss vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy_deg_0 vss vss vss rsil w=1.2u l=45u
xdummy_deg_1 vss vss vss rsil w=1.2u l=45u
xdummy_deg_2 vss vss vss rsil w=1.2u l=45u
xdummy_deg_3 vss vss vss rsil w=1.2u l=45u
xdummy_deg_4 vss vss vss rsil w=1.2u l=45u
xdummy_deg_5 vss vss vss rsil w=1.2u l=45u
xdummy_deg_6 vss vss vss rsil w=1.2u l=45u

.ends vtc_array
