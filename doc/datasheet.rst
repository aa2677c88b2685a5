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

SPEC_TABLE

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
