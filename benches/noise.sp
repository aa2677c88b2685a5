converter noise during a ramp, estimate from .noise and sampled kT/C
* ngspice has no periodic noise analysis: the source's noise current is taken at a mid-ramp
* operating point and integrated over the discharge time in the post script
.include $ROOT/netlists/vtc_core.spice
.param vnode=0.75 iref_typ=46.7u
vsupply vdd 0 {vdd}
vconv conv 0 {vdd}
vforce force 0 0
vclr clr 0 0
* the servo holds k x vdd, so the reference current scales with the supply
iref vdd iref {iref_typ * vdd / 1.2}
vhold hold 0 {vnode} ac 0
vsense hold s1p 0
vrest1n s1n 0 0.9
vrest2p s2p 0 0.9
vrest2n s2n 0 0.9
xcore s1p s1n s2p s2n conv force clr iref start stop vdd 0 vtc_core
hsense out 0 vsense 1
.control
op
let current = i(vsense) * 1e6
echo "source_current_ua = $&current"
noise v(out) vhold dec 20 1meg 20g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
