Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at tt
unless a corner is named.

Channel gain mismatch in the first converter core
-------------------------------------------------

The first core gave channel 2 a slope 5.8 % above channel 1, which alone limits the null near
25 dB. The four current sources shared one gate node. Turning on the two channel-1 sources kicked
it by about 15 mV, and it recovered slowly while channel 2 ramped, so the two stages ran at
different currents. Every source now has its own gate node, filtered from the reference through
40 kohm of rsil and 0.5 pF, so each ramp sees only its own turn-on transient. The difference fell
to -0.14 % at tt and +0.23 % at fast_hot. At slow_cold it is still -0.67 %.

Slow threshold detector
-----------------------

The first core took 1.64 ns from conv to the last crossing at full scale. Its detector was a NOR
with a keeper and tripped about 200 ps after the node crossed, and the keeper loop also stopped the
operating point with floating held nodes. The detector is now a plain inverter supplied from the
boost node, so it cannot trip before the lift, followed by the arm gate. Conversion came down to
1.27 ns at tt, still above the frame's force time. At slow_cold the inverter sits near the
devices' threshold and lags 230 ps on its own, so the row stays open.

Whole-circuit simulation cost
-----------------------------

The first whole-circuit run had about 1200 MOS and took 8.7 min for 60 ns at reltol 1e-4, which
puts one null record near 40 CPU-min. Relaxing reltol to 1e-3 cut the time points per ns by 2.6
times. The converter core was cut from 114 to 69 MOS. The sequencer, at 426 MOS, is now the
largest block in the run.

With the drawn array extracted, CI ran past its 120 min limit. Magic extracts every finger of a
multi-finger device as a transistor of its own, so each array came to 174 MOS, and 78 of them were
dummies with every terminal on vss. A notch run took 43 CPU-min at tt (251 s lock, 567 s single
channel, 1764 s null), and the device models took 92 % of it. Each transistor dummy slot now
holds only its two outer fingers, which keeps every real device's neighbours where they were and
brings the array to 116 MOS. The whole-circuit deck integrates with the trapezoidal rule and KLU.
This cut the single-channel and null runs by 21 and 23 % at tt and by 31 and 29 % at fast_hot,
and the null moved from 32.2 to 32.5 dB at tt and from 33.6 to 32.5 dB at fast_hot (scratch
clone, extracted array with full dummies, 2026-12-20). With trap, the lock run at both slow
corners and the null run at slow_hot took about ten steps after a breakpoint that the printed
time did not resolve, and the measurement refused the repeated times. Of the rows that print the
same time, the last one now stands. The block decks were left on gear.

The start-up deck caps its time step at 2 ns, since nothing switches during the ramp. The 10 us
ramp then costs 524 CPU-s at slow_cold and 562 CPU-s at tt, against 846 and 797 CPU-s with the
former 200 ps cap (startup bench, schematic, netlists before replica_load, 2026-12-21). After the
ramp the steps follow the clock edges, so the cap changes little there. With the 100 ns ramp at
slow_cold the settling reads 126.7, 131.8 and 129.6 ns with caps of 20 ps, 200 ps and 2 ns. With
the 10 us ramp at slow_cold it reads 69.7 ns against 37.6 ns with the 200 ps cap, because vsp's
last millivolt of dither falls on either side of the 1 % band, and at tt both caps read 56.9 ns.

Sampling margin at code 15
--------------------------

The servo placed the code-15 line output 0.14 ns before the boost at tt, but the track gate adds
58 to 101 ps after the line output, and the bootstrapped gate then needs tens of picoseconds to
fall. The timing bench read a start margin of 0.4 ps at tt, so channel 2's switch was still
closing when its node was lifted. The first whole-circuit null came out at 22 dB with the residue
in phase with the signal, an 8 % gain error of channel 2 against channel 1. The servo's margin
stage was lengthened so that the line output leads the boost by about 0.15 ns more, which gives a
start margin of 109 ps at tt. The null stayed at 21.5 dB, so the margin was not the cause of the
gain error. The cause was the supply ringing of the next entry.

Supply ringing and channel 2's gain
-----------------------------------

With the margin fixed the null was still 21.5 dB at tt, and channel 2's gain sat 5.5 % above
channel 1's. The IP's decoupling was 21.6 pF of bare cap_cmim. With the bench's 1 ohm and 1 nH
supply lead it formed a tank at 1.08 GHz with a Q near 7, which the 1 GHz clock harmonic rang to
72 mV p-p with no external ripple (notch bench at tt, schematic, 2026-12-20). The ringing has the
same phase in every frame, so it does not average out, and channel 2 ramps and crosses on a
different part of it than channel 1. The review of the first cut found this with the same
netlists on an ideal supply, where the null was 45.6 dB.

supply_decap now holds 54 pF bare and a damping branch of 4.5 ohm of rsil in series with 108 pF.
The highest pole Q of the supply lead fell to 0.87 at tt and 1.16 at slow_hot (supply bench). In
the notch bench at tt the IP's own ringing fell to 12 mV p-p, channel 2's gain error to 0.62 %
and the null to 43.3 dB, with a timing error of 4.7 ps left in quadrature (schematic, CI run of
2026-12-20).

Full scale twice too large in the benches
-----------------------------------------

The bench sources first took the differential peak-to-peak amplitude as each half's peak, so
every input ran at twice full scale. The converters clipped at the force, and the single-channel
reference lost amplitude. Each half now swings a quarter of the differential peak-to-peak value.

Odd records and the interleaving image
--------------------------------------

Phases A and B differ in gain and offset, which puts an image of each tone at 250 MHz less the
tone. With 125 or 25 samples that image falls between bins and leaks into the tone's bin. The
measurement now fits each tone, its image and the phases' offset by least squares at their known
frequencies instead of reading FFT bins.

Servo preset at reset
---------------------

The whole-circuit runs start with the servo's control set to its locked value, but a 4 ns reset
at the start connected the control to the bias preset and undid it, so the realised delay drifted
by 60 ps through the record. Reset now lasts 50 ps in those runs, and the null run starts from the
control that the single-channel run settled on.

Operating point of the timing blocks at slow_cold
-------------------------------------------------

