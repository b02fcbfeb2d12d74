# costap

costap is a fine-time interpolator macro for a multi-channel time-of-flight PET readout chip on IHP
SG13G2. It divides one 781.25 ps period of a 1280 MHz reference into 32 bins of 24.41 ps. A
delay-locked loop of symmetric-load differential cells holds eight stages across exactly one period,
an rppd network interpolates each stage by 4, 33 tap buffers with a 5-bit capacitive trim turn the
phases into CMOS edges, and 32 sense-amplifier latches that a hit clocks together record a circular
thermometer code. The whole macro is hand-written SPICE on the kit's sg13_lv transistors, rppd
resistors and MIM capacitors, from 1.08 V to 1.32 V and from -20 C to 85 C.

## Block diagram

```
ref_p/ref_n -> D-3 -> D-2 -> D-1 -> D0 -> D1 -> ... -> D8 -> D9 -> D10     line (D-3 to D-1, D9, D10 dummies)
                              |      |     |            |      |     |
                  B-2        B-1    B0    B1    ...    B8     B9    B10     tap drivers (B10 an eighth size)
                   '----------'------'-----'-- rppd interpolator --'-----'
                                    ph0  ph1  ...  ph31  ph32   (+14 dummy outputs, each into a tap input stage)
                                     |    |         |     |
                         tap_buffer 0 .. 31 (trim_T)   tap_buffer 32 (trim_0)
                                     |    |         |     |       every output: a latch input, a tee, 2 fF
  hit -> hit_tree -> capture_latch 0..31, dummy latch on tap 32 (clocked with latch 0)
                                     |              |     |
                                code_0..31    tee 0 -> inv_2 -> pfd <- inv_2 <- tee 32
                                                      -> charge_pump -> vctrl -> replica_bias -> vbn (line), vbd (drivers)
                                                      ^ startup (preset V_pre, sequenced arming, lock-loss return)
```

Three choices set this design apart from a plain delay line:

- The interpolator is a constant-conductance rppd network. Output j of a group joins tap k through
  4-j unit resistors in parallel and tap k+1 through j units, so every phase sees the same source
  conductance of four units and the same load. The unit lengths differ slightly by position to
  straighten the drivers' curved edges.
- The trim node of each tap buffer is driven through an rppd series resistor of about 1.9 kohm, so
  the delay added per femtofarad is set by a resistor that moves 11% over the res corners rather
  than by a MOS driver that moves 80% over process, supply and temperature.
- Start-up presets vctrl to V_pre, the lowest level the replica bias still follows, made by a
  replica cell rather than a rail. It arms the phase detector in sequence (feedback input first,
  reference input after the first feedback edge), so the first comparison can only lengthen the
  line and the loop cannot lock at 0 or 2 periods.

Each tap drives the interpolator through a tap driver, because the resistors between neighbouring
taps, wired straight onto the line, close a positive loop around every cell and latch the line. The
drivers are built from line-cell units (two loads, two tails) and run from their own bias node vbd,
which a replica of half a driver side holds at the same vctrl as the line's replica. Both
ends of the interpolator carry a driven group of dummy outputs, so that ph0 and ph32 see the same
neighbours as an interior phase, and every one of the 33 buffer outputs carries the same load. The
detector and start-up block see taps 0 and 32 only through tee inverters, and the latch-input dummy
on tap 32 is clocked with latch 0, so that a hit disturbs both detector taps alike.

With en low, thick-oxide PMOS switches in 10 um fingers (`cells/core_switch.spice`) cut off the
line's and drivers' rails, and clamps hold them at vss, because the 0.3 um tails leak several
microamperes at ff and 85 C. They drop 9 mV at the ss_cold line current.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 and Tcl, and the project's sign-off tool
`signoff`, which judges every figure against the specification. `signoff` is a tool the project
needs and does not ship; only a run that ends in SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (they install Tcl, ngspice and make from the
distribution where they are missing):

| Command | What it does |
|---|---|
| `make run` | The main job: the whole macro at tt from power-down through lock, a one-hit power window and a sweep of 32 hits one cycle and one bin apart, printing the captured bin of every hit (about 23 CPU-minutes) |
| `make test` | The tests of the project's own measurements, ending with `N passed, N failed` |

Other everyday actions:

