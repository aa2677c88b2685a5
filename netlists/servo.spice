.subckt servo rep15 conv_a rst_n vsn vsp ivtc_a ivtc_b preset pbias nbias vdd vss

* margin stages, starved from vsn so their delays hold at lock
* the replica side is the slower by enough that rep15 leads conv_a by about 0.29 ns at tt, which
* leaves the code-15 switch about 0.15 ns to open after its track gate before the boost
xmp mg rep15 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn mg rep15 ms vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms ms vsn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm0 mg vss cap_cmim w=2u l=7.4u
xmi1 repd mg vdd vss sg13g2_inv_1
xmi2 repd_n repd vdd vss sg13g2_inv_1
xcp1 cg conv_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn1 cg conv_a cs vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs1 cs vsn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcc0 cg vss cap_cmim w=2u l=2u
xcc1 cg vss cap_cmim w=2u l=2u
xcc2 cg vss cap_cmim w=2u l=2u
xci1 conv_d cg vdd vss sg13g2_inv_1

* phase detector
* late is set by conv_d and cleared by the replica's low window. it still being set when conv_a rises
* means the line has stopped toggling, so up fires for the rest of the window and the line speeds up.
xlag lag late cg repd_n vdd vss sg13g2_a21o_1
xup up_n conv_a lag rsti_n vdd vss sg13g2_nand3_1
xlat late_n late repd conv_d vdd vss sg13g2_a21oi_1
xlatinv late late_n vdd vss sg13g2_inv_1
xdn dn repd_n conv_d late vdd vss sg13g2_nor3_1

* reset, also held by the power-on timer
xrst rst rst_n por_n vdd vss sg13g2_nand2_1
xrsti rsti_n rst vdd vss sg13g2_inv_1

* power-on timer: about 1.3 uA from the bias into 0.12 pF, so por falls about 70 ns after the bias comes
* up. pc sits at vdd at any steady supply, so por is low there and a reset then acts as rst_n alone
xporp pc pbias vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xporc pc vss cap_cmim w=9u l=9u
xpori1 por pc vdd vss sg13g2_inv_1
xpori2 por_n por vdd vss sg13g2_inv_1

* charge pump, about 6 uA, mirrored from the bias
* twice the first cut's pump with twice its control chain below keeps the loop's shape and halves its lock time
xpcs pu pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsw vctl up_n pu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsw vctl dn ne vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnen ne rsti_n nd vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncs nd nbias vss vss sg13_lv_nmos w=2.45u l=1u m=2 as=0.833p ad=0.833p ps=5.58u pd=5.58u

* loop capacitor, 1 pF
xcl vctl vss cap_cmim w=25.8u l=25.8u

* start value in reset
xtn vctl rst preset vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp vctl rsti_n preset vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* three more copies of the bias block's preset branch while por is high, so that the loop capacitor reaches
* the start value soon after the bias is up
xpq pq pbias vdd vdd sg13_lv_pmos w=3.2u l=1u m=3 as=1.088p ad=1.088p ps=7.08u pd=7.08u
xpqs preset por_n pq vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnq preset preset nq vss sg13_lv_nmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnqs nq por vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control to starve gates, the vsp diode two fingers of a quarter of a line starve device
* two fingers, not one, double the currents and so halve the time constants of vsp and vsn, which lets the
* loop run twice as fast with the same damping
xnvi vsp vctl vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd vsp vsp vdd vdd sg13_lv_pmos w=1u l=0.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the vsn branch has four fingers, so vsn holds twice the decoupling of vsp with the same time constant
xpm vsn vsp vdd vdd sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd vsn vsn vss vss sg13_lv_nmos w=0.5u l=0.5u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* four more fingers of the chain while por is high, gated from the preset, which equals the control then, so
* that vsp and vsn reach their start values with it; por is low at any steady supply, so they are off through
* any later reset and never touch a control set on vctl
xnvq vsp preset nvq vss sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnvqs nvq por vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdq vsp vsp pdq vdd sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdqs pdq por_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpmq vsn vsp pmq vdd sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpmqs pmq por_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndq vsn vsn ndq vss sg13_lv_nmos w=0.5u l=0.5u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xndqs ndq por vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vtc currents from a second copy of the control
* 6.8u outputs run the sources 20 % above the first cut's 5.7u, which shortens the ramps at slow_hot
* the lines kick vsp by about 25 mV each frame, and this copy keeps those kicks out of the vtc ramp current
xnvt vspt vctl vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdt vspt vspt vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpa ivtc_a vspt vdd vdd sg13_lv_pmos w=6.8u l=0.5u as=2.312p ad=2.312p ps=14.28u pd=14.28u
xpb ivtc_b vspt vdd vdd sg13_lv_pmos w=6.8u l=0.5u as=2.312p ad=2.312p ps=14.28u pd=14.28u
xcf vdd vspt cap_cmim w=26u l=26u

* starve line decoupling
* more than 0.6 pF a node on two fingers slows the vsn and vsp poles enough to make the loop ring
* the lines and margin stages of phase A kick vsn up during phase A's ramps only, so vsn carries 1.2 pF on
* its four fingers to cut that kick and the sampling delay's difference between the phases
xcn vsn vss cap_cmim w=28u l=28u
* 32 fF from vdd lifts vsn by about 0.9 mV for 30 mV of ripple at 96 MHz, so the starve current rises with vdd and
* cancels most of what is left of the bank a ramp's own rise with vdd
xcnv vsn vdd cap_cmim w=4.5u l=4.5u
xcp vdd vsp cap_cmim w=20u l=20u

.ends servo
