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
```

The time between START and STOP is k(Vd1 +/- Vd2), with k near 1 ns/V. The servo holds the delay
of a code-15 replica line to one clock period less a margin, so the delay step and the VTC slope
are ratios of cap_cmim units against the clock period at every corner.

## Results

RESULTS_TABLE

Every figure above is from the schematic (no block is drawn yet), simulated by `signoff` on the
whole circuit as transistors. Rows not yet met are listed in `signoff/pending` with their figure.
The datasheet, the design review and the notes on design failures are in `doc/`.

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

Tests of the measurement code and the logic benches:

    make test

`make` synthesises the sequencer to the kit's standard cells and writes its SPICE netlist into
`build/`. CI runs `.ci/run`, which installs numpy, scipy and pytest, builds, runs the tests and
then `signoff run` on every configuration in `signoff/`.

## Files

| Folder | Contents |
|---|---|
| netlists/ | one leaf subcircuit a file, notch_top.spice above them, estimated wire loads in wire_loads.spice |
| rtl/, flow/ | sequencer in SystemVerilog, its synthesis script and SPICE writer |
| benches/ | plain ngspice decks and the bench sources |
| scripts/ | measurement code and the whole-circuit benches that signoff runs |
| tests/ | pytest cases of the measurement code, Icarus benches of the sequencer |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |
