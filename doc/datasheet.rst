fallslope_combiner datasheet
============================

The notch samples two differential channels in two interleaved phases and adds them in time.
Each phase holds one sample of every single-ended input on 400 fF of cap_cmim, of which 100 fF is
a boost capacitor. At the start of conversion the boost capacitors' bottom plates step to the
supply, and a cascoded, rsil-degenerated current source ramps each node down through the
threshold of an inverter. Channel 2's sources run from the boost into a dump path and are
steered onto their nodes at channel 1's crossing, so the positive halves build the START edge and
the negative halves the STOP edge, and STOP minus START is k(Vd1 +/- Vd2). Channel 2 is sampled code x step later than channel 1, which gives
[exp(-j w tau), 1] in beamforming mode and [exp(-j w tau), -1] in nulling mode.

A servo locks a code-15 replica delay line, plus a margin stage, to the boost edge. It sets the
starve biases of every line and, through fixed mirror ratios, the converters' reference currents,
so that the delay step and the slope follow the clock period rather than the rsil bias.
The replica runs on phase A's go edge, and replica_load, the replica's ramp stage alone, gives
phase B's go the same load and its ramps the same kick on vsn.

Status
------

The matched converter array (vtc_array) is drawn, passes DRC and LVS, and is simulated from its
C-only extraction in every whole-circuit bench. Every other block is simulated from its schematic
netlist, with junction areas and estimated wire loads, by ngspice through ``signoff``. The
behavioural model and the sequencer's place and route are not built. The noise estimate misses
the specification's 300 uV at every corner. Rows that are not met are listed in ``signoff/pending``.

Performance
-----------

The matched array is simulated from its extraction and every other block from its schematic.
Rows with the source CI 12-21 are from a run of ``.ci/run`` in a clean clone on 2026-12-21 (commit
fe6684b).

.. csv-table::
   :header: "Row", "Limit", "tt", "Worst (where)", "Source", "Status"

   "null_typ", "min 30 dB", "46.5", "46.5 (tt)", "CI 12-21", "met"
   "null_corners", "min 26 dB", "46.5", "36.0 (slow_hot)", "CI 12-21", "met"
   "null_mismatch", "min 26 dB", "52.2 (sample 6)", "39.3 (tt, sample 5)", "CI 12-21", "met"
   "model_agreement", "max 3 dB", "not measured", "", "", "open"
   "bf_flatness", "max 1 dB", "0.107", "0.472 (slow_cold)", "CI 12-21", "met"
   "ripple_spur", "max -40 dBc", "-52.0", "-52.0 (tt)", "CI 12-21", "met"
   "noise", "max 300 uV rms", "383", "466 (slow_hot)", "CI 12-21, estimate", "open"
   "bias_startup", "max 500 ns", "86.9 (100 ns ramp), 56.5 (10 us ramp)", "104.0 (fast_hot, 10 us ramp)", "CI 12-21", "met"
   "power", "max 4 mW", "3.98", "3.98 (tt)", "CI 12-21", "met"
   "headroom", "min 150 mV", "", "329 (slow_cold)", "CI 12-21", "met"
   "rail", "min 0 mV", "", "277 (fast_hot)", "CI 12-21", "met"
   "conversion_time", "max 1.2 ns", "0.704", "1.188 (slow_hot)", "CI 12-21", "met"
   "track_time", "min 1.0 ns", "1.145", "1.097 (slow_cold)", "CI 12-21", "met"
   "start_margin", "min 0 ps", "149", "75 (slow_hot)", "CI 12-21", "met"
   "null_typ_stretch", "min 40 dB", "46.5", "46.5 (tt)", "CI 12-21", "stretch, met"
   "sfdr_model_stretch", "min 45 dB", "not measured", "", "", "stretch, no model yet"
   "logic_bench", "max 0", "0", "0 (tt)", "CI 12-21", "met"
   "logic_reset", "max 0", "0", "0 (tt)", "CI 12-21", "met"
   "flow_setup", "min 0 ns", "not measured", "", "", "open"
   "flow_hold", "min 0 ns", "not measured", "", "", "open"
   "flow_violations", "max 0", "not measured", "", "", "open"
   "delay_step", "min 80 max 120 ps", "87.5", "83.0 (slow_cold)", "CI 12-21", "met"
   "delay_step_uniform", "max 30 %", "5.56", "8.15 (slow_cold)", "CI 12-21", "met"
   "delay_order", "max 0", "0", "0 (every corner)", "CI 12-21", "met"
   "ripple_delay_spread", "max 20 ps", "15.6", "15.6 (tt)", "CI 12-21", "met"
   "servo_one_period", "min 1.0 max 2.2 ns", "1.85", "1.80 to 1.87 (every corner and ramp)", "CI 12-21", "met"
   "edge_pairs", "max 0", "0", "0 (every corner)", "CI 12-21", "met"
   "armed_crossings", "max 0", "0", "0 (every corner)", "CI 12-21", "met"
   "supply_q", "max 1.5", "0.869", "1.16 (slow_hot)", "CI 12-21", "met"
   "switch_stress", "max 1.5 V", "1.31", "1.43 (fast_hot)", "CI 12-21", "met"
   "core_headroom", "min 150 mV", "", "174.7 (slow_cold)", "CI 12-21, array alone", "met"
   "core_rail", "min 0 mV", "", "311.0 (fast_hot)", "CI 12-21, array alone", "met"

