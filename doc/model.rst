Real-number model
=================

The model (model/notch_model.sv) computes the START and STOP edges of every frame from the held
inputs, in real arithmetic, and runs in Icarus Verilog. Phase A starts a frame on each rising
edge of ph and phase B on each falling edge, each with its own code and mode. In a frame, channel
1 is sampled a fixed time after the ph edge and channel 2 a realised delay later, which is the
line's offset at code 0 plus the code times the step. Nulling swaps channel 2's halves. Each
half of channel 1 crosses its detector a time after the boost that is a cubic in its held level
above common mode, and the same half of channel 2 crosses a cubic of its own level after that.
The positive halves give START and the negative halves STOP, so the slope of each channel and its
mismatch, the curvature that sets the SFDR and the detectors' delay all come from the four cubics.

The supply enters as the bench ripple plus the IP's own swing over a frame. Each sampling instant
and each crossing moves by its own sensitivity in seconds per volt times the supply at that
instant. The own swing is the current that one phase's converters and switches draw over a
frame, again 2 ns later for the other phase, through the impedance of the bench supply lead with
the IP's decoupling.

Ports
-----

=========================  =========  =====================================================
Port                       Direction  Description
=========================  =========  =====================================================
ck                         input      500 MHz clock, not used by the model itself
ph                         input      frame phase, A on its rising and B on its falling edge
en                         input      frames start only while asserted
code_a, code_b [3:0]       input      delay code of each phase
mode_a, mode_b             input      1 nulling, 0 beamforming, per phase
start, stop                output     rising edges carry the sample, pulses of 0.5 ns
=========================  =========  =====================================================

The run top (model/notch_run.sv) drives these ports from a 500 MHz clock and a divider, reads
the parameters and the stimulus from the file given by +params, one ``name value`` pair a line,
and writes every rising edge of START and STOP to the file given by +edges. A missing, repeated,
unknown or unreadable parameter stops the run with a non-zero exit. ``make model`` builds it.

Parameters
----------

Every parameter comes from block runs that the calling bench makes at its own corner and sample.

==================  =======================================================  ====================
Parameter           Meaning                                                  Run
==================  =======================================================  ====================
sample_a, sample_b  channel 1 sampling instant after the phase's ph edge     lock deck
boost_a, boost_b    boost edge after the phase's ph edge                     lock deck
offset_a, offset_b  realised delay at the lock code less code x step         lock deck
delay_step          mean step of the 16 codes                                code sweep
line1, line2        channel 1 instant and realised delay per volt of supply  lock deck, 30 mV step
c1p, c1n            channel 1 crossing after the boost against held level    converter deck
c2p, c2n            channel 2 crossing after channel 1's against its level   converter deck
shift1, shift2      crossing shift per volt of supply, each channel          converter deck, 30 mV step
own_cos, own_sin    40 harmonics of the IP's own supply swing                converter deck, supply_ac
==================  =======================================================  ====================

The lock deck (benches/lock.sp) is the notch bench's own lock run. With a step it goes on for
four frames after the lock window with the supply 30 mV higher, and it reads the reference
current into a copy of vtc_control's reference device. The converter deck (benches/vtc.sp) holds
one phase's vtc_core, its eight bootstrap switches, the output stage and the phase's wire loads
at that current, on an ideal supply. Channel 2 is sampled as long before the boost as in the
lock run at the bench's code. The deck holds each channel at 0, +/-0.125 and +/-0.25 V
differential for one frame each and steps the supply by 30 mV between its last two frames.
benches/supply_ac.sp gives the impedance at the supply pins at the frame's harmonics.

Benches and rows
----------------

