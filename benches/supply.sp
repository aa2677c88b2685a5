bench supply with the ip's decoupling, poles of its impedance
* 1 ohm and 1 nH, the notch benches' supply lead, seen from the ip's supply pins
rsupply 0 supply_mid 1
lsupply supply_mid vdd 1n
xdecap vdd 0 supply_decap
iprobe 0 vdd dc 0 ac 1
.control
pz vdd 0 vdd 0 cur pol
print all
rusage time
.endc
.end
