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

Sampling margin at code 15
--------------------------

The servo places the code-15 line output 0.10 ns before the boost, but the track gate adds 58 to
101 ps after the line output, so the switch opened only 10 to 45 ps before the boost. The margin
stage in the servo now carries the track gate's delay as well.