| Command | What it does |
|---|---|
| `make sim BENCH=trim CORNER=ss_hot` | One bench at one corner |
| `make signoff` | The whole sign-off, every bench at every corner |
| `make layout` | Draws the core in Magic (`layout/core.tcl`) into `build/layout/core.gds`; every bench simulates it extracted, so `sim`, `run` and `signoff` draw it first |
| `make layout-plot` | Draws `doc/core_layout.png` from the layout (needs `$PYTHON_EXE` with the klayout module) |
| `make taps-mismatch` | The taps bench at tt and ss_cold with five mismatch seeds each, recorded in `runs/taps-mismatch.md` (about 3 CPU-hours) |
| `make crossed` | Each block's shortest bench at the four crossed corners of `runs/crossed.toml` |
| `make netlists` | Regenerates the generated netlists and whole-macro decks |
| `make plots` | Draws `doc/bin_widths.png` from the last `make run` (needs gnuplot) |

## Ports

| Port | Direction | Supply | Function |
|---|---|---|---|
| ref_p, ref_n | in | vdd | 1280 MHz reference, complementary CMOS |
| hit | in | vddd | A rising edge captures the phase state; keep it high until captured has risen, and low for at least 0.5 ns between hits |
| en | in | vdd | 1 runs, 0 powers down |
| trim_T_B | in | vdd | Trim code bit B (0 to 4) of tap T (0 to 31), static; 31 is the slowest |
| code_T | out | vddd | Captured state of phase T, held until the next hit |
| captured | out | vddd | Rises after a hit once a latch with its input clear of its threshold has resolved, and falls with the hit. A latch whose tap edge lies within a few picoseconds of its sampling instant can settle later, so read the codes just before the next hit |
| vdd, vddd, vss | supply | | Analog supply, capture supply (both 1.08 V to 1.32 V), ground |

The bin of a hit is the tap i with code_i = 1 and code_(i+1) = 0, taken circularly. That boundary is
set by the rising edges of the taps, which are the edges the loop and the trim act on.

## Results

Figures are from the `.ci/run` of commit c21d110, with the drawn core extracted and every other
block as a schematic with estimated wire loads; rows that are not met are listed, with what was
measured, in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| span, line span less T, ps | 4 | 0.90 | no settled span | no settled span | 6.99 |
| relock, cycles | 96 | 29 | none | none | none |
| startup, ns | 12.5 | replica 20.1 mV off at 16 ns | 8.59 | 7.81 | buffer 32's edges still slipping at 16 ns |
| bias_phase_margin, deg, least from V_pre to lock | 45 | 61.0 | 63.9 | 69.0 | 58.9 |
| trim_range_up, ps | at least 12 | 14.76 | 15.89 | 13.92 | 13.01 |
| trim_range_down, ps | at least 12 | 15.66 | 20.96 | 17.59 | 13.20 |
| trim_step, largest, ps | 1.5 | 1.05 | 1.49 | 1.32 | 0.98 |
| trim_monotonic, reversals | 0 | 0 | 0 | 0 | 0 |
| function, wrong hits of 8 | 0 | 0 | no single bin | no single bin | 0 |
| function_sweep, wrong hits of 32 | 0 | 0 | | | |
| active_power, mW | 13 | 18.53 | | | |
| powerdown_current at 85 C, uA | 5 | 1.13 | 0.22 | 0.22 | 4.90 |
| capture_sigma, ps, 30 samples | 2.5 | 1.94 | 2.81 | 2.99 | 1.44 |
| tap_error (stretch), largest tap error, ps | 10 | 2.35 | no edge near tap 17 | | |

capture_sigma is the spread of the rising-D capture point of one latch, driven by a copy of the tap
buffer's output path and clocked through a hit-tree branch driver and leaf, all three with mismatch
except the buffer copy. At the ss corners the latch decides 80 to 95 ps after its clock against a D
edge of about 5.6 mV/ps, and the row is missed (`doc/failures.md` gives the attempts). The falling-D
sigma is 0.92, 1.70, 1.65 and 0.63 ps. A latch has 34 MOS with 54 um of device width and 11.6 um2 of
gate area; the hit tree and latches draw 1.53 mW of the active power. The largest trim step, 1.49 ps
at ss_cold, leaves almost no margin, and the power-down current at ff_cold, 4.90 uA, little more.

At tt the line bench puts every phase within 1.65 ps of its place (`phase_error_max_ps`), the taps
0 to 8 run 134.3 to 135.7 ps ahead of their phases, and the supply figure is 0.63 ps/mV against the
0.2 ps/mV stretch goal. At the other corners the loop does not settle within 4 ps, for two reasons
that `doc/failures.md` traces: the pump's static offset moves with the corner, and with the drawn
core's real wiring the ss lock points fall below V_pre, where the replica bias no longer follows.

