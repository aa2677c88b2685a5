Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan. They worked cases by hand and simulated nothing. A second reading of the plan added the
cases S1 to S4. Each fault below is listed with the fix that the design now carries and the bench
or run that covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold and code 15 the rsil-biased starve current gives a step of 115 to 118 ps, so
       the code-15 sample lands after the boost and channel 2 still tracks when its conversion
       starts.
     - high
     - A servo locks a replica line at code 15, plus a 0.10 ns margin stage, to the boost edge
       and sets the starve current. The bank is whole cap_cmim units.
     - timing bench, start_margin at code 15; startup bench for the lock
   * - R2
     - At slow_cold the VTC slope follows rsil and cap_cmim to 1.41 ns/V, so a full-scale
       conversion outlasts the frame.
     - high
     - The VTC current is a fixed multiple of the servo's current, which holds k x VDD.
     - timing bench, conversion_time at codes 0 and 15
   * - R3
     - A held node below the threshold before the boost reads as a crossing, and channel 2's
       source runs while it tracks.
     - high
     - Every detector is armed 80 ps after the boost, and channel 2's source starts only on an
       armed crossing of channel 1.
     - timing bench, row armed_crossings with a 0.475 V input
   * - R4
     - At code 0 a 1.2 ns track window would open while channel 2 still ramps, and the input
       would pull the node back up.
     - high
     - Every track window is gated by its own phase's busy signal, which ends 50 ps after the
       reset.
     - timing bench, track_time at code 0
   * - R5
     - A late crossing followed by an early clear gives a runt pulse, and an overrange VTC forced
       at the reset gives none.
     - medium
     - Outputs are latched, the force comes before the reset, and latches clear after the next
       frame edge.
     - timing bench, row edge_pairs with a 0.8 V peak-to-peak overrange input
   * - R6
     - At slow_cold the lowest held node keeps less than 150 mV above threshold once the pedestal
       and a shared boost and current-on edge are counted.
     - medium
     - The detector nmos is 0.15 um long, so it switches at 525 mV at slow_cold. Each node's peak
       within 300 ps of the boost, against its detector's static switching point, is 153.4 mV,
       where the crossing-time reading gave 329 mV.
     - timing bench, headroom at slow_cold
   * - R7
     - 400 PSP devices at 1 ps steps make a 270 ns run cost 18 CPU-min and CI 65 to 130 min.
     - high
     - Coarse maximum step with interpolated crossings, 125-sample records only for the null and
       50 for bf and spur, a separate short run for the realised delay, time points and CPU time
       logged by every whole-circuit run.
     - CI wall time in the datasheet
   * - S1
     - The servo could lock to two clock periods at power-up when the rsil start value makes the
       replica slow, and the start-up row would not see it.
     - high
     - The servo's control is held at a preset while rst_n is low, with the replica between half
       and one period at every corner, and the startup bench reports the settled replica delay.
     - startup bench, row servo_one_period
   * - S2
     - The overrange force can replace late full-scale crossings at 1.08 V, so conversion_time
       would read the force time and pass.
     - high
     - conversion_time is taken from the threshold inverters before the force, the force moved
       to boost + 1.2 ns and the reset to about boost + 1.3 ns.
     - timing bench, conversion_time
   * - S3
     - A transmission-gate crossbar barely conducts at mid-supply at 1.08 V and -40 C and sits in
       series with every bootstrapped switch.
     - high
     - No crossbar. Channel 2 has a bootstrapped switch from each input half on each node,
       selected by mode through its track window, and channel 1 carries the same switches
       with the swapped pair held off.
     - bf bench at slow_cold
   * - S4
     - A swapped bank bit or a wrong step passes every row, because only codes 0 and 15 are run.
     - medium
     - The notch bench measures all 16 codes of the programmable line and reports the
       worst step and any inversion as rows of the project's own configuration.
     - notch bench, rows delay_step, delay_step_uniform and delay_order

Review of the first cut
-----------------------