The block run of the servo, lines and edge_gen stopped at slow_cold with no operating point
("timestep too small" at edge_gen's ph_n). A 1 Tohm shunt on every node (the rshunt option) lets
it converge and draws 1 pA at most.

Lock run that stops once locked
-------------------------------

Every whole-circuit bench first locks the servo in a 440 ns run of the timing blocks, about
450 CPU s at each corner and sample. A trial lock run stopped at the first 40 ns window whose mean
control agreed with the window before it within 0.25 mV. At tt it stopped at 170 ns with the
control still 1.1 mV from its settled value, because two windows on either side of a turning
point of the servo's ringing approach agree. With three windows in a row it stopped at 410 ns at
tt and found no lock by 440 ns at fast_hot (scratch copy, schematic, 2026-12-20). The benches
therefore run the lock for a fixed time. Over 240 to 280 ns the control came within 0.25 % of its
400 to 440 ns mean at slow_cold, slow_hot and fast_hot (timing blocks alone, schematic), so the
lock run was cut to 280 ns. With the faster servo of the next entries, the mean over 150 to 190 ns
came within 0.28 mV of the 400 to 440 ns mean at every corner, fast_hot being the farthest (lock
runs of the timing blocks, schematic, 2026-12-21), and the lock run now ends at 190 ns.

Code steps under mismatch
-------------------------

In the CI run of 2026-12-21 the mismatch samples read step_error_pct of 57 to 142 %, with one
inverted step in samples 6 and 7, against 8.1 % at tt. The code sweep simulated 16 separate lines,
one at each code, and under mismatch every line drew its own devices, so each step carried the
difference between two lines as well as the bank's own step. The sweep now steps one line through
its 16 codes, three go periods a code, and reads the last edge of each code. On the same locked
biases the eight samples read 7.0 to 8.6 % with no inversion, and tt reads 7.6 % with a mean step
of 89.4 ps (codes deck alone, schematic, with the locked biases and mismatch draws of that
CI run, 2026-12-21).

Converter sources out of saturation at slow_hot
-----------------------------------------------

Lowering the reference from 1.7u to 1.2u moved k only from 0.91 to 0.85 ns/V at slow_hot. The
source had 0.06 V from drain to source, because the 60u rsil dropped 0.34 V and the enable at
1.08 V left only 0.40 V at the source's drain. The node cascode was doubled to 48u, the
degeneration shortened to 45u and the reference set to 1.6u (1:15 of a source). A trial with
50u of rsil and a 1.5u reference gave 300.4 uV of noise at slow_hot and 60u gave 309 uV, because
more degeneration pushed the source out of saturation again. 45u gives 295.0 uV (noise bench,
schematic, 2026-12-20).

Converter control edges
-----------------------

Four faults were found while channel 2 was moved onto a dump path (timing bench and a converter
block deck, schematic, 2026-12-20).

- A 1:4 taper inside vtc_control delayed the boost from 247 to 327 ps at slow_hot. conv is now
  tapered in edge_gen, and the boost driver's first stage has a strong NMOS.
- Under the heavier gate load the arm came 190 ps after the boost. Its driver is now 2u and 1u.
- Driving channel 2's dump gate from channel 1's crossing left both cascodes on for about 100 ps,
  so only part of the source current reached the node. The dump gate is now an AOI of boost_b,
  the detector output and arm, and falls about 35 ps after the enable rises.
- busy fell 10 to 40 ps before conv, which opened the track window before the converter reset.
  The busy pull-down is now 0.5u. A half-size reset unit for phase B then reset phase B too early
  at slow_hot, so it was put back.

Faster servo lock
-----------------

Three loop changes were tried for a lock within 150 ns of the preset, where fast_hot takes about
195 ns (timing blocks alone and startup bench, schematic, 2026-12-20).

- A 0.5 pF loop capacitor rang with a period near 90 ns at fast_hot, because of the lag of the
  vsp and vsn poles. A 60 kohm rppd zero stopped the ringing and locked in 66 to 101 ns at every
  corner.
- With the zero at slow_hot and the 100 ns ramp, the control ran down to 0 V. At release vsp was
  still near vdd, the lines stood still, and the detector read the stuck replica as early. Seven
  switched copies of the control chain, on only in reset, bring vsp and vsn up with the control.
- At slow_cold the zero loop then locked up with the control at 0.26 V, because the control fell
  back through the 60 kohm to the lagging 0.5 pF node after release. Presetting that node and
  shorting the zero in reset held it for 300 ns, after which it ran to 0 V again. The cause was
  not found.

The loop went back to the bare 1 pF capacitor, with the switched chain copies and three more
copies of the preset branch in reset. These brought bias_startup with the 100 ns ramp from 430 to
377 ns at slow_cold and from 601 to 308 ns at slow_hot (startup bench). In the whole-circuit runs,
which start from the locked control with a 50 ps reset, they kicked the control up by 14 mV within
1 ns, and the servo still rang by 5 mV 200 ns later. The null at tt fell to 28.4 dB, with 2.4 % of
gain error and -47 ps of timing error, and the other corners to 29.9 to 30.7 dB (notch bench,
extracted array, CI run of 2026-12-20, stopped after the notch runs). The copies were taken out,
so the servo is the first cut's again. A series resistance of 500 ohm on the start-up
bench's phase sources moved the 'timestep too small' stop of the 10 us ramp later at fast_hot and
added one at tt, so it was taken out again.

Slow start-up and lock of the servo
-----------------------------------

Two causes made bias_startup 584 ns at slow_hot with the 100 ns ramp (startup bench, schematic,
2026-12-20). First, the servo was released at the end of the ramp while its start values were
still coming up: the bias only starts near 0.7 V of supply, 65 ns into the ramp, the 16 uA preset
branch had brought the 1 pF control only to 0.29 V of its 0.48 V preset, and with the control that
low vsp was still at 1.03 V, so the lines stood still and the loop first ran the wrong way. Second,
the loop itself is slow: from the preset it reached 1 mV of its final control (4 ns frame average)
173 ns after reset at slow_hot, 204 ns at tt and 217 ns at fast_hot (lock runs of the timing
blocks). Its speed was set by the pump against the lag of vsp and vsn, whose diodes run at only a
few uA at fast_hot; at slow_hot the control overshot by 3.5 mV and crept back.

The servo now holds its own reset until about 70 ns after the bias comes up, with a power-on timer
of 1.3 uA from pbias into 0.12 pF. While that timer runs, three more copies of the preset branch
and four more fingers of the control chain, the chain copies gated from the preset, bring the
control, vsp and vsn to their start values. The timer's node sits at vdd at any steady supply, so
all of this is off in the whole-circuit runs, which start with the supply up, and their 50 ps
reset acts as before: no device that switches with the reset has its gate on the control, which
the earlier switched chain had (see Faster servo lock). The control chain now has two fingers of
each device and the pump twice the current, which keeps the loop's shape and halves its time:
1 mV of the final control is reached 83 ns after reset at tt, 111 ns at fast_hot, 92 ns at
slow_hot and 50 ns at slow_cold (lock runs, schematic). A pump boost that acted only on pulses
longer than a delay gate was tried first and dropped: the locked loop itself makes up and down
pulses of about 0.3 ns every frame, so with a 0.15 ns gate the boost ran at lock and the loop
cycled by 50 mV at fast_hot, and with a 0.4 ns gate it moved the slow_hot lock by 11 mV.

bias_startup is now 98 ns at slow_hot and 103 ns at slow_cold with the 100 ns ramp, and 56, 40,
72 and 99 ns at tt, slow_cold, slow_hot and fast_hot with the 10 us ramp (startup bench,
schematic, 2026-12-21); the settled replica reads 1.80 to 1.87 ns. The tt and fast_hot runs with
the 100 ns ramp stop in ngspice (below); up to the stop they read 86 ns at tt and 103 ns at
fast_hot. In the whole-circuit runs the control moves 0.2 mV at the 50 ps reset release. At tt the
block lock is 0.4309 V against 0.4282 V before, the whole-circuit control 0.4360 V against
0.4345 V, and the null 32.6 dB with 2.34 % of gain error against 32.2 dB and 2.38 % (notch bench,
extracted array). The doubled chain adds about 23 uA of supply current at tt.

Solver stop at edge_gen's ph_n
------------------------------

The start-up runs could stop with 'timestep too small', trouble with node xedges.ph_n: at 310.3 ns
at fast_hot with the first cut's servo, and with the new servo at 198.3 ns at fast_hot and 548.4 ns
at tt (100 ns ramp). Numerical changes only moved the stop. A 10 uV node tolerance carried the
first-cut run past 310 ns but stopped the new servo's fast_hot run at 580.3 ns, and 5 fF of wire on
ph_n let the runs with the 100 ns ramp complete but stopped the fast_hot run with the 10 us ramp at
10.38 us. None of these was kept.

ph_comp was then passed from ph_n through a transmission gate, so its only path to a rail ran
through two devices in series, the gate and the on device of the ph_n inverter, both at zero
drain-source voltage once settled. ph_comp is also the upper gate of the clr, force, conv and busy
stacks, whose lower gates are ph_f and the reset taps, so each of their edges kicks it through the
overlap capacitance of those devices. The devices' currents and voltages saved up to each stop show
the same sequence. At fast_hot the ph_f rise at 198.05 ns pulled ph_comp to -27 mV and ph_n to
-7.8 mV with ph high. At tt the ph_f fall at 548.0 ns pulled ph_comp 21 mV and ph_n 6.7 mV under
vdd with ph low. Both nodes then settled back together, ph_comp behind ph_n, and the last
accepted point lies just past the rail (ph_n 41 uV and ph_comp 77 uV above vss at fast_hot,
0.16 mV and 0.72 mV above vdd at tt). In that step the drain-source voltage of the inverter's on
device and of both gate devices changed sign at once, where PSP swaps drain and source, and no step
down to 2.5e-22 s converged. A node held by a single on device, such as ph_true, crosses its rail in
the same way without a stop.

ph_comp now has its own path from ph, three inverters whose last stage is a copy of ph_true's 2u/1u
driver with the same load, so every node of the splitter is held by one on device. The first two
stages (0.8u/0.4u and 1.8u/0.9u) are together as fast as the ph_n stage, whose inverter is now
1.2u/0.6u because it no longer charges ph_comp's load through the gate. ph_true rises 122.4 ps after
ph at tt (121.7 ps before) and ph_comp 123.0 ps after ph falls (137.4 ps before), and the two frame
starts are within 6 ps of each other at every corner (edge_gen alone with vsn and vsp at vdd/2,
schematic, 2026-12-21). The gate's slow tail had put go_b 56 ps behind go_a at tt, 82 ps at
slow_hot and 23 ps at fast_hot, and go_b now rises within 8 ps of go_a there. Phase B's sampling
instants therefore come 34 to 93 ps earlier against its own conv and reset, which lengthens its
start margin and shortens its track window by as much.

The start-up runs now complete at tt and fast_hot. bias_startup reads 84.8 ns at tt and 95.7 ns at
fast_hot with the 100 ns ramp, and 54.0 and 99.3 ns with the 10 us ramp, and the settled replica
1.81 ns in all four (startup bench, schematic, 2026-12-21). With the 100 ns ramp it reads 114.6 ns
at slow_cold and 152.3 ns at slow_hot against 103 and 98 ns before, with the replica at 1.73 and
1.81 ns, and with the 10 us ramp 53.5 and 125.6 ns against 40 and 72 ns, with the replica at 1.72
and 1.81 ns. In the timing bench at code 15 phase B's track window is now the shorter one, 1.045 ns
at tt and 1.111 ns at fast_hot against 1.126 and 1.199 ns for phase A, and start_margin is 172.0
and 180.3 ps, set by phase A. edge_pairs and early_crossings stay 0 at both corners (timing bench,
schematic, 2026-12-21).

The stop came back once more in ``make crossed`` on 2026-12-22, at 716.8 ns in the start-up run at
ff, 1.32 V and 125 C with the slow passives (100 ns ramp). The other five crossings completed, and
the start-up deck holds none of the converter devices that changed that day. The case is listed.

Drawn core
----------

The first layout of the matched array failed DRC where the gate contacts of the outer 0.13 um
fingers stood past the poly, and where a Via1 sat at the end of a Metal2 line. The poly and
Metal1 straps were extended. With the first routing the held nodes of one converter coupled
17.3 fF (1p to 1n) and 20.0 fF (2p to 2n). Vss shields on both sides of every node bar cut this to
6.8 and 9.7 fF. The first core bench read each threshold at its detector's crossing during the
ramp, which lags the node by 50 to 100 mV and read 450 mV at slow_cold against 521 mV from a
static sweep. The threshold now comes from a .dc sweep of each detector after the transient.

Drawing the detectors added 3.4 fF of wiring to each detector output, against a light schematic
load on channel 2's (one 2u gate), and 28 fF to the boost. In the timing bench at tt (extracted
array, 2026-12-21) the boost came 1.3 ps later after conv and channel 1's crossings followed it,
while channel 2's came 4 ps later still, because its detectors switch 8 mV further down their
nodes' ramps. conversion_ns read 0.7984 against 0.7913 with the detectors on their schematic in
vtc_control, headroom_mv 214.6 against 208.6, rail_margin_mv 190.6 against 188.9, track_ns 1.0415
against 1.0409 and start_margin_ps 158.5 against 158.2.

