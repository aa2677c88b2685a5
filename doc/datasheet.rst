fallslope_combiner datasheet
============================

The notch samples two differential channels in two interleaved phases and adds them in time.
Each phase holds one sample of every single-ended input on 400 fF of cap_cmim, of which 100 fF is
a boost capacitor. At the start of conversion the boost capacitors' bottom plates step to the
supply, and a cascoded, rsil-degenerated current source ramps each node down through the
threshold of an inverter. Channel 1's crossing starts channel 2's source, so the positive halves
build the START edge and the negative halves the STOP edge, and STOP minus START is
k(Vd1 +/- Vd2). Channel 2 is sampled code x step later than channel 1, which gives
[exp(-j w tau), 1] in beamforming mode and [exp(-j w tau), -1] in nulling mode.

A servo locks a code-15 replica delay line, plus a margin stage, to the boost edge. It sets the
starve biases of every line and, through fixed mirror ratios, the converters' reference currents,
so that the delay step and the slope follow the clock period rather than the rsil bias.

Status
------

This is a first cut on schematics. No block is drawn yet, so every figure below comes from the
schematic netlists, with junction areas and estimated wire loads, simulated by ngspice through
``signoff``. The behavioural model, the drawn core and the sequencer's place and route are not
built. Rows that are not met are listed in ``signoff/pending``.

Performance
-----------

Schematic netlists, whole circuit on transistors, from a run of ``.ci/run`` on 2026-12-20.

.. csv-table::
   :header: "Row", "Limit", "tt", "Worst (where)", "Status"

   "null_typ", "min 30 dB", "21.5", "21.5 (tt)", "open"
   "null_corners", "min 26 dB", "21.5", "-5.24 (slow_hot)", "open"
   "null_mismatch", "min 26 dB", "22.4", "20.5 (tt, sample 4)", "open"
   "model_agreement", "max 3 dB", "not measured", "", "open"
   "bf_flatness", "max 1 dB", "0.199", "3.85 (slow_hot)", "open"
   "ripple_spur", "max -40 dBc", "-238", "-190 (slow_hot)", "met"
   "noise", "max 300 uV rms", "273", "294 (slow_hot)", "met"
   "bias_startup", "max 500 ns", "166", "601 (slow_hot, 100 ns ramp)", "open"
   "power", "max 4 mW", "2.62", "2.62 (tt)", "met"
   "headroom", "min 150 mV", "", "338 (slow_cold)", "met"
   "rail", "min 0 mV", "", "301 (fast_hot)", "met"
   "conversion_time", "max 1.2 ns", "1.06", "no complete conversion (slow_cold, slow_hot)", "open"
   "track_time", "min 1.0 ns", "1.11", "0.975 (slow_cold)", "open"
   "start_margin", "min 0 ps", "109", "33.5 (slow_cold)", "met"
   "null_typ_stretch", "min 40 dB", "21.5", "21.5 (tt)", "stretch, unmet"
   "sfdr_model_stretch", "min 45 dB", "not measured", "", "stretch, no model yet"
   "logic_bench", "max 0", "0", "0 (tt)", "met"
   "logic_reset", "max 0", "0", "0 (tt)", "met"
   "flow_setup", "min 0 ns", "not measured", "", "open"
   "flow_hold", "min 0 ns", "not measured", "", "open"
   "flow_violations", "max 0", "not measured", "", "open"
   "delay_step", "min 80 max 120 ps", "89.7", "85 (slow_cold)", "met"
   "delay_step_uniform", "max 30 %", "8.15", "10.5 (slow_cold)", "met"
   "delay_order", "max 0", "0", "0 (fast_hot)", "met"
   "servo_one_period", "min 1.0 max 2.2 ns", "1.85", "no value (fast_hot, 10 us ramp)", "open"
   "edge_pairs", "max 0", "0", "0 (fast_hot)", "met"
   "armed_crossings", "max 0", "0", "0 (fast_hot)", "met"

The realised delay step, from the 16-code sweep at the servo's locked biases in the same run,
is 89.7 ps at tt, 85.0 ps at slow_cold, 88.6 ps at slow_hot and 89.7 ps at fast_hot. k is about
0.68 ns/V at tt (171 ps of output for a 0.25 V differential peak).

The run of ``.ci/run`` that made these figures took 4212 s (70 min) on 8 cores, against the 30 min
aimed at. A notch run at one corner costs about 25 CPU-min alone: a 440 ns lock run of the timing
blocks, a 16-code sweep, a 97 ns single-channel run and a 296 ns null run.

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

Blocks
------

Power and device counts are from each block's own bench at tt (schematic, 2026-12-19).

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
   * - clock_rx
     - 27
     - 200
     - 4
   * - sequencer
     - 138
     - 300
     - 426
   * - edge_gen
     - 283
     - 400
     - 144
   * - bootstrap_switch, sixteen instances
     - not measured alone
     - 300
     - 16 x 10
   * - vtc_core, two instances
     - 2 x 480
     - 600
     - 2 x 69
   * - output_stage
     - 329
     - 200
     - 26

The servo, the converter cores and the output stage are over their budgets. The output stage
spends 144 uW charging its two 100 fF loads alone at 500 MS/s.
