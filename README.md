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

The time between START and STOP is k(Vd1 +/- Vd2), with k 0.47 ns/V at tt (spur bench, extracted,
2026-12-22). The servo holds the delay of a code-15 replica line to one clock period less a
margin, so the delay step follows the clock period at every corner. The converters' current follows the same servo through fixed
mirror ratios.

## Results

The whole circuit is simulated on transistors by `signoff`, with the matched converter array
extracted from its layout and every other block from its schematic. Rows marked CI 12-22 are from
a run of `.ci/run` in a clean clone with an empty HOME on 2026-12-22 (commit d0e9ff3). The worst
column is taken over every corner, ramp or sample that the row asks for. Rows marked open are
listed in `signoff/pending` with their reason.

| Row | Limit | tt | Worst (where) | Source | Status |
|---|---|---|---|---|---|
| null_typ | min 30 dB | 49.2 | 49.2 (tt) | CI 12-22 | met |
| null_corners | min 26 dB | 49.2 | 35.6 (slow_hot) | CI 12-22 | met |
| null_mismatch | min 26 dB | 52.8 (sample 6) | 37.6 (tt, sample 5) | CI 12-22 | met |
| model_agreement | max 3 dB | 9.5 | 9.5 (tt); 5.9 slow_cold, 2.1 slow_hot, 6.7 fast_hot | CI 12-22, model against transistors | open |
| bf_flatness | max 1 dB | 0.116 | 0.455 (slow_cold) | CI 12-22 | met |
| ripple_spur | max -40 dBc | -52.4 | -52.4 (tt) | CI 12-22 | met |
| noise | max 300 uV rms | 381 | 462 (slow_hot) | CI 12-22, estimate | open, out of reach with this converter |
| bias_startup | max 500 ns | 86.9 (100 ns ramp), 56.5 (10 us ramp) | 104.0 (fast_hot, 10 us ramp) | CI 12-22 | met |
| power | max 4 mW | 3.987 | 3.987 (tt) | CI 12-22 | met |
| headroom | min 150 mV | | 153.4 (slow_cold) | CI 12-22 | met |
| rail | min 0 mV | | 281 (fast_hot) | CI 12-22 | met |
| conversion_time | max 1.2 ns | 0.710 | 1.197 (slow_hot) | CI 12-22 | met |
| track_time | min 1.0 ns | 1.145 | 1.097 (slow_cold) | CI 12-22 | met |
| start_margin | min 0 ps | 149 | 75 (slow_hot) | CI 12-22 | met |
| null_typ_stretch | min 40 dB | 49.2 | 49.2 (tt) | CI 12-22 | stretch, met |
| sfdr_model_stretch | min 45 dB | 41.2 | 37.0 (slow_cold) | CI 12-22, model | stretch, not met |
| logic_bench | max 0 | 0 | 0 (tt) | CI 12-22, RTL with the model | met |
| logic_reset | max 0 | 0 | 0 (tt) | CI 12-22, RTL | met |
| flow_setup | min 0 ns | not measured | | | open, the sequencer is not fully synchronous |
| flow_hold | min 0 ns | not measured | | | open, as above |
| flow_violations | max 0 | not measured | | | open, as above |
| model_null | min 26 dB | 58.8 | 37.7 (slow_hot) | CI 12-22, model | met |
| delay_step | min 80 max 120 ps | 87.5 | 83.0 (slow_cold) | CI 12-22 | met |
| delay_step_uniform | max 30 % | 5.56 | 8.15 (slow_cold) | CI 12-22 | met |
| delay_order | max 0 | 0 | 0 (every corner) | CI 12-22 | met |
| ripple_delay_spread | max 20 ps | 15.7 | 15.7 (tt) | CI 12-22 | met |
| servo_one_period | min 1.0 max 2.2 ns | 1.85 | 1.80 to 1.87 (every corner and ramp) | CI 12-22 | met |
| edge_pairs | max 0 | 0 | 0 (every corner) | CI 12-22 | met |
| armed_crossings | max 0 | 0 | 0 (every corner) | CI 12-22 | met |
| supply_q | max 1.5 | 0.869 | 1.16 (slow_hot) | CI 12-22 | met |
| switch_stress | max 1.5 V | 1.31 | 1.43 (fast_hot) | CI 12-22 | met |
| core_headroom | min 150 mV | | 184.4 (slow_cold) | CI 12-22, array alone | met |
| core_rail | min 0 mV | | 312.1 (fast_hot) | CI 12-22, array alone | met |