With the schematic array START and STOP were exactly symmetric, and the ripple spur read the
simulator's zero. The extracted array breaks that symmetry, so the spur has been a measurement
since the array was drawn.

Channel gain error of the extracted array
-----------------------------------------

With the drawn array extracted in every notch bench, channel 2's gain sat 2.4 % above channel
1's at tt and 1.6 to 2.7 % at the other corners and samples, against -0.08 % on the schematic
with the same control. The null at tt fell from 46.9 to 32.2 dB (notch bench, extracted array,
CI run of 2026-12-20).

The cause was the coupling between the p and n nodes of one channel, 7.3 fF in channel 1 and
10.1 fF in channel 2, which the grid made by placing the two nodes of a channel side by side and
running their tracks in pairs. Channel 1's nodes start together at the boost. Once the first has
crossed, the later one also charges the coupling to its stopped partner, which stretches the
channel's time difference by about Cc/C. Channel 2's nodes start at channel 1's two crossings,
and in the time between them the node that started first drags its held partner down. This
takes about twice its coupling off channel 1's difference before channel 2's own crossings
stretch it again. The gain ratio therefore moves by about (2 Cc2 - Cc1)/C, close to 3 %. The
remaining -0.7 % came from channel 1's nodes, whose bars were the lowest and whose tracks were
the longest in the bar field, carrying 3.6 fF more to vss than channel 2's. A converter deck
with equal held inputs on both channels read the ratio at +2.56 % on the extraction, -0.26 % on
the schematic and -1.08 % with only the two p-to-n couplings taken out of the extraction (tt,
2026-12-20).

Couplings between the channels matter less. Those between nodes of one polarity (1p to 2p, 1n
to 2n) lower channel 1's gain and those of opposite polarity raise it, each by about half its
value over the node capacitance, so only the difference of the two sums counts.

Every column of the grid now pairs two nodes of one polarity (1p with 2p, 1n with 2n), so no p
unit of a channel touches its n unit. The columns are 16 um apart, which still fits within the
transistor rows, and the area stays at 10227 um2. The tracks run beside the plates, 5 um off
each column's centre, and reach their own units through TopMetal1 tabs. Every track and every
held-node Metal3 runs through the whole bar field, so the four nodes see the same wiring there.
The couplings are now 0.95 fF (1p to 1n) and 0.97 fF (2p to 2n), the sums of one and of opposite
polarity 8.0 and 8.1 fF, and the wiring 48.9, 49.3, 48.8 and 49.6 fF on s1p, s1n, s2p and s2n.
The converter deck reads +0.15 % at tt, and the notch bench at tt gives 0.13 % of gain error,
8.9 ps of timing error and a null of 44.8 dB (extracted array, 2026-12-21). Before the Metal3
was run through the bar field, a vss shield on TopMetal2 along the middle of each column moved
the ratio only from +0.32 to +0.27 % and added about 4 fF to every node, so it was left out.

Converter timing at the slow corners
------------------------------------

At slow_hot every full-scale conversion ran past its reset. The resets came 1.08 to 1.26 ns after
conv and channel 2's last crossings 1.21 to 1.35 ns after it, so STOP was forced in every frame,
and conversion_time read 1.347 ns there and 1.268 ns at slow_cold. track_time read 0.964 ns at
slow_cold (timing bench, extracted array, 2026-12-21).

Three causes were found. At 1.08 V the threshold inverters switch with both devices near their
threshold, and channel 1's detector, loaded by 16u of gates, took about 135 ps against 86 ps for
channel 2's. The hand-over then took about 200 ps, because cross_b, the 48u cascode gate behind
en_2p and the dump gate each switch a slow edge in turn (converter block deck at slow_hot). START
came 180 to 210 ps after channel 2's crossing, because the latch was set through two 1.5u NMOS in
series and drove its load with 4u.
Phase A's reset also came 80 to 100 ps after phase B's in the whole circuit, although the two
edges agree within 20 ps in an edge_gen deck with ideal ph and ph_f, so the difference arises
upstream of the reset stages.

The NAND after each channel-1 detector has 6u on hit and 16u on arm, the dump gate a 3u and 6u
pull-down, the latches 2u and 8u set devices and an 8u and 3u output, the boost driver a 120u
pull-up and the arm driver 4u and 2u. The pmos reset stage carries two and a half units instead
of five, half a unit on reset_mid delays both phases, and two inverters put each force about
0.1 ns before its reset instead of 0.15 to 0.18 ns. conversion_time now reads 1.326 ns at slow_hot
and 1.263 ns at slow_cold, START follows channel 2's crossing by 130 to 150 ps, and the phases
reset within 15 ps of each other (timing bench, extracted array, 2026-12-21). The detectors and
the hand-over gained only 5 to 25 ps in the whole circuit, the conversions at slow_hot are still
forced, and the row stays open.

Two hand-over trials failed in a converter block deck at slow_hot. An NMOS follower from the boost
precharged en_2p to about 0.65 V, which cut the hand-over to 100 ps, but the cascode then
conducted while channel 1 ramped. Channel 2's held node fell 70 mV before its turn at slow_hot and
more at fast_hot, which is a gain error between the channels. A strong dump pull-down without the precharge
let mid collapse before the enable rose and stretched the hand-over to 240 ps. Both were dropped.

The window that sets track_time at slow_cold is channel 2's at code 15 in phase A. It opens on the
falling edge of the line output, 1.3 to 1.4 ns after the reset, and not on busy, so the earlier
reset does not widen it, and it reads 0.946 ns. Phase B's window at code 15 is 1.139 ns.
Channel 1's window of phase A, which opens on busy, went from 0.984 to 1.048 ns.

Sampling delay under supply ripple
----------------------------------

With 30 mV of ripple at 96 MHz, channel 2's sampling delay moved 148 ps p-p at tt, and the
interferer's sidebands at 4 and 196 MHz were -34.3 and -36.1 dBc (notch bench, extracted array,
CI run of 2026-12-21). The starve biases were suspected first, but they follow the supply, because
xcp ties vsp to vdd and xcn ties vsn to vss. A deck of the timing blocks alone was run with the
servo held in reset at its locked control of 0.4309 V and 30 mV at 96 MHz on an ideal supply. There
vsn moved 0.4 mV and vdd less vsp 0.7 mV, and the delay moved 115 ps p-p within each phase. With
both biases replaced by ideal sources it moved 121 ps (tt, schematic, 2026-12-21), so the biases
account for a few picoseconds at most.

The cause was bank a, which returned to vss. Its node starts at vdd when go rises, and the next
inverter trips at a level that follows vdd, so the ramp had to cover the supply's change over its
own length as well as its fixed drop. The ramp lasts about 1.7 ns, and at 96 MHz that change
reaches 2 x 30 mV x sin(pi x 96 MHz x 1.7 ns), about 29 mV. The node falls at 0.55 V/ns near the
trip, which gives about 53 ps either way against 58 to 61 ps in the deck, and the delay lagged the
supply by close to 90 degrees, as a difference of two supply samples 1.7 ns apart does.

Bank a now returns to vdd through pmos switches, each gated from its code bit by a local inverter,
so the node keeps its distance from vdd through the ramp. The deck then read 12 ps p-p within each
phase, but phase A's delays sat 12 ps below phase B's. The code-15 replica and the servo's margin
stages run in phase A only, and their kicks held vsn 1.9 mV higher during phase A's ramps than
during phase B's. The vsn branch of the servo's chain now has four fingers and vsn 1.2 pF of
decoupling, which keeps its time constant and so the loop's shape and cuts the kicks. A further
32 fF from vdd to vsn makes the starve current rise with the supply and takes out most of the
small delay rise with vdd that was left. The deck now reads 17 ps p-p over both phases and 7 to
9 ps within each, and read 14 ps with the wider switches described below.

In the notch bench at tt the bank change alone, with those wider switches, brought the spread to
22.6 ps and the sidebands to -51.0 and -45.6 dBc, and the null to 50.3 dB. With every change the
spread is 20.1 ps, the sidebands -49.6 and -48.5 dBc, the null 50.7 dB and the step 88.0 ps with
5.6 % of step error (extracted array, 2026-12-21). Without external ripple the spread is 9.5 ps,
so the IP's own supply ringing and the difference between the phases now make up about half of it.

Switches of twice bank b's widths, chosen first for the same rc, loaded the node through the off
units' floating plates. At the same biases the code-0 delay rose from 600 to 664 ps and the step
fell from 88.1 to 83.3 ps (codes deck, tt, schematic, 2026-12-21). Scaled alike, slow_cold's
84.1 ps would have come to about 79.5 ps. At bank b's widths the code-0 delay is 585 ps and the
step 87.4 ps.

The servo still locks to one period. With every change the start-up bench reads 82 ns with the
100 ns ramp and 63 ns with the 10 us ramp at slow_hot, with the replica at 1.87 and 1.86 ns. At
fast_hot both runs stop at edge_gen's ph_n, at 628.4 ns and 10.66 us (see Solver stop at
edge_gen's ph_n), and up to the stops they read 96 and 99 ns with the replica at 1.82 and 1.83 ns
(schematic, 2026-12-21). The fast_hot run with the 10 us ramp completed before these changes.
With ph_comp on its own inverter path (see Solver stop at edge_gen's ph_n) the fast_hot run with
the 100 ns ramp completes and reads 92.1 ns (startup bench, schematic, CI run of 2026-12-21).

Core bench on the drawn array alone
-----------------------------------

With the threshold inverters drawn in vtc_array, the core bench holds the extracted array alone and
drives it from bench sources. The old bench took its reference from a copy of the servo's output
device at a fixed source-gate voltage of 0.67 V, which gave 41.8, 29.1 and 59.8 uA at tt, slow_cold
and fast_hot. With the servo locked (the notch bench's lock deck with vtc_control's reference
device as the load of ivtc_a, 150 to 190 ns) the design's reference is 54.8, 53.9 and 52.1 uA, so
the old bench ran the sources 24 % and 46 % slow at tt and slow_cold and 15 % fast at fast_hot. At
tt the whole circuit's timing bench confirms the locked current: a 0.725 V node falls from 0.85 to
0.65 V at 1.77 V/ns there and at 1.81 V/ns with vtc_control and the bootstrap switches around the
extracted array at 54.8 uA, and channel 1's crossings come on average within 10 ps of that deck's.
The new bench feeds a copy of the reference device with the locked value of each corner, and places
every edge at the time that the control gives it in that deck.

The first cut placed every edge from the boost source's half-vdd crossing and held the boost
through the same 50 ohm in the threshold sweep. The boost pin crosses half vdd 18 ps after its
source, behind about 0.5 pF, so channel 1's enables turned on while the lift was only half done,
and channel 1's peaks came out 11 to 66 mV below the control deck's. In the sweep the four
detectors' crowbar current pulled the boost, and so the thresholds, down by up to 44 mV (621.2
instead of 665.3 mV at fast_hot). The rows read 170.0 mV at slow_cold and 306.7 mV at fast_hot
(core bench, extracted array, 2026-12-21). The edges are now placed from the boost pin and the
sweep holds the boost stiff: 176.6 mV at slow_cold and 306.7 mV at fast_hot, against 174.3 and
305.5 mV from the control deck with the same thresholds. Two differences are left, both from the 50
ohm sources: the boost rises in 60 ps instead of 25 to 47 ps and sags 10 to 40 mV more under the
detectors' current, which keeps channel 1's peaks 1 to 24 mV below the control deck's, and the
stiff gates miss the 23 to 42 mV kick that each source's turn-on gives its filtered gate in the
design, so the ramps run 4 to 12 % slower. The peaks that set the two rows, 2p's at slow_cold and
2n's at fast_hot, come before those nodes ramp, and agree with the control deck's within 2.3 mV.

Sampling switch within its rating
---------------------------------

The boosted gate reaches vin + vdd, and xoff held it with its drain on the gate and its source on
vss. With the 0.8 V peak-to-peak overrange input the switch bench read 1.94 V from drain to source
of xoff at fast_hot, against 1.5 V for sg13_lv. A series sg13_hv_nmos (xshield) with its gate on
vdd now sits above xoff. It conducts with up to 1.59 V across it while the gate falls and its
drain junction sees 1.83 V, both under the 3.3 V of the thick oxide.

The first cuts of that change slowed the gate's fall to 0.5 V above the input, counted from the
falling track edge, from 48 to 92 ps at fast_hot (4u by 0.45u over the 2u xoff) and from 91 to
167 ps at slow_cold (12u by 0.6u over a 4u xoff). Most of the loss was the 1u track inverter,
which then had a wider xoff and xground to drive. With a 4u inverter the
delay from the falling track edge to the gate within vdd/2 of the input is 112 ps at slow_cold
against 94 ps before the change, and 58 against 47 ps at fast_hot (switch bench, schematic,
2026-12-21). The shield's drain cut the boosted gate by 130 mV, which the boot capacitor,
raised from 150 to 200 fF, takes back in part.

The same bench showed a fault that the change did not cause. At the start of each track window
the bottom plate floats while the top plate charges the gate, and it fell to -0.28 V at fast_hot
before the change and -0.33 V with the first xshield. That put up to 1.66 V from gate to source of
xpgdn, above the 1.65 V gate rating of thin oxide. xinput,
a 1u nmos from the input to the bottom plate gated by trk, now holds the plate near the input
from the track edge on. With xground at 2u the bottom plate falls with the gate, and the largest
thin-oxide voltage is 1.43 V from gate to source of xcharge at fast_hot.

The larger track inverter and xinput add about 4.5u of gate to each switch on trk. In the timing
bench at slow_cold the start margin fell from 80.7 to 62.1 ps and track_time from 0.915 to
0.892 ns, as the trk edges come later under that load (extracted array, 2026-12-21). With
the slower gate fall the sampling instant moves about 36 ps towards the boost at slow_cold. A 2u
track inverter takes back about half of the trk load but slows the gate fall by a further 18 ps,
so it was not kept. The margin can be won back in edge_gen's trk drivers or the servo's margin
stage.