The ripple spur is a measurement since the array was drawn. With the schematic array START and
STOP were exactly symmetric and the row read the simulator's zero. The extracted array breaks that
symmetry, and the spur reads -52.0 dBc at tt, -60.3 dBc at slow_cold, -55.2 dBc at slow_hot and
-59.6 dBc at fast_hot (CI run of 2026-12-21, commit fe6684b). ``make spur-mismatch`` runs the spur
bench on the eight mismatch samples. Its run on commit 909d455, before the converter, line and
edge changes of that day, read -65.3 to -46.2 dBc, the worst in sample 8
(doc/spur_mismatch.csv).

The realised delay step, from the code sweep of one line at the servo's locked biases in the same
CI run, is 87.5 ps at tt, 83.0 ps at slow_cold, 85.1 ps at slow_hot and 87.6 ps at fast_hot, and
the code-0 delay is 585, 613, 657 and 554 ps. The mismatch samples skip the code sweep.

The null residue is split into channel 2's gain error against channel 1 (in phase) and its
sampling error against the arrival delay (in quadrature). The delay spread is the peak-to-peak
movement of channel 2's sampling delay over the null run, and the sidebands are those of the
interferer at 100 MHz less and plus the 96 MHz ripple, relative to one channel alone. All are from
the CI run of 2026-12-21 (commit fe6684b).

.. list-table::
   :header-rows: 1

   * - Corner
     - Null (dB)
     - Gain error (%)
     - Timing error (ps)
     - Delay spread, p-p (ps)
     - Sideband 4 MHz (dBc)
     - Sideband 196 MHz (dBc)
     - vdd p-p, no ripple (mV)
   * - tt
     - 46.5
     - -0.46
     - 2.0
     - 15.6
     - -48.1
     - -49.7
     - 24.8
   * - slow_cold
     - 39.4
     - -0.34
     - -16.1
     - 106
     - -35.7
     - -44.7
     - 15.3
   * - slow_hot
     - 36.0
     - 0.84
     - -21.4
     - 66
     - -38.5
     - -52.2
     - 19.6
   * - fast_hot
     - 48.1
     - 0.17
     - -5.7
     - 39
     - -50.9
     - -45.5
     - 38.2

Over the eight mismatch samples at tt the null is 39.3 to 52.2 dB, with gain errors of -0.75 to
0.08 % and timing errors of -6.2 to 13.6 ps. Their delay spread is 21 to 131 ps, largely from the
difference between the two phases' lines under mismatch, which shows as the interleaving image near
150 MHz and not at 100 MHz. Sample 5, the worst null, carries the largest timing error.

Simulation cost
---------------

Every ngspice run logs its CPU time: the whole-circuit benches in their command log, the decks
through ngspice's analysis time. The figures are from the CI run of 2026-12-21 (commit fe6684b),
with eight runs sharing the 8 cores. Each whole-circuit run starts from the servo's locked
control and past the sequencer's hold-off, and settles 16 ns before its record.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-min
     - Each (CPU-min)
   * - notch (lock, code sweep, single channel, null)
     - 12
     - 211
     - 14.6 to 19.7
   * - startup
     - 8
     - 44
     - 4.0 to 6.6 (100 ns ramp), 4.6 to 7.0 (10 us ramp)
   * - spur
     - 4
     - 33
     - 7.7 to 8.9
   * - bf
     - 4
     - 25
     - 5.7 to 6.6
   * - timing
     - 4
     - 18
     - 4.0 to 4.8
   * - power
     - 1
     - 3
     - 3
   * - noise, switch, supply, core
     - 13
     - under 4
     - under 1
   * - logic (Icarus)
     - 1
     - under 1
     -