bias_startup covers the bias block, the servo and the lines, and the converters' gate filters are not
in it. start_margin is read between the control edges conv and trk2s at half supply, so the fall of
the switch gate and the delay of the boost driver are not in it. headroom is the lowest held node's
peak within 300 ps of the boost, in the full-scale run with 30 mV of ripple, above its detector's
static switching point from a DC sweep of the drawn array (525.1 mV at slow_cold, timing bench, CI
12-22).

The noise row is an estimate from `.noise` and sampled kT/C, since ngspice has no periodic noise
analysis. With the threshold detectors and the handover gates in it, the detectors alone give
290 to 358 uV an element and the other terms about 290 uV at slow_hot, so the present converter cannot
meet 300 uV. The core rows are judged on the drawn array alone, driven from bench sources. The
datasheet, the design review and the notes on design failures are in `doc/`.

CI took 2678 s (45 min) on 8 cores in that run, against the specification's aim of 30 min. About
307 CPU-min of simulation go into it, 180 of them in the twelve notch runs (13.5 to 16.6 CPU-min
each), 42 in the eight start-up runs, 33 in spur, 22 in bf, 17 in timing and 8 in the model
bench, and the three planted faults add 277 s. The CI run on commit 1330b6e took 5539 s on nearly
the same netlists with about twice the CPU time a run, so most of the difference is in the
machine's speed. The aim is not reached: the simulations alone keep 8 cores busy for about
40 min, 23 of them in the notch runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), shared with the digital core |
| in1p, in1n, in2p, in2n | analog input | 0.5 V peak-to-peak differential on 0.6 V common mode, 100 ohm source. Each leg draws DC current, because the held nodes and the boot capacitors recharge from it every frame, so the 0.6 V common mode must come from a DC path such as the 100 ohm source and not through a coupling capacitor |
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

Both commands below start from a fresh clone. Each installs the Python packages of
`requirements.txt` (numpy, scipy, pytest, klayout and matplotlib) with pip and builds what it reads.

Main job, the null depth at typical with the whole circuit on transistors:

    make notch

It synthesises the sequencer, draws the matched converter array and runs the notch bench at tt
through `signoff sim`, which takes about 30 CPU-min. It prints every row that the bench feeds with
its figure and limit, and exits non-zero while one of them misses. Make then ends with its own
error line, so read the rows printed above it. The same bench at another delay code, for example
the null at code 8, where channel 2 samples near the other phase's reset, runs with

    signoff sim signoff/notch.toml notch --corner tt --at code=8

Tests of the measurement code and the logic benches:

    make test

`make` synthesises the sequencer to the kit's standard cells and writes its SPICE netlist into
`build/`. `make layout` draws the matched converter array into `build/gds/vtc_array.gds`, which
every notch bench then simulates extracted, and `make core` runs the core bench on it at
slow_cold. `make doc/vtc_array.png` redraws the layout picture in `doc/`, and `make plots` draws the
model's null sweep from doc/null_sweep.csv.

Every whole-circuit run starts with the servo at the control that a lock run of the timing blocks
found and with the sequencer past its hold-off, both set by `.ic`, and settles 16 ns before its
record. `--at settle=32e-9` doubles that settling. The hold-off itself and the lock from reset are
shown by runs outside CI:

| Target | What it runs | Cost | Result |
|---|---|---|---|
| `make reset-run` | the whole circuit from a 100 ns supply ramp and reset at slow_hot, until 60 ns after the enable | about 26 CPU-min | doc/reset_run.csv |
| `make spur-mismatch` | the spur bench on the eight mismatch samples | about 3 CPU-hours | doc/spur_mismatch.csv |
| `make null-sweep` | the real-number model across 10 to 200 MHz, every code and arrival up to half a step off it, on the parameters of the model bench at each corner | about 20 CPU-min | doc/null_sweep.csv |
| `make error-budget` | the model's null at code 15 with gain mismatch, delay quantisation, phase timing and supply coupling each alone | with the above | doc/error_budget.csv |
| `make crossed` | the supply, noise, startup and timing benches at six crossings of process, supply, temperature and passives that the locked corners leave out | about 2 CPU-hours | doc/crossed.csv |

The last two use `JOBS` cores (8 unless set).

CI runs `.ci/run`, which installs the packages of `requirements.txt`, builds, draws the core, runs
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