xshield was first 8u at 0.45 um, the shortest length of the kit's model, while the SG13G2 Process
Specification (section 2.4, HV-NMOS) rates the thick oxide for 3.3 V from 0.6 um. At 0.6 um the
gate falls later at slow_cold: 142.4 ps at 8u, 135.3 ps at 10.5u and 120 ps at 16u, against
111.8 ps at 0.45 um (switch bench, schematic, 2026-12-21). The 16u device was tried first, with a
timing bench at the slow corners unchanged and a null of 48.7 dB at tt, but its drain on the
boosted gate drew 38 uW more in the sixteen switches, which took the whole circuit to 4.014 mW by
the block figures of the power bench. xshield is now 8u at 0.6 um. The power bench then reads
3.977 mW at tt, and the timing bench a start margin of 74.58 ps at slow_hot and 110.88 ps at
slow_cold and track_time 1.0971 ns at slow_cold, against 74.59 ps, 111.2 ps and 1.097 ns at
0.45 um (extracted array, 2026-12-22), so the sampling instant that the margins count from does
not move with the gate's last 0.5 V. The thick device sees at most 1.83 V and the thin devices
1.43 V at fast_hot (switch bench, schematic, 2026-12-22).

Detector noise
--------------

With the detectors and the handover gates in the estimate, the noise bench reads 370 uV at tt,
435 uV at slow_cold, 465 uV at slow_hot and 392 uV at fast_hot (extracted array, 2026-12-21),
against the specification's 300 uV. At slow_hot the terms per element are kT/C 166 uV, sources
231 uV, gate filters and reference 47 uV, detectors 358 uV and handover 65 uV. Each detector's
input-referred density is 4.15 nV/rtHz, white from 100 MHz to 3 GHz, and its delay of 137 ps
sets the band to 3.65 GHz, which gives 253 uV a detector. The plan's budget of about 70 uV a
detector would need 13 times the product of its transconductance and its delay. Without any
detector noise the other terms already come to 296 uV at slow_hot.

Three trials were made on the slow_hot noise deck, each with the other netlists unchanged.

- Detectors of twice the width (21.6u pmos, 12u nmos). Detectors 272 uV, total 401 uV. The
  detector delay fell from 137 to 114 ps, and k rose from 0.96 to 1.01 ns/V, because the larger
  gate loads the held node.
- Detectors of four times the width (43.2u pmos, 24u nmos). Detectors 209 uV, total 363 uV,
  detector delay 105 ps, k 1.13 ns/V. The added gate capacitance lowers the boost lift and
  lengthens every ramp by about 18 %, so conversion_time, already open at slow_hot, would grow by
  about 0.16 ns.
- Degeneration of 60u instead of 45u of rsil in every source, with the reference's rsil scaled
  alike to 993u. The current fell from 612 to 569 uA, the sources term rose from 231 to 245 uV
  because the source loses saturation near the end of the ramp, and the total came to 454 uV.

None of the three was kept. The row stays open with 465 uV at slow_hot. Reaching 300 uV needs
more held capacitance than the specification's 400 fF or a quieter detector than one inverter.

Hold-off shorter than the lock
------------------------------

The sequencer's hold-off lasted 8 frames, so the outputs were enabled about 36 ns after reset,
while the servo needs about 140 ns after its release to come within 1 % at slow_hot. Until then
k carries the bias spread and the first enabled frames can run past their force. No bench showed
it, because every whole-circuit run started from the servo's locked control. The hold-off now
counts 64 frames, and the whole-circuit runs start past it by ``.ic`` on the sequencer's flops.
``make reset-run`` runs the whole circuit from a 100 ns supply ramp and reset at slow_hot: the
enable rises 261 ns after release, the servo settles within 1 % at 177 ns, and none of the 29
frames after the enable takes longer than 1.2 ns to convert (extracted array, commit 3f9392e,
2026-12-21). The three extra flops add 102 MOS to every whole-circuit run.

Conversion time at the slow corners
-----------------------------------

The timing bench read conversion_time 1.329 ns at slow_hot and 1.256 ns at slow_cold (timing
bench, extracted array, 2026-12-21), as in CI. In phase A's worst frame at slow_hot, channel 1's
high node crossed 0.704 ns after conv and channel 2's 1.328 ns after it, and the 100 MHz ripple
moved the last crossing by about 0.13 ns from frame to frame. Three trials were made.

- Sources of 28.2u with 38.3u of rsil were tried first, for 18 % more current at the same drop
  and current density. The extraction of the drawn array then found boost shorted to vss, and
  38.3u of rsil with the 24u sources did the same, so neither was simulated. The layout script takes both sizes
  from the netlist and is not fitted to them.
- Both enable pmos of channel 1 at 16u instead of 8u, and channel 2's enable at 24u on a 48u rail
  instead of 12u on 24u, brought channel 1's crossings about 43 ps sooner and channel 2's about
  58 ps. conversion_time read 1.270 ns at slow_hot (timing bench, extracted array, 2026-12-21).
- With those enables, the servo's two converter outputs are 6.8u instead of 5.7u, which gives
  20 % more reference current, and each source's rsil is 1.2u wide instead of 1u, so it drops the
  same voltage at the higher current. The reference's rsil is 621u instead of 745u for the same
  reason. conversion_time read 1.170 ns at slow_hot with headroom 248.9 mV and rail 105.2 mV.
  With the edge_gen changes of the next entry it reads 1.177 ns at slow_hot and 1.101 ns at
  slow_cold (timing bench, extracted array, 2026-12-21). The last crossing still comes later
  than 0.1 ns before the reset, where the force acts, in all 24 full-scale frames of the bench
  at slow_hot and in 6 of 24 at slow_cold, so those conversions end forced.

The noise bench takes a fixed reference in place of the servo, which was raised from 46.7 to
55.7 uA to follow the larger outputs. With the estimate of that time, sources and kT/C alone, it
read 289.4 uV at slow_hot against 296.3 uV before, and 258.4, 245.7 and 280.5 uV at tt,
slow_cold and fast_hot (noise bench, schematic, 2026-12-21). The drop across the degeneration is
kept, so the source term does not rise. With the wider rsil the core configuration of that time,
whose bench still sampled through the switches and copied the servo's output device at 5.7u,
passed DRC and LVS and read core_headroom 174.8 mV and core_rail 302.9 mV (extracted array,
2026-12-21). Power at tt rose from 3.62 to 3.81 mW (power
bench, extracted array, 2026-12-21).

Track windows of the two phases
-------------------------------

track_time read 0.915 ns at slow_cold and 0.960 ns at slow_hot (timing bench, extracted array,
2026-12-21). The window that set it was phase B's channel 1 window with the 52 % clock duty,
which opens on busy_b, and not phase A's channel 2 window at code 15, which read 1.020 and
1.145 ns in the same runs. Phase B sampled about 0.2 ns further ahead of its boost than phase A
in every frame, with start margins of 322 to 562 ps against 81 to 352 ps at slow_cold. Phase A's
boost came 1.900 ns after phase B's and phase B's samples 2.115 ns before phase A's, while the
resets, which follow ph_f, stayed 2 ns apart. The sequencer's ph is therefore high about 0.1 ns
less than it is low at slow_cold. go_a also carries three lines against go_b's two, which delays
it by about 40 ps (edge_gen deck with ideal ph at slow_cold). In the lock run, whose phases come
from bench sources, the channel 1 windows of the two phases agree within 20 ps.

Three trials were made at slow_cold. The first two ran the timing bench's own script on the
netlist of the run above with only edge_gen and delay_line replaced (extracted array,
2026-12-21).

- Two of the five units were taken off the nmos-starved late stage, which lets go_a fall about
  0.14 ns sooner and lengthens phase A's code 15 window alone. 2.2u of cap_cmim on ph_comp_1
  delays ph_comp by about 0.1 ns (edge_gen deck), which moves phase A's boost and phase B's
  sampling edges later, and the servo lengthens the line to follow phase A's boost. The lines'
  reset pmos was also cut to 4u for the delay step (see Delay step at slow_cold). The start
  margins of the two phases came to 148 and 153 ps, but track_time read only 0.950 ns. The
  shorter code 0 delay had moved every channel 1 sample earlier, and the smaller pmos slowed
  the code 15 falling edge in the lock run from 1.87 to 2.12 ns, which opened the channel 2
  windows later.
- Without the reset pmos change and with busy's pull-down at 1u instead of 0.5u, track_time read
  1.159 ns and start_margin 126 ps. The channel 1 windows opened 66 ps after the reset against
  about 0.19 ns with 0.5u, but busy then fell about 30 ps before conv in the edge_gen deck, which
  an earlier cut of the converter control found to open the windows before the reset.
- busy's pull-down is now 0.7u, which puts its fall 7 ps after conv's in the edge_gen deck.
  track_time reads 1.104 ns at slow_cold, 1.149 ns at slow_hot and 1.146 ns at tt, with
  start_margin 125.7, 114.4 and 162.9 ps, headroom 320.9, 248.4 and 212.6 mV, and no edge error
  or early crossing (timing bench, extracted array, with the converter changes of the entry
  above, 2026-12-21). conversion_time reads 0.699 ns at tt against 0.791 ns before. The fast
  corners were not run.

