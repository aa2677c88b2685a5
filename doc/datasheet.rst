fallslope_combiner datasheet
============================

fallslope_combiner is a two-element true-time-delay spatial notch for IHP SG13G2 at 1.2 V. It
rejects a 100 MHz baseband interferer from a programmed direction while the shared supply
ripples. Two differential channels are sampled in two interleaved phases and added in time, and
the sum leaves as a START and STOP pair at 500 MS/s.

Each phase holds one sample of every single-ended input on 400 fF of cap_cmim, of which 100 fF is
a boost capacitor. At the start of conversion the boost capacitors' bottom plates step to the
supply, and a cascoded, rsil-degenerated current source ramps each node down through the
threshold of an inverter. Channel 2's sources run from the boost into a dump path and are steered
onto their nodes at channel 1's crossing. The positive halves build the START edge and the
negative halves the STOP edge, and STOP minus START is k(Vd1 +/- Vd2). Channel 2 is sampled
code x step later than channel 1, which gives [exp(-j w tau), 1] in beamforming mode and
[exp(-j w tau), -1] in nulling mode, where the mode pin swaps channel 2's input halves.

A servo locks a code-15 replica delay line, plus a margin stage, to the boost edge. It sets the
starve biases of every line and, through fixed mirror ratios, the converters' reference currents,
so the delay step and the slope follow the clock period rather than the rsil bias. The replica
runs on phase A's go edge. replica_load, the replica's ramp stage alone, gives phase B's go the
same load and its ramps the same kick on vsn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V), shared with the digital core
   * - in1p, in1n, in2p, in2n
     - analog input
     - 0.5 V peak-to-peak differential on 0.6 V common mode, 100 ohm source. Each leg draws DC
       current, because the held nodes and the boot capacitors recharge from it every frame, so
       the 0.6 V common mode must come from a DC path such as the 100 ohm source and not through
       a coupling capacitor
   * - clk
     - input
     - 500 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, held low until the supply is up
   * - code[3:0]
     - input
     - static delay code of channel 2, about 100 ps a step
   * - mode
     - input
     - 0 beamforming, 1 nulling
   * - start, stop
     - output
     - time-coded sample pair at 500 MS/s, the rising edges carry the sample

The benches load each output with 100 fF. After reset the sequencer holds every conversion off
for a fixed 64 frames (256 ns), so rst_n must stay low until the supply is up.

Frame timing
------------

Each phase runs a 4 ns frame, and phase B is the same frame 2 ns later. Times are from the clock
edge that opens a phase-A frame, at tt, from the edge_gen block bench with stand-ins for the lines
(schematic, 2026-12-19).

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
(vsn 0.548 V, vsp 0.495 V). A converter that has not crossed by the force is made to fire there,
so every slot carries one START and one STOP edge.

Performance
-----------

The matched converter array (vtc_array) is drawn, passes DRC and LVS, and every bench that holds
it simulates its C-only extraction. Every other block is simulated from its schematic, with
junction areas and estimated wire loads, by ngspice through ``signoff``. The whole-circuit runs
integrate with the trapezoidal method. The sequencer clocks its frame register by ph and ripples
its hold-off count, so it has not been through the stock OpenROAD flow and the flow rows are open. A cut with every flop on ck and a copy of code and mode
per phase routed with positive slack, but it took the whole circuit to 4.221 mW at tt and was
withdrawn (design failures, Power of the synchronous sequencer).

