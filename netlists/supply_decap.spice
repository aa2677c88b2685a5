.subckt supply_decap vdd vss

* bare decoupling, 10 x 5.4 pF
* one phase's boost edge takes about 0.37 pC in 50 ps, 7 mV on 54 pF
xbare0 vdd vss cap_cmim w=60u l=60u
xbare1 vdd vss cap_cmim w=60u l=60u
xbare2 vdd vss cap_cmim w=60u l=60u
xbare3 vdd vss cap_cmim w=60u l=60u
xbare4 vdd vss cap_cmim w=60u l=60u
xbare5 vdd vss cap_cmim w=60u l=60u
xbare6 vdd vss cap_cmim w=60u l=60u
xbare7 vdd vss cap_cmim w=60u l=60u
xbare8 vdd vss cap_cmim w=60u l=60u
xbare9 vdd vss cap_cmim w=60u l=60u

* damping branch, 4.5 ohm and 108 pF
* 4.5 ohm is near sqrt(L/C) of a 1 nH supply lead on the bare 54 pF, and twice the bare
* capacitance keeps the pole Q near 0.9 (1.16 at slow_hot, where rsil is highest), where a
* bare cap alone rings at a Q near 7
xdamp damp_top vdd vss rsil w=20u l=11.7u
xdamp0 damp_top vss cap_cmim w=60u l=60u
xdamp1 damp_top vss cap_cmim w=60u l=60u
xdamp2 damp_top vss cap_cmim w=60u l=60u
xdamp3 damp_top vss cap_cmim w=60u l=60u
xdamp4 damp_top vss cap_cmim w=60u l=60u
xdamp5 damp_top vss cap_cmim w=60u l=60u
xdamp6 damp_top vss cap_cmim w=60u l=60u
xdamp7 damp_top vss cap_cmim w=60u l=60u
xdamp8 damp_top vss cap_cmim w=60u l=60u
xdamp9 damp_top vss cap_cmim w=60u l=60u
xdamp10 damp_top vss cap_cmim w=60u l=60u
xdamp11 damp_top vss cap_cmim w=60u l=60u
xdamp12 damp_top vss cap_cmim w=60u l=60u
xdamp13 damp_top vss cap_cmim w=60u l=60u
xdamp14 damp_top vss cap_cmim w=60u l=60u
xdamp15 damp_top vss cap_cmim w=60u l=60u
xdamp16 damp_top vss cap_cmim w=60u l=60u
xdamp17 damp_top vss cap_cmim w=60u l=60u
xdamp18 damp_top vss cap_cmim w=60u l=60u
xdamp19 damp_top vss cap_cmim w=60u l=60u

.ends supply_decap
