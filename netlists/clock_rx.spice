.subckt clock_rx clk ck vdd vss

* input inverter, small so the 50 ohm source sees about 4 fF
xpin ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnin ckb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver for the sequencer clock pins and wire, about 25 fF
xpout ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnout ck ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends clock_rx