The source names the view of the devices that a row measures. It is extracted where they include
the drawn array, schematic where they do not, and RTL for the sequencer in Icarus. CI 12-22 is the
run of ``.ci/run`` in a clean clone on 2026-12-22 at commit d0e9ff3. The worst value is taken over
every corner, ramp or sample that the row asks for. Open rows are listed in ``signoff/pending``
with their reason.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 22 18 10

   * - Row
     - Limit
     - tt
     - Worst (where)
     - Source
     - Status
   * - null_typ
     - min 30 dB
     - 49.2
     - 49.2 (tt)
     - extracted, CI 12-22
     - met
   * - null_corners
     - min 26 dB
     - 49.2
     - 35.6 (slow_hot)
     - extracted, CI 12-22
     - met
   * - null_mismatch
     - min 26 dB
     - 52.8 (sample 6)
     - 37.6 (tt, sample 5)
     - extracted, CI 12-22
     - met
   * - model_agreement
     - max 3 dB
     - 9.5
     - 9.5 (tt); 5.9 slow_cold, 2.1 slow_hot, 6.7 fast_hot
     - model against extracted, CI 12-22
     - open
   * - bf_flatness
     - max 1 dB
     - 0.116
     - 0.455 (slow_cold)
     - extracted, CI 12-22
     - met
   * - ripple_spur
     - max -40 dBc
     - -52.4
     - -52.4 (tt)
     - extracted, CI 12-22
     - met
   * - noise
     - max 300 uV rms
     - 381
     - 462 (slow_hot)
     - extracted, CI 12-22, estimate
     - open
   * - bias_startup
     - max 500 ns
     - 86.9 (100 ns ramp), 56.5 (10 us ramp)
     - 104.0 (fast_hot, 10 us ramp)
     - schematic, CI 12-22
     - met
   * - power
     - max 4 mW
     - 3.987
     - 3.987 (tt)
     - extracted, CI 12-22
     - met
   * - headroom
     - min 150 mV
     -
     - 153.4 (slow_cold)
     - extracted, CI 12-22
     - met
   * - rail
     - min 0 mV
     -
     - 281 (fast_hot)
     - extracted, CI 12-22
     - met
   * - conversion_time
     - max 1.2 ns
     - 0.710
     - 1.197 (slow_hot)
     - extracted, CI 12-22
     - met
   * - track_time
     - min 1.0 ns
     - 1.145
     - 1.097 (slow_cold)
     - extracted, CI 12-22
     - met
   * - start_margin
     - min 0 ps
     - 149
     - 75 (slow_hot)
     - extracted, CI 12-22
     - met
   * - null_typ_stretch
     - min 40 dB
     - 49.2
     - 49.2 (tt)
     - extracted, CI 12-22
     - stretch, met
   * - sfdr_model_stretch
     - min 45 dB
     - 41.2
     - 37.0 (slow_cold)
     - model, CI 12-22
     - stretch, not met
   * - logic_bench
     - max 0
     - 0
     - 0 (tt)
     - RTL, CI 12-22
     - met
   * - logic_reset
     - max 0
     - 0
     - 0 (tt)
     - RTL, CI 12-22
     - met
   * - flow_setup
     - min 0 ns
     - not measured
     -
     - no flow run
     - open
   * - flow_hold
     - min 0 ns
     - not measured
     -
     - no flow run
     - open
   * - flow_violations
     - max 0
     - not measured
     -
     - no flow run
     - open
   * - delay_step
     - min 80 max 120 ps
     - 87.5
     - 83.0 (slow_cold)
     - extracted, CI 12-22
     - met
   * - delay_step_uniform
     - max 30 %
     - 5.56
     - 8.15 (slow_cold)
     - extracted, CI 12-22
     - met
   * - delay_order
     - max 0
     - 0
     - 0 (every corner)
     - extracted, CI 12-22
     - met
   * - ripple_delay_spread
     - max 20 ps
     - 15.7
     - 15.7 (tt)
     - extracted, CI 12-22
     - met
   * - servo_one_period
     - min 1.0 max 2.2 ns
     - 1.85
     - 1.80 to 1.87 (every corner and ramp)
     - schematic, CI 12-22
     - met
   * - edge_pairs
     - max 0
     - 0
     - 0 (every corner)
     - extracted, CI 12-22
     - met
   * - armed_crossings
     - max 0
     - 0
     - 0 (every corner)
     - extracted, CI 12-22
     - met
   * - supply_q
     - max 1.5
     - 0.869
     - 1.16 (slow_hot)
     - schematic, CI 12-22
     - met
   * - switch_stress
     - max 1.5 V
     - 1.31
     - 1.43 (fast_hot)
     - schematic, CI 12-22
     - met
   * - model_null
     - min 26 dB
     - 58.8
     - 37.7 (slow_hot)
     - model, CI 12-22
     - met
   * - core_headroom
     - min 150 mV
     -
     - 184.4 (slow_cold)
     - extracted array alone, CI 12-22
     - met
   * - core_rail
     - min 0 mV
     -
     - 312.1 (fast_hot)
     - extracted array alone, CI 12-22
     - met

