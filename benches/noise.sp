converter noise during a ramp, estimate from .noise and sampled kT/C
* ngspice has no periodic noise analysis: each term is taken from .noise at its own operating
* point and integrated over its own window in the post script
.include $ROOT/netlists/vtc_core.spice
* iref_typ follows the servo's 6.8u output devices
.param iref_typ=55.7u
vsupply vdd 0 {vdd}
vconv conv 0 {vdd}
vforce force 0 0
* clear held on, so both output latches stay low and channel 2's enable can rise
vclr clr 0 {vdd}
* the servo holds k x vdd, so the reference current scales with the supply
iref vdd iref {iref_typ * vdd / 1.2}

* held node 1p from a source
vhold hold 0 0.75 ac 0
vsense hold s1p 0
vrest1n s1n 0 0.9
vrest2p s2p 0 0.9
vrest2n s2n 0 0.9
xcore s1p s1n s2p s2n conv force clr iref start stop vdd 0 vtc_core
hsense out 0 vsense 1

* a second converter whose 1p node is released at 0.1 ns and ramps through its own detector,
* for the delays and slopes. the bench switch stays out of the .noise path because ngspice
* reads it open in the small-signal analyses
iref_ramp vdd iref_ramp {iref_typ * vdd / 1.2}
vstart ramp_hold 0 0.85
vrelease release 0 pwl(0 1 0.1n 1 0.12n 0)
shold ramp_hold ramp_1p release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
xramp ramp_1p s1n s2p s2n conv force clr iref_ramp ramp_start ramp_stop vdd 0 vtc_core

.control
set wr_singlescale
set wr_vecnames
let half = @vsupply[dc] / 2
echo "supply_v = $&@vsupply[dc]"

* switching points: the armed crossing of 1p, and channel 2's enable
dc vhold 0.3 0.9 0.2m
meas dc detector_threshold find v(hold) when v(xcore.xcontrol.cross_b_1p)=$&half
meas dc handover_threshold find v(hold) when v(xcore.en_2p)=$&half
set threshold = $&detector_threshold
set handover = $&handover_threshold
echo "detector_threshold_v = $threshold"

* mid-scale start, input at common mode and the boost lift of 100 fF in 425 fF
let start = 0.6 + @vsupply[dc] * 100 / 425
let middle = (start + detector_threshold) / 2
set start = $&start
set middle = $&middle
echo "ramp_start_v = $start"

* sources, gate filters and reference at mid-ramp
alter vhold dc = $middle
op
let current = i(vsense) * 1e6
echo "source_current_ua = $&current"
noise v(out) vhold dec 20 1meg 20g 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_n.xcore.xcontrol.xfilt_1p.nr1
+ onoise_n.xcore.xcontrol.xref.nsg13_lv_nmos onoise_n.xcore.xcontrol.xref_deg.nr1

* detector at its switching point, referred to the held node, and the arm gate after it
alter vhold dc = $threshold
noise v(xcore.xcontrol.cross_b_1p) vhold dec 20 1meg 100g 1
setplot noise3
wrdata detector.txt inoise_spectrum onoise_spectrum
+ onoise_n.xcore.xcontrol.xcross_pa_1p.nsg13_lv_pmos onoise_n.xcore.xcontrol.xcross_pb_1p.nsg13_lv_pmos
+ onoise_n.xcore.xcontrol.xcross_na_1p.nsg13_lv_nmos onoise_n.xcore.xcontrol.xcross_nb_1p.nsg13_lv_nmos

* enable gates of channel 2 at their switching point, their own noise only
alter vhold dc = $handover
noise v(xcore.en_2p) vhold dec 20 1meg 100g 1
setplot noise5
wrdata handover.txt onoise_spectrum onoise_n.xcore.xcontrol.xen_p_2p.nsg13_lv_pmos
+ onoise_n.xcore.xcontrol.xen_na_2p.nsg13_lv_nmos onoise_n.xcore.xcontrol.xen_nb_2p.nsg13_lv_nmos
+ onoise_n.xcore.xcontrol.xrail_p_2p.nsg13_lv_pmos onoise_n.xcore.xcontrol.xrail_n_2p.nsg13_lv_nmos

* the node's own ramp through the detector and the handover
alter vstart dc = $start
tran 1p 1.2n
wrdata ramp.txt v(ramp_1p) v(xramp.hit_1p) v(xramp.xcontrol.cross_b_1p) v(xramp.en_2p)
rusage time
.endc
.end