The whole of CI took 2630 s (44 min) against the specification's aim of 30 min. Each bench took
0.5 to 0.6 times the CPU time of the CI run on commit 59a579b, which took 85 min with nearly the
same netlists, so most of that drop is in the machine's speed.

The start-up deck caps its time step at 2 ns, since nothing switches during the ramp. The 10 us
ramp then costs 524 CPU-s at slow_cold and 562 CPU-s at tt, against 846 and 797 CPU-s with the
former 200 ps cap (startup bench, schematic, netlists before replica_load, 2026-12-21). After the ramp the steps follow the clock
edges, so the cap changes little there. With the 100 ns ramp at slow_cold the settling reads
126.7, 131.8 and 129.6 ns with caps of 20 ps, 200 ps and 2 ns. With the 10 us ramp at slow_cold it
reads 69.7 ns against 37.6 ns with the 200 ps cap, because vsp's last millivolt of dither falls
on either side of the 1 % band, and at tt both caps read 56.9 ns.

Frame timing
------------

Times are from the clock edge that opens a phase-A frame, at tt, from the edge_gen block bench
with stand-ins for the lines (schematic, 2026-12-19). Phase B is the same frame 2 ns later.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (ns)
   * - ph rises, go_a rises
     - 0.29, 0.59
   * - channel 1 sampling instant (trk1_a falls)
     - 1.23
   * - channel 2 sampling instant, code 15
     - 2.73 less the servo margin
   * - boost (conv_a rises)
     - 2.73
   * - force, reset (conv_a falls)
     - boost + 1.20, boost + 1.30
   * - output latches cleared (clr_a)
     - 4.60 to 5.36

The force and reset times are from the edge_gen bench at the servo's locked biases
(vsn 0.548 V, vsp 0.495 V).

Supply
------

The IP is decoupled by supply_decap: 54 pF of bare cap_cmim, sized by the 0.37 pC that one
phase's boost edge draws in 50 ps, and a damping branch of 4.5 ohm of rsil in series with
108 pF. The benches feed vdd through 1 ohm and 1 nH. Without the damping branch that lead and the
bare capacitance form a lightly damped tank, which the clock's harmonics ring in the same phase
every frame. The ringing then moves channel 2's conversion gain against channel 1's and limits
the null.

The supply bench takes the poles of the supply impedance seen from the IP's pins and reports the
highest pole Q between 0.2 and 3 GHz (CI run of commit b5ad608). The notch bench reports the
IP's own vdd swing in its single-channel run, which has no external ripple (CI run of commit
2b6e9ac, with the steered converters).

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest pole Q
     - Its frequency (GHz)
     - vdd p-p, no ripple (mV)
   * - tt
     - 0.87
     - 0.56
     - 19.4
   * - slow_cold
     - 0.85
     - 0.50
     - 12.3
   * - slow_hot
     - 1.16
     - 0.64
     - 14.7
   * - fast_hot
     - 0.92
     - 0.62
     - 30.4

The Q rises at slow_hot, where the rsil of the damping branch is at its highest. The swing is
above the 10 mV aimed at, most at fast_hot, and rose with the steered converters, whose channel 2
sources now draw from the supply from the boost on. Its cause has not been examined further.

Crossed corners
---------------

