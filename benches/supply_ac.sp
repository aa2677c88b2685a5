supply_ac: impedance at the ip's supply pins at the harmonics of the 4 ns frame
* the bench supply lead of the whole-circuit deck, 1 ohm and 1 nH, with the ip's decoupling
rsupply 0 supply_mid 1
lsupply supply_mid vdd 1n
xdecap vdd 0 supply_decap
iprobe 0 vdd dc 0 ac 1
.control
ac lin 40 250meg 10g
let impedance_re = real(v(vdd))
let impedance_im = imag(v(vdd))
set wr_singlescale
set wr_vecnames
wrdata impedance.txt impedance_re impedance_im
.endc
.end
