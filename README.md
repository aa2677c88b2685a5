# fallslope_combiner

A two-element true-time-delay spatial notch on IHP SG13G2 (1.2 V). Two differential baseband
channels are sampled on 400 fF of cap_cmim by bootstrapped switches in two interleaved phases and
added in time by cascaded voltage-to-time converters (VTCs), which give a START and STOP pair at
500 MS/s. A static 4-bit code delays channel 2's sampling instant in steps of about 100 ps, and the
mode pin swaps channel 2's halves, so the block realises [exp(-j w tau), 1] for beamforming and
[exp(-j w tau), -1] for nulling. Its purpose is to reject a 100 MHz interferer from a programmed
direction while the shared supply ripples.

```
 in1p/in1n --> BSW x8 (phase A, B) -----------------> VTC core A --+
 in2p/in2n --> BSW x8, straight or swapped by mode --> VTC core B --+--> latch, OR --> drivers --> start, stop
                   ^        ^                            ^
 clk --> clock_rx --> sequencer --> edge_gen: go, track, conv (boost), force, clr
                                       |   ^
                  replica lines (code 0) and programmable lines (code[3:0]), A and B
                  servo: replica at code 15 locked to the boost edge --> starve biases, VTC currents
                  bias: beta multiplier with start-up, rsil --> servo start value and charge pump
 vdd --> supply_decap: 54 pF of cap_cmim and a damping branch of rsil and 108 pF
```

The time between START and STOP is k(Vd1 +/- Vd2), with k near 0.7 ns/V at tt. The servo holds the
delay of a code-15 replica line to one clock period less a margin, so the delay step follows
the clock period at every corner. The converters' current follows the same servo through fixed
mirror ratios.

## Results

Figures from the schematic netlists, whole circuit on transistors, simulated by `signoff` in a
run of `.ci/run` in a clean clone on 2026-12-20 (commit b5ad608). The tt column is the typical
corner (or sample 1 for the mismatch row), and the worst column is taken over every corner, ramp
or sample that the row asks for. Rows marked open are listed in `signoff/pending` with their
reason.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| null_typ | min 30 dB | 43.3 | 43.3 (tt) | met |
| null_corners | min 26 dB | 43.3 | -3.91 (slow_hot) | open |
| null_mismatch | min 26 dB | 36.6 | 30.0 (tt, sample 2) | met |
| model_agreement | max 3 dB | not measured |  | open |
| bf_flatness | max 1 dB | 0.245 | 3.57 (slow_hot) | open |
| ripple_spur | max -40 dBc | -239 | -180 (slow_hot) | met, see note |
| noise | max 300 uV rms | 273 | 294 (slow_hot) | met |
| bias_startup | max 500 ns | 166 | 601 (slow_hot, 100 ns ramp) | open |
| power | max 4 mW | 2.63 | 2.63 (tt) | met |
| headroom | min 150 mV |  | 342 (slow_cold) | met |
| rail | min 0 mV |  | 282 (fast_hot) | met |
| conversion_time | max 1.2 ns | 1.07 | no complete conversion (slow_cold, slow_hot) | open |
| track_time | min 1.0 ns | 1.11 | 0.948 (slow_cold) | open |
| start_margin | min 0 ps | 128 | 44.1 (slow_cold) | met |
| null_typ_stretch | min 40 dB | 43.3 | 43.3 (tt) | stretch, met |
| sfdr_model_stretch | min 45 dB | not measured |  | stretch, no model yet |
| logic_bench | max 0 | 0 | 0 (tt) | met |
| logic_reset | max 0 | 0 | 0 (tt) | met |
| flow_setup | min 0 ns | not measured |  | open |
| flow_hold | min 0 ns | not measured |  | open |
| flow_violations | max 0 | not measured |  | open |
| delay_step | min 80 max 120 ps | 89.7 | 85.0 (slow_cold) | met |
| delay_step_uniform | max 30 % | 8.15 | 10.5 (slow_cold) | met |
| delay_order | max 0 | 0 | 0 (every corner) | met |
| servo_one_period | min 1.0 max 2.2 ns | 1.85 | no value (fast_hot, 10 us ramp) | open |
| edge_pairs | max 0 | 0 | 0 (every corner) | met |
| armed_crossings | max 0 | 0 | 0 (every corner) | met |
| supply_q | max 1.5 | 0.869 | 1.16 (slow_hot) | met |

The null misses its 26 dB only at slow_hot, where no conversion finishes before the overrange
force and every output is forced. At tt the residue is 0.62 % of gain and 4.7 ps of timing
between the channels. The ripple spur reads the simulator's zero, because START and STOP are
exactly symmetric in the schematic, and is to be judged on the extracted core. No block is drawn
yet. The datasheet, the design review and the notes on design failures are in `doc/`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), shared with the digital core |
| in1p, in1n, in2p, in2n | analog input | 0.5 V peak-to-peak differential on 0.6 V common mode, 100 ohm source |
| clk | input | 500 MHz clock |
| rst_n | input | asynchronous reset, active low; hold low until the supply is up |
| code[3:0] | input | static delay code of channel 2, about 100 ps a step |
| mode | input | 0 beamforming, 1 nulling |
| start, stop | output | time-coded sample pair at 500 MS/s, rising edges carry the sample |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, along with
ngspice 45, Yosys with read_slang, Icarus Verilog 13 and the ihp-sg13g2 kit under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list and the design is not finished.

Main job, the null depth at typical with the whole circuit on transistors:

    make notch

It runs the notch bench at tt through `signoff sim`, which takes about 40 CPU-min, prints every
row that the bench feeds with its figure and limit, and exits non-zero while one of them misses.
Make then ends with its own error line, so read the rows printed above it.

Tests of the measurement code and the logic benches:

    make test

`make` synthesises the sequencer to the kit's standard cells and writes its SPICE netlist into
`build/`. `make layout` draws the matched converter array into `build/gds/vtc_array.gds`, which
every notch bench then simulates extracted, and `make core` runs the core bench on it at
slow_cold. `make doc/vtc_array.png` redraws the layout picture in `doc/`.

CI runs `.ci/run`, which installs numpy, scipy, pytest and klayout, builds, draws the core, runs
the tests and then `signoff run` on every configuration in `signoff/`.

## Files

| Folder | Contents |
|---|---|
| netlists/ | one leaf subcircuit a file, notch_top.spice above them, estimated wire loads in wire_loads.spice |
| rtl/, flow/ | sequencer in SystemVerilog, its synthesis script and SPICE writer |
| layout/ | KLayout script of the matched converter array and its picture |
| benches/ | plain ngspice decks, the whole-circuit ones included |
| scripts/ | measurement code and the whole-circuit benches that signoff runs |
| tests/ | pytest cases of the measurement code, Icarus benches of the sequencer |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |
