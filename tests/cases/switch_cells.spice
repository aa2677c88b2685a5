.subckt other a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt bootstrap_switch in out trk vdd vss
xinv trkb trk vss vss sg13_lv_nmos w=1u l=0.13u
xboot top bottom cap_cmim w=10u l=10u
xshield gate vdd shield vss sg13_hv_nmos w=8u
+ l=0.45u ng=2
xswitch in gate out vss sg13_lv_nmos w=6u l=0.13u
.ends bootstrap_switch
