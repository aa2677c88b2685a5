.subckt bootstrap_switch in out trk vdd vss

* track inverse
xinvp trkb trk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn trkb trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boot capacitor, 150 fF, about six times the gate load
xboot top bottom cap_cmim w=10u l=10u

* recharge while holding, 2.8 ns is plenty for 1u
xcharge vdd gate top top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xground bottom trkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plate to the gate while tracking, 2u settles the gate well inside the window
xlift gate pgate top top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfollow bottom gate in vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lift gate control, minimum size
xpgup pgate trk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgdn pgate trk bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate to vss in hold
* keep this fast (35 ps fall): while the gate falls, xground already pulls the bottom plate
* down through xfollow and drags the input, which raises the pedestal.
xoff gate trkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sampling switch, 6u gives 155 ohm against an 18 mV pedestal
xswitch in gate out vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends bootstrap_switch