Delay step at slow_cold
-----------------------

delay_step read 79.37 ps at slow_cold in CI. The servo holds the code 15 replica at a fixed
distance before phase A's boost, and at slow_cold the unscaled gate delays around the line take
more of the period, so the code 15 delay fell to 1.788 ns against 1.864 ns at tt, with a code 0
delay of 597 ps.

- The reset pmos at the input of each line (xpa) was cut from 8u to 4u, which takes about 17 fF
  off each go input and about 4 fF off the ramp node. The code 0 delay fell to 548 ps and the
  step rose to 83.7 ps (lock and codes decks of the notch bench on the timing bench's netlist of
  the unchanged design, with edge_gen and delay_line replaced, slow_cold, 2026-12-21). The slower reset of the ramp node
  delayed the code 15 falling edge and shortened the channel 2 windows (see Track windows of the
  two phases), so the change was dropped.
- The 0.1 ns on ph_comp of that entry moves phase A's boost later, and the servo lengthens the
  code 15 delay to follow it, from 1.757 to 1.833 ns in the lock run. The notch bench's code
  sweep now reads a code 0 delay of 613 ps, a code 15 delay of 1.860 ns, a mean step of 83.08 ps,
  8.17 % of step error and no inversion (notch bench, extracted array, slow_cold, 2026-12-21).
  The same run reads a null of 40.7 dB with 0.32 % of gain error and 13.8 ps of timing error.
  With every change of that entry, start_margin rose from 80.7 to 125.7 ps at slow_cold.

Headroom at a crossed corner
----------------------------

The benches were run at six crossings that the locked corners leave out (``make crossed``).
Every block kept working. At ff, 1.32 V and 125 C with the slow passives the lowest held node
starts 36.0 mV above its detector's static switching point of 660.9 mV (timing bench, extracted
array, 2026-12-22, with the 0.15 um detector nmos). The fast detectors switch near 0.66 V at
1.32 V, and the slow cap_cmim gives the node less lift. The specification sets its 150 mV at the
slow corner only, where the headroom is 153.4 mV, so the case is listed. A threshold that falls at
-40 C alone would rise here (see Headroom against the detectors' switching point).

Headroom against the detectors' switching point
-----------------------------------------------

The timing bench took as each detector's threshold the held node's value at the moment the
detector's output crossed half supply. That point lies below the static switching point by the
detector's delay times the ramp's slope, so the bench read 328.7 mV at slow_cold. Read against the
static switching point of a DC sweep of the drawn array with the boost at vdd (535.3 mV), and at
each node's peak within 300 ps of the boost, the same run gave 143.6 mV against the
specification's 150 mV (timing bench, extracted array, 2026-12-22).

The boost lifts a held node by about 0.21 x vdd, and the detectors switch near vdd / 2. From the
lowest leg (0.475 V at the source) about 15 mV is lost before the boost, across the leg's 50 ohm
source and to the switch's pedestal. Channel 2's node lifts about 7 mV less than channel 1's,
because its cascode gate stays low through the lift, and it sets the figure. Any change that
raises every node's start, or lowers every threshold, lengthens both ramps of a cascade, which
cost about 1 ps of conversion_time at slow_hot per mV, where 13.6 ps were left.

Several changes were first simulated in a copy of the whole-circuit timing deck with the extracted
array edited by hand, at slow_cold and slow_hot:

- A detector nmos of 2 x 2u at 0.2 um lowers the switching point by 15.5 mV at -40 C and 1.5 mV
  at 125 C (159.0 mV, 1.189 ns), but raises it by 41 mV at fast_hot, where the lowest node starts
  only 28 mV above it. No plain inverter lowers the threshold at -40 C alone without raising it at
  fast_hot.
- A detector pmos at 0.14 or 0.15 um with such an nmos slowed each crossing, and conversion_time
  read 1.207 and 1.215 ns.
- Half the load on channel 1's detector outputs (cross and dump gates) gained nothing (142.4 mV,
  1.187 ns).
- Half the node wiring to vss (17 fF) gave 6.4 mV and took 12 ps off the conversion, but slots in
  the Metal5 sheet under the node tracks and a wider bar pitch remove only 3 fF of the drawn
  array's 34 fF.

Three circuits were then run on every bench of the notch at every corner (extracted array,
2026-12-22).

- Detector nmos at 0.16 um and node cascodes of 42u: headroom 158.9 mV, conversion_time 1.195 ns
  at slow_hot, null 48.2 dB at tt, noise 461.8 uV at slow_hot. The model read 81.3 dB at tt, so
  model_agreement rose from 11.3 to 33.1 dB, and the change was left out. The drawing needed the
  dump drain's via moved to the taller dump fingers.
- The same detectors with cascodes of 44u and 40u: 158.6 and 159.1 mV, 1.197 and 1.193 ns, and
  model_agreement 17.2 and 19.4 dB at tt. Both were left out.
- Detector nmos at 0.15 um, cascodes unchanged: headroom 153.4 mV, conversion_time 1.197 ns at
  slow_hot, null 49.2 dB at tt and 35.6 dB at worst (slow_hot), model_agreement 9.5 dB at tt,
  noise 461.7 uV at slow_hot and power 3.987 mW at tt. This is the design now.

The switching point is 525.1 mV at slow_cold, 527.1 mV at slow_hot, 590.7 mV at tt and 660.9 mV
at fast_hot. The rows that were already tight are tighter still: 3.0 ps of conversion_time at
slow_hot and 13 uW of power at tt.

In the first CI run with the 0.15 um nmos (commit a40635c) the planted fault channel2_wire_load was
not caught. Its heavier channel 2 put a full-scale output edge of the model's converter deck
1.587 ns after the boost at slow_hot, past the 1.58 ns that the model bench searched, so the bench
stopped and gave no model_null figure there. The nominal deck's latest edge had moved to 1.571 ns.
The search now ends at the deck's next clear, 1.6 ns after the boost, and the next CI run caught
the fault at every corner (19.9 to 22.1 dB).

CI time after the preset sequencer
----------------------------------

Every whole-circuit run now starts past the sequencer's hold-off and settles 16 ns instead of
44 ns, and mismatch samples skip the code sweep. CI still took 5126 s (85 min) on 8 cores against
80 min planned (clean clone, empty HOME, commit 59a579b, 2026-12-21). The cut saved less than the
29 % of whole-circuit time that the settling had been, for three reasons. The 125-sample null
record, which sets each notch run, only lost 28 of its 297 ns. The three flops of the longer
hold-off add 102 MOS to every run. The start-up runs, logged for the first time, cost 120 CPU-min,
18 to 20 of them in each run with the 10 us ramp. The next cut is one lock run a corner shared by
the mode-0 benches and a cheaper 10 us start-up run.

Sampling delay difference between the phases
--------------------------------------------

ripple_delay_spread read 20.7 ps at tt against its 20 ps limit (notch bench, extracted array, CI
run of 2026-12-21). Each phase alone moved 13.7 ps (A) and 14.7 ps (B) p-p, and the means of the
two phases lay 5.8 ps apart.

In the lock deck at tt, phase A's sampling delay sat 8.3 ps below phase B's, and vsn was 1.0 mV
higher during phase A's ramps than during phase B's (lock deck of the notch bench, schematic, tt,
2026-12-21). The code-15 replica runs on go_a alone, so its ramp kicks vsn in phase A only, and go_a
drives three lines against go_b's two. A second code-15 line on go_b with its output open brought
the difference to +0.6 ps and the spread of both phases in that deck from 9.7 to 2.2 ps. Copies of
the servo's two margin stages for phase B as well moved it to -2.3 ps, so they were left out. The
bank a stage of the replica alone on go_b, now the cell replica_load, gave -1.1 ps and 2.5 ps.

The lines' starve devices were also drawn at four times their area (xnas 4u/1u, xpbs 8.8u/1u) for
matching between the phases. At the same gate voltage an nmos of 4u/1u carries 1.44 times the
current of one of 2u/0.5u at tt and 1.79 times at ss and -40 C (operating point, schematic,
2026-12-21), so every device mirrored from vsn and vsp must have the same length. With the lines and the servo's diodes alone at 1u, vsn fell by
47 mV, the margin stage slowed and the servo shortened the line, and the realised delay fell from
1316 to 1263 ps, about 4 % of the step. With the margin, late and reset stages at 1u as well, the
gate capacitance on vsp about doubled and vctl still moved 12 mV at 120 ns in the lock deck. The
servo's chain was then doubled to four and eight fingers, which restored the lock (same deck).