The core rows belong to ``signoff/core.toml``, which judges the drawn array alone, and the rows
from delay_step on are the project's own rows of ``signoff/notch.toml``. The noise row is an
estimate, because ngspice has no periodic noise analysis, and it cannot be met with the present
converter (see Noise). bias_startup covers the bias block, the servo and the lines, and the
converters' gate filters are not in it. start_margin is read between the control edges conv and
trk2s at half supply, so the fall of the switch gate and the delay of the boost driver are not in
it. headroom is the lowest held node's peak within 300 ps of the boost, in the full-scale run with
30 mV of ripple, above its detector's static switching point from a DC sweep of the drawn array
with the boost at vdd. The switching point is 525.1 mV at slow_cold, 527.1 mV at slow_hot,
590.7 mV at tt and 660.9 mV at fast_hot, where the lowest node starts 31.9 mV above it (timing
bench, extracted, CI 12-22).

Null residue and supply
-----------------------

The null residue is split into channel 2's gain error against channel 1 (in phase) and its
sampling error against the arrival delay (in quadrature). The delay spread is the peak-to-peak
movement of channel 2's sampling delay over the null run with 30 mV of ripple at 96 MHz, over the
record from 16 ns after a locked start, the servo's settling included. The sidebands are those of
the interferer at 100 MHz less and plus the ripple, relative to one channel alone, and vdd p-p is the IP's own supply swing in the single-channel run, which has no external
ripple. All are from the notch bench (extracted, CI 12-22).

.. list-table::
   :header-rows: 1

   * - Corner
     - Null (dB)
     - Gain error (%)
     - Timing error (ps)
     - Delay spread, p-p (ps)
     - Sideband 4 MHz (dBc)
     - Sideband 196 MHz (dBc)
     - vdd p-p (mV)
   * - tt
     - 49.2
     - -0.32
     - 1.9
     - 15.7
     - -48.0
     - -49.3
     - 24.7
   * - slow_cold
     - 39.6
     - -0.14
     - -16.5
     - 106
     - -35.8
     - -44.7
     - 15.2
   * - slow_hot
     - 35.6
     - 0.92
     - -21.8
     - 66
     - -38.5
     - -51.3
     - 19.5
   * - fast_hot
     - 47.6
     - 0.10
     - -6.4
     - 39
     - -49.7
     - -45.3
     - 38.2

supply_decap decouples the IP with 54 pF of bare cap_cmim, sized by the 0.37 pC that one phase's
boost edge draws in 50 ps, and with a damping branch of 4.5 ohm of rsil in series with 108 pF.
Every bench feeds vdd through 1 ohm and 1 nH. Without the damping branch that lead and the bare
capacitance ring in the same phase every frame, which moves channel 2's conversion gain against
channel 1's and limits the null. The supply bench reports the highest pole Q of the supply
impedance between 0.2 and 3 GHz (schematic, CI run of commit b5ad608).

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest pole Q
     - Its frequency (GHz)
   * - tt
     - 0.87
     - 0.56
   * - slow_cold
     - 0.85
     - 0.50
   * - slow_hot
     - 1.16
     - 0.64
   * - fast_hot
     - 0.92
     - 0.62

