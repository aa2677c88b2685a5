delay line at every code, starve biases held at the servo's locked values
.param vsn=0.5 vsp=0.7
vsupply vdd 0 {vdd}
vsn vsn 0 {vsn}
vsp vsp 0 {vsp}
vgo go_src 0 pulse(0 {vdd} 1n 50p 50p 2.75n 4n)
rgo go_src go 50

* code n on line n, each loaded like an edge_gen input
xline0 go out0 0 0 0 0 vsn vsp vdd 0 delay_line
xload0 out0 0 cap_cmim w=4u l=4u
xline1 go out1 vdd 0 0 0 vsn vsp vdd 0 delay_line
xload1 out1 0 cap_cmim w=4u l=4u
xline2 go out2 0 vdd 0 0 vsn vsp vdd 0 delay_line
xload2 out2 0 cap_cmim w=4u l=4u
xline3 go out3 vdd vdd 0 0 vsn vsp vdd 0 delay_line
xload3 out3 0 cap_cmim w=4u l=4u
xline4 go out4 0 0 vdd 0 vsn vsp vdd 0 delay_line
xload4 out4 0 cap_cmim w=4u l=4u
xline5 go out5 vdd 0 vdd 0 vsn vsp vdd 0 delay_line
xload5 out5 0 cap_cmim w=4u l=4u
xline6 go out6 0 vdd vdd 0 vsn vsp vdd 0 delay_line
xload6 out6 0 cap_cmim w=4u l=4u
xline7 go out7 vdd vdd vdd 0 vsn vsp vdd 0 delay_line
xload7 out7 0 cap_cmim w=4u l=4u
xline8 go out8 0 0 0 vdd vsn vsp vdd 0 delay_line
xload8 out8 0 cap_cmim w=4u l=4u
xline9 go out9 vdd 0 0 vdd vsn vsp vdd 0 delay_line
xload9 out9 0 cap_cmim w=4u l=4u
xline10 go out10 0 vdd 0 vdd vsn vsp vdd 0 delay_line
xload10 out10 0 cap_cmim w=4u l=4u
xline11 go out11 vdd vdd 0 vdd vsn vsp vdd 0 delay_line
xload11 out11 0 cap_cmim w=4u l=4u
xline12 go out12 0 0 vdd vdd vsn vsp vdd 0 delay_line
xload12 out12 0 cap_cmim w=4u l=4u
xline13 go out13 vdd 0 vdd vdd vsn vsp vdd 0 delay_line
xload13 out13 0 cap_cmim w=4u l=4u
xline14 go out14 0 vdd vdd vdd vsn vsp vdd 0 delay_line
xload14 out14 0 cap_cmim w=4u l=4u
xline15 go out15 vdd vdd vdd vdd vsn vsp vdd 0 delay_line
xload15 out15 0 cap_cmim w=4u l=4u

.save v(go) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
.option klu
.tran 10p 10n
.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(go) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
.endc
.end
