.subckt replica_load in vsn vdd vss

* bank a stage of a delay line held at code 15, with no bank b and no output buffer
* phase B's copy of the code-15 replica's load on go and kick on vsn, at about half a line's power
xpa sa in vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xna sa in ma vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnas ma vsn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnab ma na vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpai na sa vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnai na sa vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* one switch of the line's four widths together, always on
xswa bota vss vdd vdd sg13_lv_pmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u

* fifteen 6.2 fF units
xca0 sa bota cap_cmim w=2.0u l=2.0u
xca1 sa bota cap_cmim w=2.0u l=2.0u
xca2 sa bota cap_cmim w=2.0u l=2.0u
xca3 sa bota cap_cmim w=2.0u l=2.0u
xca4 sa bota cap_cmim w=2.0u l=2.0u
xca5 sa bota cap_cmim w=2.0u l=2.0u
xca6 sa bota cap_cmim w=2.0u l=2.0u
xca7 sa bota cap_cmim w=2.0u l=2.0u
xca8 sa bota cap_cmim w=2.0u l=2.0u
xca9 sa bota cap_cmim w=2.0u l=2.0u
xca10 sa bota cap_cmim w=2.0u l=2.0u
xca11 sa bota cap_cmim w=2.0u l=2.0u
xca12 sa bota cap_cmim w=2.0u l=2.0u
xca13 sa bota cap_cmim w=2.0u l=2.0u
xca14 sa bota cap_cmim w=2.0u l=2.0u

.ends replica_load