Three trials were made (notch, power and timing benches, extracted array, 2026-12-21).

- Trial 1, the second code-15 line on go_b, every starve device at 1u and the doubled chain.
  null_realised_spread_ps read 32.72 at tt, with the two phases' means 0.9 ps apart, the null
  53.6 dB and the step 90.08 ps. The spread came from the start of the null run, where vctl fell
  3 mV in the first 20 ns and the delay moved 32 ps before it recovered. Within the later frames
  each phase moved about 13 ps. Power read 4.078 mW against 4 mW, and at slow_cold track_ns read
  1.0788 and start_margin_ps 117.15. The longer starve devices were withdrawn.
- Trial 2, the second code-15 line on go_b alone, with the starve devices at 0.5u.
  null_realised_spread_ps read 18.42 at tt, with phase A's mean 2.2 ps above phase B's and each
  phase moving 15.9 and 16.8 ps p-p. The null read 47.2 dB and the step 87.39 ps. Power read
  4.033 mW against 3.923 mW without the line (power bench, tt), so the full line was dropped.
- Trial 3, replica_load on go_b, with the starve devices at 0.5u. null_realised_spread_ps reads
  15.62 at tt, with the phases' means 0.4 ps apart and each phase moving 14.4 (A) and 15.5 ps
  (B) p-p. The null reads 46.5 dB with 0.46 % of gain error, and the step 87.45 ps at tt and
  82.97 ps at slow_cold (lock and code runs of the notch bench, whose whole-circuit runs at
  slow_cold were not completed). Power reads 3.976 mW. At slow_cold the timing bench reads track_ns 1.0970
  and start_margin_ps 110.76, and at slow_hot 1.1540 and 74.59 ps, with conversion_ns 1.1876 and
  no edge error or early crossing. The same bench on the netlists without replica_load reads
  start_margin_ps 96.00 and track_ns 1.1342 at slow_hot. Every one of phase B's margins there
  fell by 20 to 23 ps and phase A's did not move, because go_b now drives replica_load's
  input as well and phase B samples later. A smaller reset pmos in replica_load would lighten
  go_b, but was not tried.

replica_load is kept. The lines' starve devices stay at 0.5u, so the difference between the
phases under mismatch is as before. Drawing them at 1u needs every device mirrored from vsn and
vsp at 1u and a faster vsn and vsp, and the servo chain that gives that draws about 64 uW more
(operating point of the chain at tt, schematic, 2026-12-21).

Model agreement on the null
---------------------------

The real-number model's null at tt missed the transistors' by more than the 3 dB that
model_agreement allows. Each attempt below keeps the model's own parameters from block runs and
changes what those runs or the model contain, never a factor fitted to the transistor result.
The transistor figures are from the notch bench at tt on commit c71f261 (extracted array,
2026-12-21): null_depth_db 46.54, gain_error_pct -0.455, timing_error_ps 1.96.

- Attempt 1, converter deck on an ideal supply and no supply swing of the IP's own. Channel 2's
  slope came out 2.77 % below channel 1's, and the model's null read 33.1 dB, 13.4 dB from the
  transistors (model bench at tt, 2026-12-21). The whole circuit's own supply rings 24.8 mV p-p,
  and a crossing moves by -0.42 ns/V (channel 1) and -0.87 ns/V (channel 2) of supply, so a
  ringing that differs at the two channels' crossings changes their slopes by percents.
- Attempt 2, the IP's own swing added to the model's supply. It is the current that one phase's
  converters, switches and output stage draw over a frame of the converter deck, again 2 ns
  later for the other phase, through the impedance of the bench lead and supply_decap at the 40
  first harmonics of the frame. The swing reads 24.0 mV p-p against the whole circuit's 24.8 mV.
  The model's null reads 41.12 dB with -0.88 % of gain error and 0.20 ps of timing error, and
  agreement_db 5.42 (notch bench at tt, commit c71f261).
- Attempt 3, channel 2 sampled in the converter deck as long before the boost as the lock run
  places it at the bench's code (0.21 ns at code 15, tt), where attempts 1 and 2 sampled both
  channels 1.5 ns before it. The block slope of channel 2 moved from -2.77 to -2.57 % against
  channel 1, and the own swing's share in the frame moved with the switch's edge. The model's
  null reads 60.79 dB with -0.09 % of gain error and 0.09 ps of timing error, and agreement_db
  14.25 (notch bench at tt, commit 9831c99, extracted array, 2026-12-21), where the transistor
  figures were as above.

Between attempts 2 and 3 the model's effective gain error moved by 0.8 % while its block slopes
moved by 0.2 %, so most of the change came from the own swing. In every attempt the null is the
small difference of two terms of about 2.5 % each, the slope mismatch on an ideal supply and the
gain that the own swing adds at the two channels' crossings. The swing is built from one phase's
converters, switches and output stage and leaves out the lines, edge_gen, the servo and the
sequencer, which draw from the same supply. Agreement within 3 dB at a 46.5 dB null needs the
residue within about 40 %, which is 0.2 % of gain, and the swing is not known to that accuracy
from block runs. The model is kept with attempt 3, and model_agreement stays open.

One frame register for both phases
----------------------------------

The sequencer held the delay code and the mode in one register, clocked by ph, so it loaded at
phase A's frame edge. Phase B was still tracking then, and a change of code or mode switched its
bank or its input half in the middle of its frame. The same register and the hold-off counter,
which rippled from ph and its own bits, gave the flow generated clocks to constrain.

Every flop is now clocked by ck, and ph_f by its inverse. Phase A's copy of code and mode loads at
the edge where ph rises. Phase B's copy takes phase A's copy at the next edge, where ph falls, so
it needs no enable, and the two phases of a frame pair always run on the same code. The hold-off
is a 7-bit maximal-length shift register that reaches its last state 127 clock periods after
release and then sets en, so en rises 128 periods (256 ns) after the release edge. The ripple
counter's enable rose 261 ns after release, 84 ns after the servo's lock at slow_hot
(``make reset-run``, commit 3f9392e). That run was not repeated with the shift register. Once en
is set the register fills with ones and stops. One synchroniser stage releases reset, because it
is released once at power-up and every state the other flops can wake in is legal.

The logic bench changes code and mode one clock period before each phase A edge and checks that
phase B's copy holds through its frame, for all 32 values and their complements. It also checks
the hold-off length after two releases, and the reset bench fails on any unknown output.

.. list-table:: Sequencer size (synthesised, kit cells)
   :header-rows: 1

   * - Version
     - Flops
     - Other cells
     - MOS
   * - one register for both phases, rippled hold-off
     - 16
     - 8
     - 528
   * - first cut on ck, both copies with enables, binary count
     - 22
     - 29
     - 936
   * - now
     - 21
     - 13
     - 776

The first cut took the register enables from ph itself. Its ten extra inputs delayed ph by about
0.15 ns into edge_gen (clock_rx and sequencer deck, tt, schematic, 2026-12-21). A second toggle
flop then drove the enables. The five selects that remain now hang on the inverter that feeds ph's
own toggle, so ph drives one gate in the sequencer, as it did with the extra flop. Synthesis keeps
that inverter as a module of its own until mapping, because the mapper otherwise moves the selects
onto ph.

Clock load of the synchronous sequencer
---------------------------------------

The first cut went from 4 to 22 clock pins, about 65 fF with the wire. With the 4u/2u driver of
clock_rx the ck edges slowed from 32 to 128 ps (clock_rx and sequencer deck, tt, schematic,
2026-12-21). The driver is now 12u/6u and the input inverter 6u/2u. In the same deck the ck edges
take 44 ps rising and 33 ps falling, ph rises 14 ps and falls 5 ps earlier after its clock edge
than before, and ph_f moves 4 ps later. The present sequencer has 21 clock pins and keeps that
driver.

Before the cap on ph of the next entry, the timing bench at tt read track_ns 1.0984 against 1.1358
before the change and start_margin_ps 115.07 against 153.62, with no edge error or early crossing
(timing bench, extracted array, tt, 2026-12-21, both runs).

Edges of ph without the register clock pins
-------------------------------------------