The model bench (``signoff sim signoff/notch.toml model``) makes the lock run, the code sweep and
the converter and impedance decks, about 5 CPU-min at tt, and prints every parameter and the
model's null under the conditions of null_corners. Its row model_null holds that null to 26 dB at
every corner, so a circuit slip that moves a parameter fails a bench of a few minutes. The
planted fault channel2_wire_load enters 50 fF in place of 5 fF on channel 2's held nodes of phase
A. Channel 2's block slope then reads 3.7 to 8.5 % above channel 1's, and the model's null falls
to the figures below (model bench under the fault, run by signoff's fault check in the CI run of
2026-12-22 on commit d0e9ff3, extracted array).

==========  ===============  ================
Corner      model_null (dB)  under the fault
==========  ===============  ================
tt          58.79            20.87
slow_cold   45.57            21.79
slow_hot    37.69            19.95
fast_hot    40.89            22.12
==========  ===============  ================

The notch bench makes the same block runs and prints agreement_db against its own transistor null,
and model_sfdr_db from a coherent 256-sample record of one full-scale channel at 23/256 of the
sample rate. A mismatch sample skips the code sweep, so it runs no model, and no row judges the
model or the sweep at a sample.

Results
-------

The model bench at each corner (CI run of 2026-12-22 on commit d0e9ff3, extracted array) gave the
figures below. The block slope mismatch is channel 2's slope on the ideal supply of the converter deck
against channel 1's, and the gain error at the null is the part of the model's residue in phase
with the signal. A model bench costs 2.1 to 2.4 CPU-min, most of it the lock run.

===================================  ======  =========  ========  ========
Figure                               tt      slow_cold  slow_hot  fast_hot
===================================  ======  =========  ========  ========
delay step (ps)                      87.45   82.97      85.14     87.54
reference current (uA)               63.19   61.00      47.27     60.96
channel 1 slope (ns/V)               0.4954  0.6016     0.7729    0.4533
block slope mismatch (%)             -2.35   -5.37      -1.45     -0.25
own supply swing (mV p-p)            24.16   17.56      20.27     32.99
gain error at the null (%)           0.12    -0.43      1.30      -0.90
timing error at the null (ps)        0.07    4.89       1.70      -0.23
model null, model_null (dB)          58.79   45.57      37.69     40.89
model SFDR, full scale (dB)          41.21   36.97      39.48     45.69
===================================  ======  =========  ========  ========

The bench reads each frame's edges of the converter deck until the deck's next clear, 1.6 ns after
its boost. The latest full-scale edge comes 1.57 ns after the boost at slow_hot.

The notch bench at tt in the same run read a transistor null of 49.24 dB (-0.324 % of gain
error, 1.89 ps of timing error) against the model's 58.79 dB, so agreement_db is 9.55 and
model_agreement is not met. The design failures record the three attempts and the reason. The
planted fault channel2_wire_load, on the final code, is described under Benches and rows.

The null sweep (doc/null_sweep.csv, make null-sweep) runs every code at 10 to 200 MHz with the
arrival on the realised delay and a quarter and half a step off it, without ripple, on the tt
parameters. On the code the null at 100 MHz reads 61.4 dB, and half a step off it 31.1 dB. The
beamforming gain over one channel reads 5.78 to 5.86 dB from 10 to 200 MHz. The error budget
(doc/error_budget.csv, make error-budget) reruns the null at code 15 and 100 MHz with each of
gain mismatch, half a step of delay quantisation, the phases' own timing and supply coupling
alone. The largest single loss is half a step of quantisation, 31.2 to 31.7 dB at every corner.
Gain mismatch alone gives 32.9 to 38.1 dB and supply coupling alone 33.3 to 43.0 dB, and the two
partly cancel, so every effect together on the code gives 38.8 to 60.8 dB. The phases' own
timing alone stays above 81 dB.

Caveats
-------

The crossing sensitivities are taken from a supply step that is held for a frame and applied at
the instant of each crossing. The own swing counts the converters, switches and output stage of
one phase, and leaves out the lines, edge_gen, the servo and the sequencer. The realised delay is
measured in nulling mode, and beamforming uses the same figure.