The locked corners pair the slow process with the low supply and the fast process with the high
supply, with the passives at the same side. ``make crossed`` runs the supply, noise, startup and
timing benches once at six crossings that the specification's ranges allow, outside CI. The
figures below are from its run on commit 38c54d9 (extracted array, 2026-12-21), and every value
is in doc/crossed.csv.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, vdd, temp, passives
     - Headroom (mV)
     - Rail (mV)
     - Conversion (ns)
     - Track (ns)
     - Start margin (ps)
     - Supply Q
   * - slow_cold_high
     - ss, 1.32 V, -40 C, wcs
     - 220
     - 287
     - 0.663
     - 1.123
     - 149
     - 0.85
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 217
     - 105
     - 0.749
     - 1.180
     - 161
     - 0.92
   * - slow_hot_fast_passives
     - ss, 1.08 V, 125 C, bcs
     - 269
     - 114
     - 0.998
     - 1.163
     - 142
     - 0.92
   * - fast_hot_slow_passives
     - ff, 1.32 V, 125 C, wcs
     - 137
     - 272
     - 0.588
     - 1.144
     - 139
     - 1.16
   * - typical_slow_passives
     - tt, 1.2 V, 27 C, wcs
     - 216
     - 191
     - 0.748
     - 1.121
     - 137
     - 0.95
   * - typical_fast_passives
     - tt, 1.2 V, 27 C, bcs
     - 223
     - 197
     - 0.675
     - 1.152
     - 167
     - 0.92

Every crossing converts with one START and one STOP a slot and no early crossing. With the 100 ns
ramp every bias settles within 1 % 74 to 102 ns after the ramp, and the servo holds the code-15
replica at 1.83 to 1.86 ns. The headroom at
the fast MOS with slow passives is 137 mV, below the 150 mV that the specification sets at the
slow corner only: the fast detectors switch near 0.67 V at 1.32 V, and the slow cap_cmim lifts the
node less. It is listed in ``signoff/pending`` (crossed_headroom). The noise estimate misses
300 uV at every crossing, as at the locked corners, from 331 uV (slow_cold_high) to 491 uV
(slow_hot_fast_passives).

Noise
-----

ngspice has no periodic noise analysis, so the input-referred noise is an estimate. The noise
bench takes each term from ``.noise`` at its own operating point and integrates it over its own
window: the sources' noise current over the discharge at each corner's own swing and current,
each threshold inverter's input-referred density at its switching point up to 1/(2 t_d) as a
jitter of its crossing over the ramp's slope, and the arm and enable gates of channel 2's
handover as a term of their own, because START and STOP do not share their jitter. The rsil
gate filter of one node makes 30 to 50 uV in ``.noise`` (rsil_filter_uv). The figures are per
element, differential, from the noise bench in the CI run of 2026-12-21 (commit 59a579b).

.. list-table::
   :header-rows: 1

   * - Term (uV rms)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - sampled kT/C
     - 144
     - 127
     - 166
     - 166
   * - current sources
     - 182
     - 190
     - 226
     - 181
   * - gate filters and reference
     - 66
     - 73
     - 43
     - 55
   * - threshold detectors
     - 295
     - 388
     - 366
     - 313
   * - handover gates
     - 41
     - 26
     - 53
     - 51
   * - total
     - 383
     - 457
     - 466
     - 404

The total misses the specification's 300 uV at every corner. Each detector is about 4.2 nV/rtHz
at its switching point, and the terms without the detectors already come to about 290 uV at
slow_hot, so the row cannot be met by the detectors alone. The trials are in the design failures.

Sampling switch
---------------