With the synchronous sequencer the timing bench read track_ns 0.9862 at slow_cold against the 1 ns
limit (timing bench, extracted array, slow_cold, 2026-12-21), where the CI run of commit 59a579b
read 1.089. The short window was phase A's channel 1 window in the overrange run. ph no longer
drives the clock pins of the five frame registers and the counter's inverter, so its edges took 70
and 56 ps instead of 161 and 112 ps, and edge_gen, sized with the slower edges, put go_a 61 ps and
go_b 40 ps earlier while the resets, which follow ph_f, stayed within 5 ps (whole circuit, timing
bench's overrange deck cut to 26 ns with ph, ph_f and go saved, tt, 2026-12-21). The samples moved
with go and the windows opened on time, so the windows shortened. Going back to the 4u/2u clock
driver made it worse, 0.9767 ns (timing bench, slow_cold, 2026-12-21). edge_gen now loads ph with
2.8u of cap_cmim, which gives edges of 120 and 96 ps and puts every go edge within 14 ps of where
it was (same deck). 3.4u put them 22 to 33 ps late.

With the cap the timing bench at slow_cold reads track_ns 1.0954, start_margin_ps 116.41,
headroom_mv 331.29, rail_margin_mv 101.5, conversion_ns 1.1133 and no edge error or early crossing
(timing bench, extracted array, slow_cold, 2026-12-21). At tt it reads track_ns 1.14 against 1.1358
before the change, start_margin_ps 134.7 against 153.62, headroom_mv 219.22 against 219.52,
rail_margin_mv 193.36 against 192.73 and conversion_ns 0.706 against 0.705, again with no edge
error or early crossing (timing bench, extracted array, tt, 2026-12-21, both runs). The start
margin at tt is phase B's. These runs were made before replica_load.

The timing bench on the present sequencer, with replica_load, is compared below with the CI run of
commit fe6684b, which has one register for both phases (timing bench, extracted array,
2026-12-21).

.. list-table:: Timing bench with the present sequencer
   :header-rows: 1

   * - Figure
     - slow_hot, fe6684b
     - slow_hot, now
     - slow_cold, fe6684b
     - slow_cold, now
   * - track_ns
     - 1.1540
     - 1.1499
     - 1.0970
     - 1.0911
   * - start_margin_ps
     - 74.59
     - 62.25
     - 110.76
     - 94.86

Every row of the bench is met at both corners, with no edge error or early crossing. Now
conversion_ns reads 1.1882 at slow_hot (1.1876 in fe6684b) and 1.1139 at slow_cold, headroom_mv
257.48 and 331.52, and rail_margin_mv 108.82 and 100.79. The windows moved by 4 to 6 ps, but the
start margin, which is phase B's, lost 12 ps at slow_hot and 16 ps at slow_cold. The first cut
lost phase B's start margin at tt in the same way after the clock driver change, and no trim of it
was tried.

Density of the routed sequencer
-------------------------------

The sequencer routed with no violation, but the platform's KLayout deck reported 13, one for each
of its global and 800 um tile density rules of Activ, GatPoly and Metal1 to Metal5 (flow bench,
routed, 2026-12-21). Those rules hold for the whole die, and the block's die had only the
platform's metal fill. The kit's filler macros fill only inside the holes of EdgeSeal, which a
block lacks, so they added no shape when run on the final GDS.

The flow script now draws a temporary EdgeSeal frame around the die, runs the kit's Activ,
GatPoly, metal and top metal fillers inside it, removes the frame, and runs the platform's deck on
the filled GDS. On a 98 um die that left Activ at 32.9 % and Metal1 to Metal5 between 25 and 33 %. The core stays near 10 % on Metal3 and the pins' wires cross the margin, so the pins are
gathered near the middle of the left (inputs) and right (outputs) edges, and the core margin is
70 um. Without the platform's metal fill the kit's filler reached less in the core and four rules
failed, so both are used.

.. list-table:: Density of the filled die, 203 by 203 um (flow bench, routed, 2026-12-21)
   :header-rows: 1

   * - Layer
     - Density (%)
     - Rule (%)
   * - Activ
     - 42.6
     - 35 to 55
   * - GatPoly
     - 26.1
     - at least 15
   * - Metal1, Metal2
     - 43.0, 43.1
     - 35 to 60
   * - Metal3
     - 36.6
     - 35 to 60
   * - Metal4, Metal5
     - 39.4, 39.5
     - 35 to 60
   * - TopMetal1, TopMetal2
     - 41.4, 41.6
     - 25 to 70

The flow bench then reads 0 violations, a setup slack of 0.4191 ns and a hold slack of 0.1274 ns
(slow 0.4191 and 0.3028 ns, fast 0.7623 and 0.1274 ns, with the 5 % derate). The margin is
there only for the global rules of a die that holds nothing else. Metal3 is the layer closest to
its limit.

Null after the synchronous sequencer
------------------------------------

The notch bench at tt read a null of 43.01 dB with -0.706 % of gain error, -0.46 ps of timing
error and 21.81 ps of delay spread, against 47.4 dB, -0.43 %, 0.9 ps and 20.7 ps in the CI run of
commit 59a579b (notch bench, extracted array, tt, 2026-12-21, first cut with the cap on ph). Before
the cap it read 44.52 dB with -0.578 % of gain error and 22.46 ps of spread (same bench and date).
With replica_load the CI run of commit fe6684b reads 46.5 dB and -0.46 %, and its vdd swing is
24.8 mV p-p.

Each run below changes the sequencer, the clock driver or the cap on ph (notch bench, extracted
array, tt, 2026-12-21).

.. list-table:: Null at tt
   :header-rows: 1

   * - Run
     - null_depth_db
     - gain_error_pct
     - timing_error_ps
     - vdd_pp_mv
   * - CI run of fe6684b, one register for both phases
     - 46.5
     - -0.46
     - 2.0
     - 24.8
   * - present sequencer, 12u/6u clock driver, cap on ph
     - 43.11
     - -0.698
     - -0.534
     - 24.63
   * - present sequencer without the cap on ph
     - 43.27
     - -0.673
     - -2.164
     - 25.30
   * - present sequencer with the clock_rx of fe6684b (4u/2u driver)
     - 45.09
     - -0.547
     - -1.652
     - 24.66
   * - sequencer of fe6684b, 12u/6u clock driver, no cap on ph
     - 44.96
     - -0.542
     - 2.543
     - 24.68
   * - sequencer and clock_rx of fe6684b, no cap on ph
     - 46.53
     - -0.455
     - 1.964
     - 24.78

The sequencer of fe6684b was synthesised from its own RTL and placed in the present top level with
code_b and mode_b tied to phase A's outputs by 0 V sources, in scratch copies that are not part of
the design. Every other netlist was the present one, so the selects of each phase stayed on their
own mode net.

With the sequencer and the clock driver of fe6684b the null returns to 46.53 dB, so the separate
mode nets, the code nets of each phase and their wire loads cost nothing. The cap on ph changes
nothing either. The clock driver and the sequencer's clock load each cost about 2 dB, and both act
through the gain error, while the vdd swing over the record stays within 0.7 mV. The present
sequencer clocks 21 flops from ck on every cycle, where the sequencer of fe6684b clocked 4, and the
12u/6u driver charges that load with sharper edges. By a hand estimate a rising edge of ck now
draws 0.2 to 0.3 pC from the IP's vdd, near the 0.37 pC of a boost edge. Channel 2's crossing moves
with vdd about twice as much as channel 1's (design review, case E10), so a supply step at a clock
edge that falls in a conversion shifts the two channels unequally. This mechanism is inferred from
the runs, and the supply current at the clock edges was not probed.

The null rows null_typ and null_typ_stretch are still met, and the cause is not repaired. The
smaller clock driver gave back 2 dB but was not run through the timing bench, where the 4u/2u
driver with the first cut had cut track_ns to 0.9767 ns at slow_cold before the cap on ph was
added. Detector thresholds that follow vdd (design review, case E10) address the same
sensitivity and were not tried here.

Power of the synchronous sequencer
----------------------------------

With the synchronous sequencer the power bench read 4.221 mW at tt against the specification's
4 mW, where the same bench read 3.976 mW before it (power bench, extracted array, tt, 2026-12-22,
with the 16u thick-oxide device in the switches, see Sampling switch within its rating).
By block the sequencer drew 0.270 mW against 0.142 mW, clock_rx 0.109 against 0.031 and the sixteen switches 0.196 against
0.158 mW. The 21 flops on every clock edge and the driver that their clock pins need account for
0.21 mW, and no other block has that much to give without new converter or frame timing. The
synchronous sequencer, its clock driver, the cap on ph, the flow script and its fault were
therefore taken back out of the design, and the sequencer of commit fe6684b is in it again. The
sections above record that cut and its figures. Clock gating of the two copies and the hold-off
count would leave about 11 of the 21 flops' clock load and the former driver, which by the block
figures above would bring the power near 4.0 mW, too close to the limit to adopt without a run.
