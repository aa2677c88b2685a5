.subckt bootstrap_switch in out trk vdd vss

* track inverse, 4u so trkb turns on xoff and xground within 30 ps
xinvp trkb trk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinvn trkb trk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boot capacitor, 200 fF, about six times the gate load with xshield's drain
xboot top bottom cap_cmim w=11.5u l=11.5u

* recharge while holding, 2.8 ns is plenty for 1u
xcharge vdd gate top top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u drops the bottom plate with the gate, so xcharge never sees top against a low gate
xground bottom trkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top plate to the gate while tracking, 2u settles the gate well inside the window
xlift gate pgate top top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfollow bottom gate in vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bottom plate to the input from the track edge on. without it the plate floats while the
* gate charges and falls to -0.3 V, which put 1.66 V on xpgdn's gate at fast_hot
xinput bottom trk in vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lift gate control, minimum size
xpgup pgate trk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgdn pgate trk bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate to vss in hold
* keep this fast (35 ps fall): while the gate falls, xground already pulls the bottom plate
* down through xfollow and drags the input, which raises the pedestal.
* the gate reaches vin + vdd, so xoff sits under a thick-oxide device with its gate on vdd.
* that device conducts with up to 1.9 V across it while the gate falls, too much for sg13_lv
* 0.6u is the shortest length rated for 3.3 V. 8u keeps the gate load and the power of 0.45u,
* and the 30 ps of slower fall at slow_cold leaves every sampling margin where it was
xshield gate vdd shield vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 4u with xshield keeps the fall near the 2u device's alone
xoff shield trkb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sampling switch, 6u gives 155 ohm against an 18 mV pedestal
xswitch in gate out vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends bootstrap_switch
