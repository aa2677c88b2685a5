delay line through its 16 codes, starve biases held at the servo's locked values
.param vsn=0.5 vsp=0.7 hold=12n
vsupply vdd 0 {vdd}
vsn vsn 0 {vsn}
vsp vsp 0 {vsp}
vgo go_src 0 pulse(0 {vdd} 1n 50p 50p 2.75n 4n)
rgo go_src go 50

* code k from k * hold - 0.5 ns, while go is high and the rising edge has left the line; each
* code is held for three go periods and the bench reads the last, settled, edge
vcode0 c0 0 pulse(0 {vdd} {hold - 0.5n} 50p 50p {hold - 50p} {2 * hold})
vcode1 c1 0 pulse(0 {vdd} {2 * hold - 0.5n} 50p 50p {2 * hold - 50p} {4 * hold})
vcode2 c2 0 pulse(0 {vdd} {4 * hold - 0.5n} 50p 50p {4 * hold - 50p} {8 * hold})
vcode3 c3 0 pulse(0 {vdd} {8 * hold - 0.5n} 50p 50p {8 * hold - 50p} {16 * hold})

* one line, loaded like an edge_gen input
xline go out c0 c1 c2 c3 vsn vsp vdd 0 delay_line
xload out 0 cap_cmim w=4u l=4u

.save v(go) v(out) v(c0) v(c1) v(c2) v(c3)
.option klu
.tran 10p {16 * hold + 1n}
.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(go) v(out) v(c0) v(c1) v(c2) v(c3)
.endc
.end
