.subckt delay_line in out b0 b1 b2 b3 vsn vsp vdd vss

* rising edge, nmos starved into bank a
* starve devices are about four times the servo diodes, and the wide reset pmos refills bank a quickly at code 15
xpa sa in vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xna sa in ma vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnas ma vsn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xnab and xpbb finish each ramp once the following inverter has switched
xnab ma na vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpai na sa vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnai na sa vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* falling edge, pmos starved into bank b
* each input edge passes one starved stage only, so a bank ramps within the long part of the frame and the
* 1.2 ns low pulse keeps its width. the pmos starve width is trimmed so both edges take the same time.
xpbs mb vsp vdd vdd sg13_lv_pmos w=4.4u l=0.5u as=1.496p ad=1.496p ps=9.48u pd=9.48u
xpbb mb nb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb sb na mb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb sb na vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbi nb sb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnbi nb sb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output buffer, sized for the edge_gen load
xpo1 no nb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno1 no nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo2 out no vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xno2 out no vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* code inverters for bank a's switches
xpbn0 bn0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn0 bn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbn1 bn1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn1 bn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbn2 bn2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn2 bn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbn3 bn3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn3 bn3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bank switches, width doubles with the bit to keep the unit rc equal
* bank a returns to vdd, not vss. sa starts at vdd and the next inverter trips a fixed drop below
* vdd, so with the bank on vdd the ramp keeps its length under supply ripple. the pmos keep bank b's
* widths, because twice the width loaded sa through the off units' plates and cut the step by 5 %
xswa0 bota0 bn0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswa1 bota1 bn1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswa2 bota2 bn2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswa3 bota3 bn3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswb0 botb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswb1 botb1 b1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswb2 botb2 b2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswb3 botb3 b3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bank a, 6.2 fF units
xca0_0 sa bota0 cap_cmim w=2.0u l=2.0u
xca1_0 sa bota1 cap_cmim w=2.0u l=2.0u
xca1_1 sa bota1 cap_cmim w=2.0u l=2.0u
xca2_0 sa bota2 cap_cmim w=2.0u l=2.0u
xca2_1 sa bota2 cap_cmim w=2.0u l=2.0u
xca2_2 sa bota2 cap_cmim w=2.0u l=2.0u
xca2_3 sa bota2 cap_cmim w=2.0u l=2.0u
xca3_0 sa bota3 cap_cmim w=2.0u l=2.0u
xca3_1 sa bota3 cap_cmim w=2.0u l=2.0u
xca3_2 sa bota3 cap_cmim w=2.0u l=2.0u
xca3_3 sa bota3 cap_cmim w=2.0u l=2.0u
xca3_4 sa bota3 cap_cmim w=2.0u l=2.0u
xca3_5 sa bota3 cap_cmim w=2.0u l=2.0u
xca3_6 sa bota3 cap_cmim w=2.0u l=2.0u
xca3_7 sa bota3 cap_cmim w=2.0u l=2.0u

* bank b, 6.2 fF units
xcb0_0 sb botb0 cap_cmim w=2.0u l=2.0u
xcb1_0 sb botb1 cap_cmim w=2.0u l=2.0u
xcb1_1 sb botb1 cap_cmim w=2.0u l=2.0u
xcb2_0 sb botb2 cap_cmim w=2.0u l=2.0u
xcb2_1 sb botb2 cap_cmim w=2.0u l=2.0u
xcb2_2 sb botb2 cap_cmim w=2.0u l=2.0u
xcb2_3 sb botb2 cap_cmim w=2.0u l=2.0u
xcb3_0 sb botb3 cap_cmim w=2.0u l=2.0u
xcb3_1 sb botb3 cap_cmim w=2.0u l=2.0u
xcb3_2 sb botb3 cap_cmim w=2.0u l=2.0u
xcb3_3 sb botb3 cap_cmim w=2.0u l=2.0u
xcb3_4 sb botb3 cap_cmim w=2.0u l=2.0u
xcb3_5 sb botb3 cap_cmim w=2.0u l=2.0u
xcb3_6 sb botb3 cap_cmim w=2.0u l=2.0u
xcb3_7 sb botb3 cap_cmim w=2.0u l=2.0u

.ends delay_line