The first transistor cut was read netlist by netlist, its waveforms were examined frame by frame
at tt and slow_cold, and diagnostic runs of the notch bench were made in a scratch copy (channel 2
alone beside channel 1 alone, and the whole bench on an ideal supply). A further reading of the
revised plan added D1 to D5. Cases that the design does not yet answer are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At tt with no external ripple the IP's vdd swings 72 mV p-p near 1 GHz. The 21.6 pF
       decoupling and the bench's 1 ohm and 1 nH form a tank at 1.08 GHz with a Q near 7.
       Channel 2's gain sits 5.5 % above channel 1's and the null is 21.5 dB.
     - high
     - supply_decap holds 54 pF bare and a damping branch of 4.5 ohm of rsil in series with
       108 pF. The null at tt is 43.3 dB with 12 mV p-p of the IP's own ringing (schematic, CI
       run of 2026-12-20). Crossings that move less with vdd are still open.
     - notch bench at tt (null_typ, vdd_pp_mv, gain_error_pct, timing_error_ps); supply
       bench, row supply_q
   * - C2
     - With 30 mV at 96 MHz channel 2's sampling delay moves 121 ps p-p and its mean 14 ps,
       which sets a ceiling near 41 dB on the null and puts sidebands at 4 and 196 MHz.
     - medium
     - Bank a of each line returns to vdd through pmos switches, so its ramp keeps its distance
       from vdd, and vsn carries 1.2 pF with 32 fF from vdd. replica_load balances the two
       phases (E9). The spread is 15.6 ps at tt and the sidebands -48.1 and -49.7 dBc (notch
       bench, extracted array, CI run of 2026-12-21, commit fe6684b). It is 106 ps at slow_cold
       and 66 ps at slow_hot, where the null is 39.4 and 36.0 dB.
     - notch bench, project row ripple_delay_spread; pending (line_ripple_corners)
   * - C3
     - At slow_cold channel 2's ramp starts about 0.3 ns after channel 1's crossing and each
       detector adds 0.15 to 0.2 ns, so full-scale conversions are forced.
     - high
     - Channel 2's sources run into a dump path from the boost and are steered onto their nodes
       by a second cascode at channel 1's armed crossing. Stronger latches, boost and arm drivers
       brought START to 130 to 150 ps after channel 2's crossing, but conversion takes 1.256 ns
       at slow_cold and 1.329 ns at slow_hot, because the detectors still take 140 to 175 ps there
       (timing bench, extracted array, CI run of 2026-12-21).
     - timing bench, conversion_time, met at every corner since E6; pending (forced_conversions)
   * - C4
     - track_time is 0.975 ns at slow_cold because the reset waits for late conversions.
     - medium
     - Force and reset were moved earlier and the two phases' resets aligned. The window that
       sets the row is phase A's channel-2 window at code 15, which opens on the falling edge of
       the line output, and track_time is 0.915 ns at slow_cold and 0.960 ns at slow_hot (timing
       bench, extracted array, CI run of 2026-12-21).
     - timing bench, track_time, met at every corner since E7
   * - C5
     - The noise estimate leaves out the detectors, the gate filters and the reference, and no
       run shows that rsil makes noise in .noise.
     - medium
     - Every term is in the estimate and printed, and the rsil gate filter of one node makes 32
       to 52 uV in .noise (see E3).
     - noise bench, every term printed since E3; pending (noise)
   * - C6
     - ripple_spur reads near -238 dBc, the simulator's zero from exact START and STOP symmetry.
     - medium
     - The row is judged with the array extracted, which breaks the exact symmetry. It reads
       -56.6 dBc at worst (slow_hot, CI run of 2026-12-21). `make spur-mismatch` runs the spur
       bench on the eight mismatch samples and writes doc/spur_mismatch.csv. On commit 909d455,
       before the converter, line and edge changes of the same day, it read -46.2 dBc at worst
       (sample 8).
     - spur bench, row ripple_spur; make spur-mismatch
   * - C7
     - CI takes 65 to 70 min on 8 cores, and every bench repeats a 440 ns lock run.
     - high
     - Every ngspice run logs its CPU time. The whole-circuit deck runs on trap with KLU, and
       each dummy slot of the drawn array holds only its two outer fingers (116 MOS an array
       instead of 174). With a doubled control chain and pump the servo comes within 1 mV of the
       control it holds over 150 to 190 ns by 28 to 108 ns after its preset is released (lock
       runs of the CI run of 2026-12-21), and the lock run ends at 190 ns. A notch run
       at tt takes 32.5 CPU-min, 3.7 of them the lock (CI run of 2026-12-21), and CI still takes
       well over 60 min.
     - CI log; pending (ci_time)
   * - C8
     - bias_startup is 601 ns at slow_hot, and the fast_hot 10 us ramp stops with 'timestep too
       small'.
     - high
     - The servo holds its own reset on a power-on timer until about 70 ns after its bias is up,
       while copies of the preset branch and the control chain bring its start values up. The
       stop came from ph_comp, held through a transmission gate whose devices and the ph_n
       inverter's crossed zero drain-source voltage together; ph_comp now has its own inverter
       path. With the 100 ns ramp bias_startup is 85.4 ns at tt, 110.5 ns at slow_cold, 139.7 ns
       at slow_hot and 92.1 ns at fast_hot (CI run of 2026-12-21).
     - startup bench, rows bias_startup and servo_one_period
   * - C9
     - Detector outputs float between reset and boost, because the inverters are supplied from
       the boost node.
     - medium
     - A small NMOS on boost_b holds each detector output low between reset and boost.
       early_crossings is 0 at every corner (timing bench, schematic, 2026-12-20).
     - timing bench, row armed_crossings
   * - C10
     - The whole-circuit decks are Python strings in scripts/notch_bench.py.
     - low
     - The decks are benches/lock.sp, codes.sp and whole.sp, with their parameters on .param
       lines. Python sets the parameters and measures.
     - every whole-circuit bench
   * - D1
     - With k scaling as 1/vdd, the last crossing at 1.08 V and 125 C comes 1.09 to 1.13 ns after
       the boost.
     - high
     - The reference is 1:15 of a source, with a 48u node cascode and 45u of rsil that keep
       the source saturated. k is 0.78 to 0.96 ns/V at slow_hot, within 0.78 only at the top
       of the node range (timing bench, schematic, 2026-12-20).
     - timing bench, conversion_time, met at every corner since E6
   * - D2
     - At 1.08 V and 125 C the current-source term grows and the noise total reaches 300 to
       320 uV.
     - medium
     - Answered with E3 and F4.
     - noise bench, every term printed since E3; pending (noise)
   * - D3
     - Twelve notch runs alone exceed the 30 min aimed at for CI.
     - medium
     - Open, with C7.
     - pending (ci_time)
   * - D4
     - One code and mode register for both phases changes phase B's bank or input half while it
       still tracks.
     - medium
     - Open. A sequencer with every flop on ck and a copy per phase, phase B's taken from phase
       A's one edge later, met the logic bench and routed in the stock flow with positive slack,
       but its clock load raised the whole circuit to 4.221 mW at tt (power bench, extracted
       array, 2026-12-22), and it was withdrawn. Clock gating of the copies and the hold-off
       count is the next trial.
     - pending (phase_registers)
   * - D5
     - A damping branch on 21.6 pF cannot hold the ringing near 10 mV p-p.
     - medium
     - The bare decoupling is 54 pF, sized by the 0.37 pC of a boost edge. The IP's own swing is
       12.1 mV p-p at tt but 18.8 mV at fast_hot (schematic, CI run of 2026-12-20).
     - notch bench, vdd_pp_mv; pending (supply_ringing)