The Q is highest at slow_hot, where the rsil of the damping branch is at its highest. With 30 mV
of ripple at 100 MHz and no input the ripple spur reads -52.4 dBc at tt, -59.1 dBc at slow_cold,
-54.6 dBc at slow_hot and -64.4 dBc at fast_hot (spur bench, extracted, CI 12-22).

The vdd swing is above the 10 mV that was aimed at, most at fast_hot, and the delay spread at the
slow corners is well above tt's. Neither has been explained yet, and both are listed in
``signoff/pending``.

Delay step and slope
--------------------

The realised delay step is the mean step of one programmable line over its 16 codes, from the
code sweep at the servo's locked biases in the notch bench (CI 12-22). The mismatch samples skip
the code sweep. The slope k is the full-scale tone of one channel alone (0.5 V peak-to-peak
differential at 20 MHz) in STOP minus START, divided by the tone's 0.25 V peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay step (ps)
     - Code-0 delay (ps)
     - k (ns/V)
   * - tt
     - 87.5
     - 585
     - 0.474
   * - slow_cold
     - 83.0
     - 613
     - 0.580
   * - slow_hot
     - 85.1
     - 657
     - 0.741
   * - fast_hot
     - 87.6
     - 554
     - 0.438

k is taken from the input pins, in the full-scale run of the spur bench with no ripple (extracted,
CI 12-22). The plan set k to 0.70 ns/V at 1.2 V, and the spread from 0.438 ns/V at fast_hot to
0.741 ns/V at slow_hot is wider than the 1/vdd that the servo's tracking gives.

Block power
-----------

The power bench splits the supply current by block in a bench copy of the top level, in which
every block instance takes vdd on a pin of its own, fed from the one supply node through its own
0 V source. The IP is electrically unchanged, and the bench refuses a split whose blocks do not
add up to the total within 1 %. The figures are the mean over four frames with full-scale
inputs on both channels, in beamforming mode at 500 MS/s (power bench, extracted array, tt,
CI 12-22), 3.987 mW in all. The own-bench figures are from each block's own bench at tt (schematic, 2026-12-19), and the
budgets are those of the plan, 3.0 mW in all. MOS counts are those of the netlists, with
multipliers counted.

.. list-table::
   :header-rows: 1

   * - Block
     - Whole circuit (uW)
     - Own bench (uW)
     - Budget (uW)
     - MOS
   * - vtc_core (vtc_array and vtc_control), two instances
     - 2048
     - not measured alone
     - 1000
     - 2 x (44 + 69)
   * - edge_gen
     - 438
     - 283
     - 300
     - 164
   * - delay_line, five instances
     - 424
     - 355
     - 400
     - 5 x 32
   * - output_stage
     - 326
     - 329
     - 300
     - 26
   * - servo
     - 300
     - 209
     - 200
     - 60
   * - bootstrap_switch, sixteen instances
     - 161
     - not measured alone
     - 300
     - 16 x 12
   * - sequencer
     - 142
     - 138
     - 300
     - 528
   * - bias
     - 79
     - 79
     - 100
     - 9
   * - replica_load
     - 47
     - not measured alone
     - none
     - 7
   * - clock_rx
     - 31
     - 27
     - 50
     - 4
   * - supply_decap
     - -7
     -
     - none
     - 0
   * - total
     - 3987
     -
     - 2950
     -

The converter cores draw about half of the total, twice their budget, and the servo, edge_gen,
the lines and the output stage are over theirs as well. The split stops at the top level, so it
does not separate vtc_array from vtc_control, nor channel 2's dump current from its ramp
current. The output stage spends 144 uW charging its two 100 fF loads alone. supply_decap draws no
current on average, and its figure is the change of its stored charge over the window.

Noise
-----

The input-referred noise is an estimate. The noise bench takes each term from ``.noise`` at its
own operating point and integrates it over its own window:

