.subckt supply_decap vdd vss
* 16 x 1.35 pF keeps the 1 nH supply resonance near 1.1 GHz, clear of the 0.5 and 1 GHz clock lines
xc0 vdd vss cap_cmim w=30u l=30u
xc1 vdd vss cap_cmim w=30u l=30u
xc2 vdd vss cap_cmim w=30u l=30u
xc3 vdd vss cap_cmim w=30u l=30u
xc4 vdd vss cap_cmim w=30u l=30u
xc5 vdd vss cap_cmim w=30u l=30u
xc6 vdd vss cap_cmim w=30u l=30u
xc7 vdd vss cap_cmim w=30u l=30u
xc8 vdd vss cap_cmim w=30u l=30u
xc9 vdd vss cap_cmim w=30u l=30u
xc10 vdd vss cap_cmim w=30u l=30u
xc11 vdd vss cap_cmim w=30u l=30u
xc12 vdd vss cap_cmim w=30u l=30u
xc13 vdd vss cap_cmim w=30u l=30u
xc14 vdd vss cap_cmim w=30u l=30u
xc15 vdd vss cap_cmim w=30u l=30u
.ends