Under mismatch the untrimmed tap errors at tt reach 15 to 38 ps over five seeds, against the 10 ps
that the trim range can cover (`runs/taps-mismatch.md`). The crossed corners are recorded in
`runs/crossed-corners.md`.

The whole macro at tt with the drawn core (top_sweep in the same `.ci/run`) captures all 32 sweep
hits in their bins (function_sweep met) and draws 18.53 mW against the 13 mW limit: line 2.33, tap
drivers 3.86, dummy input stages 0.71, tap buffers with their tees 8.13, bias and start-up 1.42,
detector and pump 0.54, hit tree and latches 1.53 mW. The line and the drivers lock at a lower vctrl
and a higher current against the drawn wiring, and the drivers' own bias costs about 0.9 mW.

The untrimmed width of every bin as the latches see it, at mid-code, is printed by top and
top_sweep. The picture below is from the top_sweep run at tt on the schematic core of commit
e7cb147, before the core was drawn:

![Bin widths at the latches, top_sweep at tt](doc/bin_widths.png)

## Layout

The core (line, tap drivers and interpolator) is drawn by `layout/core.tcl` in Magic from the kit's
device generators, with every size, port and net read from `cells/core.spice`,
`cells/delay_cell.spice` and `cells/interpolator.spice` when it runs. The fourteen line cells stand in
one row at a 22.4 um pitch, each column holding its delay cell and its tap driver, with the outp
devices of every cell above the centre line and the outn devices mirrored below. The interpolator is
one strip of rppd units above the row for the p outputs and one below for the n outputs, in phase
order, with two shorted dummy units at each end of each strip. Every n net runs on the track of its
p mate, and ph0 and ph32 leave on wires of equal length.

