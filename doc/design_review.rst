Design review
=============

The plan of costap was reviewed before design work by reviewers who had no part in it and worked
concrete cases through it by hand. A second reading of the plan added three cases (S1 to S3), and
simulation of the first cut added one more (N1). The first cut was then reviewed by reading its
netlists and benches and by short runs at tt (F1 to F11, of which F1 to F3, F6 to F8, F10 and F11
are repaired here and F4 and F5 stay open), the whole-macro runs that followed found three more
(W1 to W3), and drawing the core found two (L1 and L2). Each finding below names the case that fails, how
serious it is, what was changed, and the test or run that covers it. "Listed" means the part is not
built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ph0 drove buffer 0 and a detector buffer while ph32 drove one, so ph0 carried 3 to 7 fF more
       behind Ru/4 and the loop added 2 to 17 ps to the span.
     - blocker
     - Every interpolator output drives exactly one tap buffer. Buffer 32 on ph32 takes the code of
       tap 0 and a latch-input dummy, by wires equal to buffer 0's.
     - line bench, span at the buffer outputs at every corner; top_sweep bin 0
   * - R2
     - The detector armed as en rose, while the bias and buffer 32 were still starting, and could hold
       the line at the preset or lock it at 2T.
     - blocker
     - The start-up block holds the detector reset and the pump off until the bias is up and buffer 32
       has toggled, enables the feedback input first and the reference input after the first feedback
       edge.
     - line bench from a true power-down at every corner; the planted arming fault is listed
   * - R3
     - A 2.1 fF bank unit needed a trim node of 0.41 to 0.65 ps/fF, which a small driver cannot give
       within the power budget.
     - blocker
     - Bank unit of two minimum MIMs in series (1.07 fF) and about 1.3 kohm of rppd in series.
     - trim bench at every corner, all 31 steps
   * - R4
     - The first trim step is the largest, so a window checked at one code can miss the 0-to-1 step.
     - major
     - Every step is measured.
     - trim bench, ``trim.step_max_ps`` is the largest of all 31 steps
   * - R5
     - Measured against phase 0 alone, code 0 never moved and +9 ps on tap 0 with -9 ps on another
       needed 18 ps of correction.
     - major
     - The search centres its corrections on the midrange of all 32 errors.
     - listed: the trim-search logic and its bench
   * - R6
     - The search waited for no code to move, which counting noise never allows, and had no sign that a
       code was ready.
     - major
     - Done after four rounds, status bits, and the ``captured`` output from a replica latch.
     - ``captured`` is checked for every hit in top and top_sweep; the logic is listed
   * - R7
     - Figures could pass when the circuit did not run (a dead latch, a line stuck at the preset, a bias
       that never starts, a tap with no crossings).
     - major
     - Bisection checks its ends, relock needs a final span within 4 ps, start-up uses an absolute window,
       every edge list is counted per cycle.
     - tests of the measurement scripts, each with its dead case
   * - R8
     - vctrl preset to a rail left the replica amplifier saturated for about 62 cycles at ss_hot.
     - major
     - vctrl is preset to V_pre, set by a replica, and G at lock lies between 0.2 and 0.6.
     - line bench prints ``replica_linear_ns``, relock at every corner
   * - R9
     - top_sweep could not hit at the budgeted rate and stay within its CPU time.
     - major
     - Hits every 2 cycles for the sweep and a separate 8-cycle power window with one hit.
     - top_sweep at tt
   * - R10
     - The CI budget did not close.
     - major
     - A run table sized with the measured rate, faults aimed at short rows.
     - CPU time per bench in the README
   * - R11
     - The trim bench drove 32 buffers from one phase and slowed its input edge.
     - major
     - One buffer fed by a real interpolator group.
     - trim bench prints ``input_edge_ps``
   * - R12
     - The dummy outputs drove no buffer, so the end taps ran fast.
     - major
     - Each dummy output is loaded by a powered copy of the buffer's input stage.
     - line bench prints ``t8_t0_ps`` and ``ph32_ph0_ps``
   * - R13
     - vbn had to slew 0.5 to 0.8 V across 0.5 pF after vctrl entered range, so acquisition from
       ff_cold took 95 to 100 cycles.
     - major
     - vbn is preset with vctrl, the bias amplifier has 120 uA and a PMOS input pair.
     - line bench at every corner
   * - S1
     - With the loop locked, jitter of 1 ps either way puts no feedback edge between two reference
       edges, and the rule "two reference edges with no feedback edge return to the preset" resets a
       healthy loop.
     - major
     - The loop returns to the preset only when the detector's up output is still asserted half a period
       after a reference edge.
     - start-up block; a jittered-reference case in the line bench is listed
   * - S2
     - A hit 10.5 bins after tap 0 rises leaves taps 27 to 31 and 0 to 10 high. Read as a 0-to-1
       boundary, the bin is 26, set by the falling edges, so trimming would move the wrong edges.
     - major
     - The bin is the tap i with code_i = 1 and code_(i+1) = 0, taken circularly, in the decoder and
       the benches. The model's separate falling-edge offsets are listed with the model.
     - decoder tests (``decode.bin.example``, the 10.5-bin hit); top and top_sweep judge that boundary
   * - S3
     - ``captured`` lasts only as long as the hit, so a 100 MHz search sampling it sees about one 2 ns
       hit in five.
     - major
     - The search will count each rising edge of ``captured`` through a toggle flop that it synchronises
       and edge-detects, tested with 1 ns hits 40 ns apart at varying clock phases.
     - listed: the trim-search logic
   * - N1
     - Wired straight onto the line taps, the interpolator joins each cell's output to its input through
       the resistors between neighbouring taps. The loop gain is above 1, the line shows 150 mV of
       input hysteresis at DC, and at tt it stops toggling above vctrl 0.33 V.
     - blocker
     - Each tap drives the interpolator through its own tap driver, a symmetric-load cell on the same
       bias, and the line cells carry only the next cell and a driver.
     - line bench; the architecture change has not had an independent review yet
   * - F1
     - The whole macro (3455 MOS) ran at about 35 CPU-s per simulated ns at tt, so top and top_sweep
       ran past their 30-minute limit and function, function_sweep and active_power were never
       judged.
     - blocker
     - Parallel devices merged in the latch and hit tree (3455 to about 2600 MOS with the added ends
       and tees), KLU with gear at reltol 1e-3 after a line-bench comparison, hits one cycle apart in
       the sweep and eleven cycles earlier in top.
     - ``cpu_s_per_ns`` printed by top and top_sweep; CPU time per bench and corner in the README
   * - F2
     - The last tap driver carried 6 units and had no later neighbour, so ph32 sat 24 ps late, the
       line locked 20 ps short and ph24 sat 15 ps early before trim.
     - major
     - A driven group of dummy outputs beyond each end: an eighth-size end driver B10 beyond ph32, a
       full-size B-2 and an extra input cell D-3 ahead of ph0. t_k to ph4k is 132.0 to 134.4 ps and
       every phase lies within 2.8 ps of its place at tt.
     - line bench ``tap_delay_K_ps`` and ``phase_error_max_ps``; the other corners are listed with
       the loop
   * - F3
     - The supply sensitivity was taken at ph24, ahead of the tap buffer whose CMOS delay moves with
       vdd.
     - major
     - Taken at a real buffer 24 (mid-code, latch, tee and 2 fF) against the reference: 0.22 to
       0.37 ps/mV at tt, above the 0.2 ps/mV stretch figure, nearly all of it from the buffer.
     - line bench ``supply_ps_per_mv``
   * - F10
     - Buffer 0 drove latch 0, the detector and the start-up block on 4 fF while buffers 1 to 31
       drove one latch on 2 fF, so bin 0 was empty.
     - blocker
     - Every buffer output carries a latch input, one tee inverter and 2 fF. The tees of taps 0 and
       32 drive inv_2 stages into the detector and start-up block.
     - ``bin_width_K_ps`` in top and top_sweep; function and function_sweep at tt
   * - F11
     - The last bin of every interpolator group was 2 to 4 ps narrower, because the drivers' edges
       are not straight ramps.
     - major
     - Unit lengths to the early and late tap differ by position, set by the mean of tt and ss_hot,
       with four units of conductance on every output. Linearity 1.36 ps at tt in the locked line.
     - line bench ``phase_linearity_ps`` and its bin widths at the interpolator; bin widths in
       top_sweep
   * - W1
     - With a hit every cycle near the detector edges, the latch on tap 0 kicked tap 0 while the
       dummy latch on tap 32 was not clocked, so vctrl drifted 10 mV and bin 31 shrank to zero.
     - blocker
     - The dummy latch on tap 32 is clocked from a 33rd hit-tree leaf with latch 0, and branches 0
       and 1 carry an unused leaf each to keep twelve leaves a branch.
     - top_sweep at tt, with hits one cycle apart across the detector edges
   * - W2
     - The lock-loss flop sampled up on the falling reference edge, 0.4 T after the rising edge and
       only about 30 ps after a locked up pulse ended, so it restarted a locked loop in three of five
       line runs at tt.
     - blocker
     - The flop samples about 100 ps later, through two inverters and an rppd and MIM delay.
     - line bench relock at tt; top and top_sweep at tt
   * - W3
     - With 0.6 ns hits one cycle apart, the old latch's falling capture point moved 57 ps, and
       captured rose before the slowest latch.
     - major
     - 2 um precharge and second-clock pull-down; a replica that copies the latch's output path.
     - latch bench; captured checked for every hit in top and top_sweep
   * - F4
     - Power-down current was 43.7 to 63.2 uA at 85 C against 5 uA, most of it from vddd.
     - major
     - An en-gated PMOS pulls the latch reference to vddd at once, the standby bench takes the
       current after 1 us with en low, once the trim plates have settled, and thick-oxide PMOS
       switches in 10 um fingers cut the core's two rails off with en low, with clamps that hold
       them at vss. 1.13 uA at tt, 0.22 uA at the ss corners and 4.90 uA at ff_cold, 85 C.
     - standby bench at every corner, with the current of each supply rail; the line, start-up and
       whole-macro benches run through the switches
   * - F5
     - The pump's static offset was trimmed for tt, so the span error moved with the corner.
     - major
     - Open after five recorded attempts (doc/failures.md): a tt trim, a follower and replica trim
       loop, a line cell with twice the drive, a servo on the dump node and a faster detector output.
       With the drawn core the preset span runs from 1.21 T at ss_cold to 0.41 T at ff_cold, and the
       ss lock points lie below V_pre.
     - line bench ``span_error_ps`` at every corner; listed
   * - F6
     - vbn carried about 0.65 pF, and the replica trailed vctrl by 49 to 71 mV during acquisition, so it
       entered 20 mV of vctrl 17.4 ns after en. The amplifier's tail got 47 uA of its 120.
     - major
     - The drivers have their own node vbd with their own replica and amplifier. The amplifier's
       output is mirrored out of its input pair, so its range no longer follows vctrl, each copy has
       160 uA from 4 um mirror units, the output is cascoded, and pb is kicked at enable.
     - startup bench at every corner; line bench ``bias_lag_max_mv`` and ``driver_bias_lag_max_mv``
   * - F7
     - The tap driver ran its pair at twice the line's current density, 1.50 to 2.48 times the line
       current over the vctrl range.
     - major
     - The driver is built from line-cell units and biased from a replica of its own: 2.01 to 2.09
       times the line current at lock at every corner, 1.74 to 2.06 at V_pre.
     - bias bench ``driver_ratio``, ``line_tail_v`` and ``driver_tail_v`` at V_pre, half way and lock
   * - F8
     - The bias bench swept fixed vctrl values, above the lock point at ss_cold and below any
       unity-gain crossing at ff_cold.
     - major
     - The bench finds V_pre from a copy of the preset generator and the lock point by a short
       transient search, and prints both loops at V_pre, half way and lock.
     - bias bench at every corner
   * - W4
     - The lock-loss flop's delayed clock, 21 kohm into 5 fF, did not reach the inverter's threshold
       at the ss corners, so the flop held lost high and the pump stayed off for good.
     - blocker
     - 6 kohm with two more inverters, sampling 150 to 320 ps after the falling reference edge.
     - line bench at the ss corners (the loop now returns to the preset and tries again) and at tt
       (0.74 ps, relock 29)
   * - W5
     - The line bench gave a span for a loop whose pump had been off since 24 ns (5.89 ps at
       ss_cold).
     - major
     - line_post refuses a record with the pump off in the last eight cycles.
     - tests ``line_post.pump_off``, ``pump_never`` and ``pump_restarted``
   * - M1
     - Under mismatch the untrimmed tap errors reach 15 to 38 ps at tt, from the tap buffers, the
       line cells, the tap drivers and the detector and pump path together.
     - major
     - Open. Each block's share is measured (doc/failures.md); sizing the buffer alone would take
       three times its power.
     - taps bench at five seeds (``make taps-mismatch``), ``tap_error_max_ps`` and
       ``tap_error_half_spread_ps``; listed
   * - M2
     - Capture-point sigma 3.93 ps at ss_cold and 3.76 at ss_hot against 2.5; the bench ran tt only.
     - major
     - Larger vref input, reset, clock, switch and regeneration devices; split leaf PMOS. Open after
       three attempts.
     - latch bench, every corner; listed
   * - W6
     - A hit shorter than the latches' decision fell before they resolved and lost code bits at
       ss_cold.
     - major
     - The Ports table asks to keep hit high until captured has risen.
     - no bench
   * - W7
     - In a whole-macro run on the latch of c21d110, a latch near threshold settled up to 81 ps
       after captured; the replica resolves at full overdrive.
     - minor
     - Ports table: read the codes just before the next hit.
     - no bench
   * - L1
     - In the first drawn core the p and n tap nets coupled unequally into vbn and vctrl, and the tap
       delay fell from 137 to 124 ps along the line.
     - major
     - Every n net takes the track of its p mate, and an empty track separates the bias nets from the
       tap nets.
     - line bench on the extracted core, ``tap_delay_K_ps`` and ``phase_error_max_ps``
   * - L2
     - The extracted tap and driver nets carry 12 to 18 fF against 3 to 6 fF of wire estimates.
     - major
     - The core's schematic lost its estimates, and every macro bench simulates the extracted core.
     - every bench of ``signoff/costap.toml``; the line bench of ``signoff/core.toml``
