.subckt clock_rx clk ck vdd vss

* input inverter, small so the 50 ohm source sees about 8 fF
* 6u/2u: with 3u/1.5u ph_f came 38 ps later against ph than with the old 4u/2u driver on
* four clock pins, and the stronger pull-up halves that
xpin ckb clk vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnin ckb clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* driver for the sequencer clock pins and wire, about 65 fF, edges near 45 ps at tt
xpout ck ckb vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnout ck ckb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends clock_rx