| Figure | Value |
|---|---|
| Size | 315.8 um by 120.7 um, 38117 um2 |
| DRC (kit's KLayout deck) | 0 errors |
| LVS | match |
| Extracted wiring capacitance | 2518 fF |

These are from `signoff run signoff/core.toml --only drc,lvs,pex` on this commit. `signoff/core.toml`
judges the span with the core extracted, and every bench of `signoff/costap.toml` simulates the
extracted core.

![The drawn core](doc/core_layout.png)

## Benches and CPU time

| Bench | Circuit and stimulus |
|---|---|
| line | core, bias, detector, pump, start-up, buffers 0, 24 and 32 each into a latch, a tee and 2 fF, input-stage loads on every other output; power-up with en low, enable, lock, 10 mV supply step |
| startup | the same circuit for 16 ns from enable |
| bias | both replica-bias loops broken at their replica tail gates, with the core as load; V_pre from a copy of the preset generator, the lock point by a transient search, each loop at V_pre, half way and lock |
| trim | one tap buffer on ph16 of the core at the lock vctrl that the run finds, into a latch, a tee and 2 fF; each of the 32 codes from its own operating point |
| latch | one capture latch, D from a copy of the tap buffer's output path at code 16 with a tee and 2 fF, clock from a hit-tree branch driver and leaf; capture point by bisection, rising and falling D, after a capture of the opposite code |
| top | whole macro from power-up, lock, 8 hits one cycle and 4 1/8 bins apart from 44 cycles after enable |
| top_sweep | whole macro, lock, an 8-cycle power window with one hit from 40 cycles after enable, 32 hits one cycle and one bin apart |
| standby | whole macro with en low for 1 us, the reference held until 990 ns; current over the last 8 ns, split by supply rail |
| taps | whole macro without hits, locked at mid-code, the rising and falling edge of every tap buffer output against tap 0 |

CPU seconds of ngspice's analysis in the `.ci/run` of commit c21d110, with the drawn core extracted
(latch: the 30 samples added up, each sample's rising and falling bisections together; taps at tt and
ss_cold only; the arming fault reruns the line bench at every corner):

| Bench | tt | ss_cold | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|
| line | 364 | 352 | 350 | 447 | 1513 |
| startup | 73 | 69 | 73 | 100 | 315 |
| bias | 39 | 32 | 28 | 46 | 145 |
| trim | 601 | 647 | 595 | 593 | 2436 |
| latch (30 samples) | 598 | 607 | 436 | 523 | 2164 |
| top | 632 | 524 | 505 | 926 | 2587 |
| top_sweep | 936 | | | | 936 |
| standby | 53 | 55 | 53 | 45 | 206 |
| taps | 603 | 541 | | | 1144 |
| arming fault (line) | 275 | 252 | 239 | 332 | 1098 |
| core: line, extracted core | 302 | 286 | 276 | 339 | 1203 |

The benches add up to 13747 CPU-s, about 229 CPU-minutes, against the 200 CPU-minute budget, and the
whole `.ci/run` took about 50 minutes on 8 cores. The longest single run is top at ff_cold, 926
CPU-s, within the 25 CPU-minute budget for a whole-macro bench. The bias bench and the core's line
bench, which the latch does not touch, took 43 % and 33 % less than in the `.ci/run` of commit
e85ac8a (17036 CPU-s in all then), so much of the drop is the machine, not the circuits.

## Simulation speed

The whole macro holds 2991 MOS in its schematic, counting each device with m once (the drawn core, 189 such devices, extracts to 288 MOS because every copy of m is drawn), against 3455 MOS in the first cut,
although both ends of the interpolator and the 33 tees were added. A MOS costs about the same per
Newton iteration whether it switches or not, so devices are merged wherever nothing needs them
split:

- In the capture latch every parallel copy that shares all four terminals is one device, except the
  clock inverter (two copies) and the regeneration PMOS (four a side): each instance draws its own
  length mismatch, which m does not average, and these devices set the capture point. The output
  stage is a NOR latch. A latch has 34 MOS, 1122 over the 33 latches.
- The hit receiver, trunk and branch inverters and the leaf NMOS are single devices. Each leaf PMOS
  is four 1 um instances, because its length mismatch sets the latch clock's rising edge and one
  wide device does not average it. The hit tree has 220 MOS with the replica latch, the dummy-latch
  leaf and the two spare leaves.
- Transient runs use KLU with gear at a relative tolerance of 3e-4. On the line bench at tt with
  this commit's netlists it took 416 CPU-s against 668 CPU-s for the default solver at 1e-4, gave
  the same relock count (35 cycles), and moved ph32 - ph0 by 0.09 ps, t8 - t0 by 0.04 ps, every tap
  to phase delay by at most 0.13 ps and the span error by 0.14 ps (3.02 against 2.88 ps). A
  tolerance of 1e-3 took no less time (413 CPU-s) and moved the span error by 0.42 ps and ph32 - ph0
  by 0.30 ps, so it was not taken, although on the first cut it had stayed within 0.12 ps.
- In top, hits start 44 cycles after enable instead of 55 and come one cycle and 4 1/8 bins apart
  instead of two cycles (725 CPU-s at tt against 979, run build/lead/top1c_tt, 0 wrong of 8), and
  the sweep hits come one cycle and one bin apart instead of two cycles.

In the same `.ci/run` the whole macro ran at 14.5 CPU-s per simulated ns at tt in top and 14.1 in
top_sweep.

## Open work

The real-number model, its agreement run, the code-density trim search with its bench, reset test
and flow, the hit-sweep make target, the datasheet and the planted faults in the model and the logic
are not built yet. `signoff/pending` lists them with every unmet row.

The loop settles within 4 ps at tt only. The pump's static offset moves with the corner, and with
the drawn core the ss lock points fall below V_pre, while the preset span runs from 1.21 T at
ss_cold to 0.41 T at ff_cold; more drive in the line moved every corner alike and did not lock
(doc/failures.md). Start-up misses at tt and ff_cold while the loop is still acquiring. Active power
is 18.1 mW against 13 mW. Untrimmed tap errors under mismatch are two to four times what the trim
range covers, from the tap buffers, the line cells, the tap drivers and the detector and pump path
together, each measured on its own.

## Project layout

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `cells/gen/` generates the interpolator, core and top level |
| `benches/` | ngspice decks; `benches/gen/` generates the loop and whole-macro decks |
| `scripts/` | The project's own measurements in Tcl (edges, span, relock, start-up, capture decoding, bin widths, trim figures, latch bisection, CPU time) and the bin-width plot |
| `tests/` | Tests of those measurements, run by `tclsh tests/run.tcl`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations (the macro and the drawn core), the locked limits and the pending list |
| `layout/` | The core's layout script for Magic, the GDS fix-up for rppd and the layout plot |
| `runs/` | Records of runs outside CI: taps under mismatch, crossed corners and their configuration |
| `doc/` | Design review table, design failure notes and plots |