- the sources' noise current over the discharge, at each corner's own swing and current,
- each threshold inverter's input-referred density at its switching point up to 1/(2 t_d), as a
  jitter of its crossing over the ramp's slope,
- the arm and enable gates of channel 2's handover as a term of their own, because START and STOP
  do not share their jitter.

The figures are per element, differential, from the noise bench (extracted, CI 12-22).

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
     - 186
     - 193
     - 230
     - 182
   * - gate filters and reference
     - 68
     - 75
     - 45
     - 56
   * - threshold detectors
     - 290
     - 353
     - 358
     - 301
   * - handover gates
     - 40
     - 26
     - 52
     - 51
   * - total
     - 381
     - 430
     - 462
     - 396

The rsil gate filter of one node makes 31 to 52 uV in ``.noise`` (rsil_filter_uv). Each detector
is about 4.2 nV/rtHz at its switching point. The terms without the detectors already come to
about 290 uV at slow_hot, so the 300 uV limit cannot be met by the detectors alone. The trials
are recorded in the design failures.

Sampling switch
---------------

The gate of each sampling switch is boosted to vin + vdd while it tracks. The device that pulls
it down in hold (xoff) sits under a thick-oxide nmos (sg13_hv_nmos, 8u, 0.6 um, the shortest
length that its 3.3 V rating holds for) with its gate on vdd, so no thin-oxide device sees more
than 1.5 V between gate, drain and source. The switch bench drives one switch through 50 ohm with
50 ps edges and the overrange input, and takes the largest voltage of every terminal pair of every
device over the whole track window, the turn-off edge included. Gate to bulk counts toward that
figure only while the channel is off. With the channel inverted, the sampling device (xswitch) and
xfollow carry the boosted gate against the substrate, up to 1.83 V at fast_hot, which the bench
prints apart as gate_bulk_v (schematic, 2026-12-22).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest thin-oxide pair (V)
     - Gate to bulk, channel on (V)
     - Gate fall after the track edge (ps)
   * - tt
     - 1.31
     - 1.78
     - 92
   * - slow_cold
     - 1.20
     - 1.71
     - 142
   * - slow_hot
     - 1.17
     - 1.70
     - 151
   * - fast_hot
     - 1.43
     - 1.83
     - 72

The 1.5 V limit is the sg13_lv model card's maximum drain-source voltage, below the 1.65 V
gate-source rating of the SG13G2 Process Specification (sections 2.1 and 2.2). The thick-oxide
device sees at most 1.83 V, drain to bulk at fast_hot, against 3.3 V (SG13G2 Process
Specification, section 2.4).

Matched core
------------

.. image:: vtc_array.png
   :width: 40 %

vtc_array holds one phase's four converter nodes. Each node has three 100 fF sampling units and
one boost unit of cap_cmim, the current source (24u, 0.25 um, six fingers) on 45u of rsil, the 48u
node cascode and the 24u dump cascode that share its drain, and the node's threshold inverter
(10.8u pmos from the boost, 6u nmos) with its 0.5u idle pull-down on boost_b. layout/vtc_array.py
draws it from the kit's PCells and reads the sizes from the netlist.

The 16 capacitor units sit in a 6 x 6 grid with a ring of 20 dummies, each node's units and the
boost units centred on the array. Every column pairs two nodes of one polarity (1p with 2p, 1n
with 2n), so the p and n units of one channel never touch, because their coupling stretches one
channel's time difference more than the other's. The node tracks run beside the plates and through
the whole bar field, so the four nodes see the same wiring. The transistors stand in rows mirrored
about the axis, with dummy fingers at the row ends and in the gaps, and the resistors lie under
the capacitors. The rest of the control (vtc_control) and the switches are not drawn.

Area, DRC, LVS and the whole array's wiring are from the CI run of 2026-12-21 (commit 59a579b),
C-only extraction. The wiring and coupling of each node are from a core run of the same day,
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
through the switch's kit nmos and drives the boost, enables, dumps and gates from bench sources
through 50 ohm with 50 ps edges at the times that vtc_control gives them. The gates come from a
bench copy of the reference device at each corner's locked reference current. Each node's peak
after the boost is compared with its own detector's static threshold, which gives core_headroom
and core_rail in the table above.