Review of the corners work
--------------------------

The design of 2026-12-21 (commit f4015fa) was read netlist by netlist, and its waveforms were
looked at frame by frame at tt. The slow-corner causes were worked from the netlists by hand and
confirmed on their benches before any change. A second reading of the plan revised for these
cases added F1 to F5. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - CI took 5680 to 6735 s of its 7200 s limit, and 29 % of the whole-circuit time went into
       the 44 ns of the sequencer's hold-off before each record.
     - high
     - Every whole-circuit run starts with the sequencer past its hold-off, each flop set by
       ``.ic`` on its two latches, as the servo starts at its locked control, and settles 16 ns
       before its record. The null at tt reads 42.70 dB and 42.79 dB with the settling doubled
       (notch bench, extracted array, scratch runs of 2026-12-21). Mismatch samples skip the code
       sweep, and the start-up runs log their CPU time.
     - CI log; notch bench with ``--at settle=32e-9``; pending (ci_time)
   * - E2
     - In a fresh clone ``make test`` stops on a missing pytest and ``make notch`` finds no drawn
       array.
     - medium
     - Both commands install the packages of requirements.txt and build what their bench reads.
     - a fresh clone with an empty HOME, both commands
   * - E3
     - The noise estimate leaves out the four threshold detectors.
     - high
     - Every term is printed at each corner: kT/C, sources, gate filters and reference,
       detectors and handover. With the detectors in, the total is 383 uV at tt and 466 uV at
       slow_hot (noise bench, CI run of 2026-12-21, commit 59a579b). Three trials did not bring it under
       300 uV.
     - noise bench; pending (noise)
   * - E4
     - xoff in the sampling switch holds vin + vdd, about 2.1 V, on a 1.2 V device.
     - high
     - A thick-oxide nmos (8u, 0.6 um, the length its 3.3 V rating holds for) with its gate on
       vdd stands above xoff. The largest thin-oxide terminal pair over the whole track window is
       1.43 V at fast_hot with the overrange input, against 1.5 V, and the thick-oxide device sees
       1.83 V (switch bench, schematic, 2026-12-22). The start margins at the slow corners did not
       move (timing bench, extracted array, 2026-12-22).
     - switch bench, project row switch_stress; pending (switch_edge)
   * - E5
     - The core rows are met on the extracted array but judged with vtc_control and the switches
       on their schematics.
     - medium
     - The four threshold inverters and their idle pull-downs are drawn in vtc_array beside
       their nodes. The core bench holds the drawn array alone and drives its boost, gates,
       enables and dumps from 50 ohm sources with 50 ps edges at the control's times.
       core_headroom reads 174.7 mV at slow_cold and core_rail 311.0 mV at fast_hot (core bench,
       CI run of 2026-12-21, commit 59a579b), and LVS catches the planted layout fault.
     - signoff run of core.toml
   * - E6
     - conversion_time 1.256 ns at slow_cold and 1.329 ns at slow_hot.
     - high
     - Confirmed on the timing bench. Channel 1's enable pmos are 16u and channel 2's enable is
       24u on a 48u rail, and the servo's converter outputs are 6.8u for 20 % more current, with
       each source's rsil 1.2u wide so that it drops the same voltage. The shorter degeneration
       of the candidate fix could not be drawn. conversion_time reads 1.112 ns at slow_cold,
       1.188 ns at slow_hot and 0.705 ns at tt (timing bench, extracted array, 2026-12-21), but
       at full scale the last crossing still comes after the force in most frames at slow_hot.
     - timing bench at slow_cold and slow_hot
   * - E7
     - track_time 0.915 ns at slow_cold, set by phase A's channel-2 window at code 15.
     - medium
     - The binding window was phase B's channel-1 window with the 52 % clock duty, because the
       sequencer's ph is high about 0.1 ns less than it is low at slow_cold, which put phase B's
       samples 0.2 ns further ahead of its boost. 2.2u of cap_cmim on ph_comp_1, two fewer units
       on the nmos-starved late stage and a 0.7u pull-down on busy bring track_time to
       1.090 ns at slow_cold and 1.134 ns at slow_hot (timing bench, extracted array,
       2026-12-21).
     - timing bench at slow_cold
   * - E8
     - delay_step 79.37 ps at slow_cold.
     - medium
     - The ph_comp delay of E7 moves phase A's boost later, so the servo lengthens the code-15
       delay from 1.757 to 1.833 ns. Cutting the lines' input pmos raised the step but slowed
       the code-15 falling edge and was dropped. delay_step reads 83.1 ps at slow_cold (notch
       bench, extracted array, 2026-12-21, before the switch change) and 87.7 ps at tt.
     - notch bench code sweep at slow_cold
   * - E9
     - The two phases' lines differ by -55 to +72 ps over the mismatch samples.
     - low
     - Partly answered. At tt phase A sampled about 8 ps early because the code-15 replica loads
       go_a and kicks vsn in phase A alone. replica_load gives phase B the same load and kick.
       The phases' means lay 0.4 ps apart in the null run of a scratch notch bench at tt and
       1.0 ps apart in the lock run of the CI run of 2026-12-21 (commit fe6684b), where
       ripple_delay_spread read 15.62 ps (extracted array). Under mismatch the phases still
       differ by -24.7 to +56.2 ps (lock runs of the same CI run). Starve devices at four times their area were tried and
       withdrawn, because every device mirrored from vsn and vsp then needs the same length and
       the servo a faster chain, which took power to 4.078 mW.
     - notch bench (ripple_delay_spread); pending (phase_delay_match, replica_margin)
   * - E10
     - With the bench lead at 2 nH the null rises from 42.3 to 51.5 dB, so the IP's own ringing
       still sets the gain match, and the crossings move -0.50 and -0.89 ns/V with vdd.
     - medium
     - Open. The detectors were moved into the drawn array at their sizes, and their thresholds
       do not yet follow the lift.
     - pending (supply_crossings, supply_ringing)
   * - F1
     - With every run preset past the hold-off, no bench runs the whole circuit from reset to
       lock, and an 8-frame hold-off ends before the servo settles at slow_hot.
     - medium
     - The hold-off is 64 frames (256 ns). ``make reset-run`` runs the whole circuit from a
       100 ns supply ramp and reset at slow_hot. Its run on commit 3f9392e, before
       the detectors moved into the array, put the enable 261 ns after release and the servo's
       settling to 1 % at 177 ns, and every one of the 29 frames after the enable converted
       within 1.2 ns (whole circuit, extracted array, 2026-12-21).
     - make reset-run, doc/reset_run.csv
   * - F2
     - A series nmos with its gate on vdd conducts in saturation with about 1.8 V across it while
       the boosted gate falls.
     - high
     - The series device is the kit's thick-oxide nmos, and every device is checked per terminal
       pair across the whole track window, turn-off edge included. The start margin at slow_cold
       fell from 80.7 to 62.1 ps (timing bench, extracted array, 2026-12-21).
     - switch bench at every corner; timing bench, start_margin
   * - F3
     - A detector's noise integrated over its small-signal bandwidth reads low, and the handover
       gates are in no term.
     - high
     - Each detector's input-referred density is integrated to 1/(2 t_d), and the arm and
       enable gates form their own handover term.
     - noise bench, every term printed
   * - F4
     - Two detectors near 100 uV take the total past 300 uV, and the listed levers do not close
       the budget.
     - high
     - Confirmed: each detector is about 190 to 250 uV, and the other terms alone come to 296 uV
       at slow_hot. Detectors two and four times wider cut the total at slow_hot to 401 and
       363 uV and their delay from 137 to 114 and 105 ps, but raise k from 0.96 to 1.01 and
       1.13 ns/V. The row stays open.
     - noise and timing benches at slow_hot; pending (noise)
   * - F5
     - The 80 min estimate is CPU time over eight cores, and CI ran 1.13 to 1.34 times that.
     - medium
     - CI took 5126 s (85 min) on 8 cores with the settling cut, the larger hold-off and the
       drawn detectors (clean clone, empty HOME, commit 59a579b, 2026-12-21), above the 80 min
       planned. The start-up deck now caps its step at 2 ns, so its 10 us ramp costs about what
       the 100 ns ramp does. CI then took 2630 s (44 min) on commit fe6684b (clean clone, empty
       HOME, 2026-12-21), with each bench at 0.5 to 0.6 times its earlier CPU time, mostly from
       the machine. One lock run a corner shared by the mode-0 benches is not built, because
       the locked limits read bf, spur, power and timing from four benches and benches share no
       results.
     - CI log; pending (ci_time)
