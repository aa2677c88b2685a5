.subckt bias preset pbias nbias vdd vss

* beta multiplier, about 21 uA a branch
* moderate inversion with a long rsil, where the resistor's positive tempco offsets most of the mobility drift
xn1 nbias nbias vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xn2 pbias nbias rs vss sg13_lv_nmos w=64u l=1u as=21.76p ad=21.76p ps=128.68u pd=128.68u
xr1 rs vss vss rsil w=0.5u l=330u
xp1 nbias pbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* xsu1 holds st low and xsu3 feeds nbias until the core current, mirrored by xsu2, pulls st up
xsu1 st vdd vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu2 st pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu3 nbias st vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* servo start value
* a copy of the servo input device at about 16 uA, so the code-15 replica starts faster than its lock point
xpp preset pbias vdd vdd sg13_lv_pmos w=3.2u l=1u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xnp preset preset vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling against charge pump kicks
xcdp vdd pbias cap_cmim w=13u l=13u
xcdn nbias vss cap_cmim w=13u l=13u

.ends bias