Mismatch
--------

Over the eight mismatch samples at tt the null is 37.6 to 52.8 dB, with gain errors of -1.00 to
0.20 % and timing errors of -6.4 to 13.9 ps (notch bench, extracted, CI 12-22). Their delay spread
is 21 to 131 ps, largely from the difference between the two phases' lines under mismatch, which
shows as the interleaving image near 150 MHz and not at 100 MHz. Sample 5, the worst null,
carries the largest gain and timing errors.

``make spur-mismatch`` runs the spur bench on the same eight samples outside CI. Its run on commit
909d455, before the converter, line and edge changes of 2026-12-21, read -65.3 to -46.2 dBc, the
worst in sample 8 (doc/spur_mismatch.csv).

Crossed corners
---------------

The locked corners pair the slow process with the low supply and the fast process with the high
supply, with the passives on the same side. ``make crossed`` runs the supply, noise, startup and
timing benches at six crossings that the specification's ranges allow, outside CI. The figures
are from its run on commit cca10e2 (extracted array, 2026-12-22), and every value of the
supply, noise and timing benches is in doc/crossed.csv. The headroom is read as in the locked corners' timing bench, against each
detector's static switching point.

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
     - 73.5
     - 289
     - 0.665
     - 1.129
     - 142
     - 0.85
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 119.1
     - 106
     - 0.758
     - 1.189
     - 159
     - 0.92
   * - slow_hot_fast_passives
     - ss, 1.08 V, 125 C, bcs
     - 144.9
     - 115
     - 1.005
     - 1.181
     - 134
     - 0.92
   * - fast_hot_slow_passives
     - ff, 1.32 V, 125 C, wcs
     - 36.0
     - 275
     - 0.594
     - 1.153
     - 140
     - 1.16
   * - typical_slow_passives
     - tt, 1.2 V, 27 C, wcs
     - 104.2
     - 193
     - 0.754
     - 1.130
     - 131
     - 0.95
   * - typical_fast_passives
     - tt, 1.2 V, 27 C, bcs
     - 102.4
     - 200
     - 0.679
     - 1.161
     - 166
     - 0.92

Every crossing converts with one START and one STOP a slot and no early crossing. With the
100 ns ramp every bias settles within 1 % 74.6 to 96.5 ns after the ramp at five of the six
crossings, and the servo holds the code-15 replica at 1.83 to 1.86 ns. The start-up run at
fast_hot_slow_passives stopped at 716.8 ns with 'timestep too small' at edge_gen's ph_n and gave
no figure, which is listed in ``signoff/pending``. The headroom at the fast MOS with slow passives
is 36.0 mV, below the 150 mV that the specification sets at the slow corner only, because the
fast detectors switch near 0.66 V at 1.32 V and the slow cap_cmim lifts the node less. The noise
estimate misses 300 uV at every crossing, from 327 uV (slow_cold_high) to 486 uV
(slow_hot_fast_passives).

Behavioural model
-----------------

The real-number model (model/notch_model.sv, described in the model reference) runs in Icarus
Verilog on parameters that the calling bench measures at its own corner: each channel's crossing
times against its held level from a converter deck, the realised delay step from the code sweep,
and the supply sensitivity of the sampling instants and the crossings from a 30 mV supply step.
It does not reproduce the transistors' null. At tt it reads 58.8 dB where the whole circuit reads
49.2 dB (notch bench, extracted array, CI 12-22), because the null is the difference of the
slope mismatch between the channels and the gain that the IP's own supply ringing adds, about
2.5 % each, and the block runs do not give either to the 0.2 % that 3 dB of agreement needs.
model_agreement is open, with three attempts recorded in the design failures.