The gate of each sampling switch is boosted to vin + vdd while it tracks. The device that pulls
it down in hold (xoff) sits under a thick-oxide nmos (sg13_hv_nmos, 8u, 0.45 um) with its gate
on vdd, so no thin-oxide device sees more than 1.5 V between any two terminals. The switch bench
drives one switch through 50 ohm with 50 ps edges and the overrange input, and takes the largest
voltage of every terminal pair of every device over the whole track window, the turn-off edge
included (schematic, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest thin-oxide pair (V)
     - Gate fall after the track edge (ps)
   * - tt
     - 1.31
     - 74
   * - slow_cold
     - 1.20
     - 112
   * - slow_hot
     - 1.17
     - 122
   * - fast_hot
     - 1.43
     - 58

The thin-oxide limit of 1.5 V is the model card's maximum drain-source voltage for sg13_lv, below
the 1.65 V gate-source rating of the SG13G2 process specification (sections 2.1 and 2.2). The
thick-oxide device sees at most 1.83 V, drain to bulk at fast_hot, against 3.3 V. The slower gate
fall and the switch's larger track inverter cost the start margin about 19 ps at slow_cold.

Matched core
------------

.. image:: vtc_array.png
   :width: 40 %

vtc_array holds one phase's four converter nodes: per node three 100 fF sampling units and one boost
unit of cap_cmim, the current source (24u, 0.25 um, six fingers) on 45u of rsil, the 48u node
cascode and the 24u dump cascode that share its drain, and the node's threshold inverter (10.8u pmos
from the boost, 6u nmos) with its 0.5u idle pull-down on boost_b. layout/vtc_array.py draws it from
the kit's PCells and reads the sizes from the netlist. The 16 capacitor units sit in a 6 x 6 grid
with a ring of 20 dummies, each node's units and the boost units centred on the array. Every column
pairs two nodes of one polarity (1p with 2p, 1n with 2n), so the p and n units of one channel never
touch, because their coupling stretches one channel's time difference more than the other's. The
node tracks run beside the plates and through the whole bar field, so that the four nodes see the
same wiring. The transistors stand in rows mirrored about the axis, with dummy fingers at the row
ends and in the gaps, and the resistors lie under the capacitors. Each threshold inverter stands out
from its node's Metal3 on the side away from the degeneration line, mirrored like the rest, its pmos
in an n-well strip tied to vdd under the vdd bus and its nmos and idle device below a substrate
strip under the bar field; the boost comes down both edges to a bus over the pmos sources. The rest
of the control (vtc_control) and the switches are not drawn.

Area, DRC, LVS and the whole array's wiring are from the CI run of 2026-12-21 (commit 59a579b),
C-only extraction. The wiring and coupling of each node are from a core run of the same day
before the degeneration resistors were widened from 1u to 1.2u.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - area
     - 11113 um2
   * - DRC (kit deck, no density or antenna rules)
     - clean
   * - LVS
     - match
   * - wiring capacitance, whole array
     - 464 fF
   * - wiring capacitance on s1p, s1n, s2p, s2n
     - 51.6, 52.0, 51.5, 52.3 fF
   * - coupling s1p to s1n, s2p to s2n
     - 0.94, 0.97 fF

The core bench holds the extracted array alone. It samples the lowest and highest held inputs
through the switch's kit nmos, drives the boost, boost_b, enables, dumps and gates from bench
sources through 50 ohm with 50 ps edges at the times that vtc_control gives them, with the gates
from a bench copy of the reference device at the servo's locked reference current of each
corner, and compares each node's peak after the boost with its own detector's static threshold.
The figures are from the CI run of 2026-12-21 (commit 59a579b).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - core_headroom, slow_cold
     - min 150 mV
     - 174.7 mV
   * - core_rail, fast_hot
     - min 0 mV
     - 311.0 mV

Drawing the detectors adds 3.4 fF of wiring to each detector output, against a light schematic load
on channel 2's (one 2u gate), and 28 fF to the boost. In the timing bench at tt (extracted array,
2026-12-21) the boost comes 1.3 ps later after conv and channel 1's crossings follow it, while
channel 2's come 4 ps later still, because its detectors switch 8 mV further down their nodes'
ramps. conversion_ns reads 0.7984 against 0.7913 with the detectors on their schematic in
vtc_control, headroom_mv 214.6 against 208.6, rail_margin_mv 190.6 against 188.9, track_ns 1.0415
against 1.0409 and start_margin_ps 158.5 against 158.2.

Blocks
------

Power is from each block's own bench at tt (schematic, 2026-12-19), and the MOS counts are those of
the netlists of 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - Budget (uW)
     - MOS
   * - bias
     - 79
     - 100
     - 9
   * - servo
     - 209
     - 200
     - 57
   * - delay_line, five instances
     - 355
     - 500
     - 5 x 24
   * - replica_load
     - not measured alone
     - none
     - 7
   * - clock_rx
     - 27
     - 200
     - 4
   * - sequencer
     - 138
     - 300
     - 528
   * - edge_gen
     - 283
     - 400
     - 164
   * - bootstrap_switch, sixteen instances
     - not measured alone
     - 300
     - 16 x 12
   * - vtc_array and vtc_control, two instances
     - not measured alone
     - 600
     - 2 x (24 + 20 dummies) and 2 x 69
   * - output_stage
     - 329
     - 200
     - 26

The servo, the converter cores and the output stage are over their budgets. The output stage
spends 144 uW charging its two 100 fF loads alone at 500 MS/s.