The error budget reruns the model at code 15 and 100 MHz with one effect at a time (make
error-budget, model on the parameters of the model bench at each corner, extracted array,
2026-12-21). Half a step of delay quantisation is the largest loss at every corner.

.. list-table:: Null with one effect alone (dB)
   :header-rows: 1

   * - Corner
     - Gain mismatch
     - Half a step of quantisation
     - Supply coupling
     - Phase timing
     - All, on the code
   * - tt
     - 36.1
     - 31.2
     - 36.7
     - 111
     - 60.8
   * - slow_cold
     - 32.9
     - 31.7
     - 36.8
     - 81.3
     - 41.3
   * - slow_hot
     - 38.1
     - 31.5
     - 33.3
     - 97.1
     - 38.8
   * - fast_hot
     - 36.6
     - 31.2
     - 43.0
     - 102
     - 42.1

The single-channel SFDR of the model with a full-scale tone is 40.8 dB at tt, 37.0 dB at
slow_cold, 39.5 dB at slow_hot and 45.5 dB at fast_hot (model bench, same runs), below the 45 dB
stretch figure except at fast_hot.

``make plots`` draws the plots below from the model's sweep table doc/null_sweep.csv (make
null-sweep, model on the tt parameters, no ripple, 2026-12-21). On the code the null at 100 MHz is
61.4 dB, and half a step off it 31.1 dB. The beamforming gain over one channel is 5.78 to 5.86 dB
from 10 to 200 MHz.

.. image:: null_frequency.png
   :width: 60 %

.. image:: null_angle.png
   :width: 60 %

.. image:: bf_gain.png
   :width: 60 %

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Must fail
   * - lift_on_wrong_node (``signoff/core.toml``)
     - the lift unit of node 1p drawn on a unit of node 2p
     - LVS of vtc_array
   * - undamped_decap (``signoff/notch.toml``)
     - the damping branch's capacitors placed on vdd, which leaves its rsil hanging
     - supply_q, at every corner
   * - frame_register_on_phase_b (``signoff/notch.toml``)
     - the frame register clocked by the falling edge of ph, so code and mode are taken at phase B's edge
     - logic_bench
   * - channel2_wire_load (``signoff/notch.toml``)
     - 50 fF in place of 5 fF on channel 2's held nodes of phase A in the wire loads
     - model_null, at every corner, through the model's parameters

With undamped_decap applied the supply bench reads a highest pole Q of 2.36 to 2.61 over the four
corners against 0.85 to 1.16 without it (schematic, CI 12-22). With channel2_wire_load applied
the model bench reads a null of 19.9 to 22.1 dB against 37.7 to 58.8 dB without it (model on the
extracted array's block runs, CI 12-22). Every fault was caught in that run.

Simulation cost
---------------

Every ngspice run logs its CPU time, the whole-circuit benches in their command log and the decks
through ngspice's analysis time. The figures are from CI 12-22, with eight runs sharing the
8 cores. Each whole-circuit run starts from the servo's locked control and past the sequencer's
hold-off, and settles 16 ns before its record.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-min
     - Each (CPU-min)
   * - notch (lock, code sweep, single channel, null, model's block runs)
     - 12
     - 180
     - 13.5 to 16.6
   * - startup
     - 8
     - 42
     - 4.1 to 6.5
   * - spur
     - 4
     - 33
     - 7.6 to 8.9
   * - bf
     - 4
     - 22
     - 5.0 to 5.8
   * - timing
     - 4
     - 17
     - 3.7 to 4.6
   * - model
     - 4
     - 8
     - 1.9 to 2.2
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

The whole of CI took 2678 s (45 min) against the specification's aim of 30 min, with the spec
check of ``signoff/notch.toml`` taking 2382 s and its three planted faults 277 s. The same null
record cost about half the CPU time of the CI run on commit 1330b6e (5539 s) on nearly the same
netlists, so most of the change is in the machine's speed.
