# Design failures

Each entry is a failure met while designing costap, with its cause and the fix.

## The delay line latched with the interpolator on its taps

The first core wired the rppd interpolator straight onto the line taps. At tt the line stopped
toggling once vctrl rose above about 0.33 V, whatever the cell size, and the taps settled at the state
they held at the start. A DC sweep of the line input showed 150 mV of hysteresis at tap 4.

Cause: the resistors between tap k and tap k+1 feed each cell's output back to its own input. With a
cell gain near 6 the loop gain is above 1, so each cell and its resistors form a latch.

Fix: each tap drives the interpolator through a tap driver, a symmetric-load cell on the same bias.
The line cells see only the next cell and a driver, and the drivers isolate the line from the network.

## The replica bias could not reach a preset below the lock point

With 2 um tails the replica amplifier ran out of output range near vctrl 0.34 V at tt, where the span
was already 0.97 T, so no preset could start the line below 0.85 T.

Cause: the tail overdrive at the fast end needed vbn above what the amplifier's output could reach.

Fix: tails twice as wide (4 um in the line cell, 8 um in the driver, 4 um in the replica) and a 2 um
driver input pair. The replica now follows vctrl down to 0.30 V, where the span is 0.72 T.

## The replica bias held vbn at ground

The first replica bias left vbn at 30 mV with en high.

Cause: the switch that turns the bias mirror off had its gate on the inverted enable, so it held the
mirror gate at vdd while the block was on.

Fix: the switch gate takes en itself.

## A StrongARM latch with a 0.13 um input pair did not resolve at ss_cold

With its gate at vref = vddd/2, the input NMOS carried 2 uA/um at ss_cold, and regeneration had to
pass through it. A D-low decision took 430 ps at tt and never resolved at ss_cold.

Fix: 0.4 um inputs, whose lower threshold keeps the vref side conducting, in a double-tail latch
whose latch stage regenerates from its own supply switch.

## The double-tail latch reversed a decision when D fell during it

One integrating node stopped half way and held its reset device half on for 400 ps, after which the
latch flipped. Fix: both integrating nodes are discharged two gate delays after the clock, which
closes the aperture.

## Two clock inverters added 1.2 ps of capture-point sigma

The kit's length mismatch is a fixed 2 nm per instance, about 1.5% of current at minimum length.
Fix: timing devices are split into separate instances of 1 um or less, which brought the clock
path to 0.67 ps and the capture-point sigma from about 2.3 ps to 1.8 ps.

## Incomplete precharge moved the falling capture point by 65 ps

With 300 ps between hits and 0.5 um precharge devices, the previous decision was still held at the
next hit. Fix: 1 um precharge devices. A hit must stay low for about 0.5 ns between pulses.

## The bisection read unresolved decisions at the ss corners

Regeneration at 1.08 V has a time constant above 100 ps, and q was at 88% of the rail when read.
Fix: q is read 2.15 ns after the hit.

## captured rose only 12 ps after the slowest latch at ff_cold

Fix: two more inverter stages after the replica latch.

## The line could not reach a preset below T at ss_hot

With 1 um loads the loop locked near vctrl 0.19 V at ss_hot, and the lowest level the replica bias
follows (about 0.22 V) already gave a span of 850 to 870 ps, so the loop could not acquire and the
lock-loss detector returned it to the preset every 11.7 ns.

Fix: symmetric loads 1.8 times wider in the line cell, the tap driver, the replica and the V_pre
replica, and the pump's vctrl-gated reference in proportion. Lock moves to about 0.51 V at tt and
0.31 V at ss_hot, where V_pre gives 0.75 T.

## Loading fb more than ref moved the lock by 12.6 ps

The start-up block first loaded buffer 32 more than buffer 0, and the loop settled 12.6 ps short.
Fix: the block loads its ref and fb inputs alike, with dummy gates on ref.

## Pump charge sharing and copy mismatch gave tens of picoseconds of offset

Switching at the current sources shared charge with vctrl, reduced-swing switch drives drooped, and
NMOS-to-PMOS copies differed by 3 to 16% in weak inversion. Fix: pass-gate switches into a single
dump node held at vctrl by a diode copy of the reference, and the dn current from cascoded PMOS
copies of the vctrl-gated reference.

## The pump never started in transient

A cascode bias deadlocked at enable, which the operating point hid. Fix: the vcp leg is mirrored
from the vcn leg.

## The first reference edge after arming was missed

The window for en_ref is T less the preset span, about 250 ps at tt, which a kit flop missed.
Fix: a fast dynamic flop clocked straight from fb.

## The first comparisons overshot and tripped the lock-loss detector

With the bias loop's lag added, the loop gain was too high. Fix: 27 uA of pump current into 150 fF.

## The whole-macro benches left the macro unpowered

In the first whole-macro runs every node inside the macro sat at 0 V and the supply current was
exactly zero. The supply nets at the macro's instance were named vdd and vddd, like the corner
parameters, and ngspice's parameter pass took those names on the long instance line as parameters,
which left the macro's supply ports on new floating nets.

Fix: the whole-macro benches feed the macro from nets named avdd and dvdd.

## Bin 0 came out empty because tap 0 carried the detector

In the first whole-macro run at tt, bin 0 was 0.0 to 0.3 ps wide and bin 31 41 to 46 ps, and taps 1
to 31 sat 20 to 34 ps early against tap 0. Buffer 0 drove latch 0, the detector's reference input
and the start-up block on 4 fF of wire, while buffers 1 to 31 drove one latch on 2 fF.

Cause: only buffers 0 and 32 had been made alike. The detector and start-up inputs added about
5 fF to buffer 0's output, and its slower rising edge moved boundary 0 late against the other 31.

Fix: every one of the 33 buffer outputs carries a latch input, one small tee inverter and the same
2 fF of wire. The tees on taps 0 and 32 each drive a kit inv_2, which feeds the detector and the
start-up block; the other 31 tees are dummies.

## One regeneration PMOS a side raised the capture sigma to 2.65 ps

Merging every parallel copy in the capture latch took it from 49 to 26 MOS, but the 30-sample latch
run at tt gave 2.65 ps of rising capture sigma against 1.97 ps before.

Cause: the regeneration PMOS set the capture point more than any other device (a 2 nm length step
moved it by 0.5 ps), and one instance a side carries the full fixed length mismatch.

Fix: the regeneration PMOS stay two 1 um instances a side, and every other copy is merged. The
30-sample run gives 2.10 ps with 28 MOS a latch; four instances a side gave 1.94 ps.

## The old latch did not recover between hits one cycle apart

With a 0.6 ns hit 781 ps after the previous one, the latch clock is low for 180 ps. The integrating
nodes were released about 70 ps after the clock fell, the previous side was still high at the next
hit, and the falling capture point moved by 57 ps.

Fix: 2 um precharge devices and a 2 um pull-down in the second clock inverter. The same case now
moves the capture point by 1.6 ps rising and 3.8 ps falling.

## captured rose before the slowest latch

The old replica latch raised captured 31 ps before the slowest of the 32 latches had resolved in a
tree-and-latches run at tt. Fix: the replica copies the latch's own output path, followed by two
inverters. captured now rises 108 ps after the slowest latch at tt and 69 ps at ff_cold.

## Hits near the detector edges pulled the loop

In the whole-macro sweep at tt, with a hit every cycle, vctrl rose by 10 mV while the hits fell near
the rising edges of taps 0 and 32, and bin 31 as the latches saw it shrank from 18 ps to about
zero. The latch on tap 0 kicked tap 0's edge at every hit, while the latch-input dummy on tap 32
had its clock tied low, so the detector saw a phase error that was not in the line.

Fix: the hit tree drives a 33rd leaf, with the latch-input dummy on tap 32 clocked together with
latch 0, so a hit kicks both detector taps alike. Branches 0 and 1 carry one unused leaf each, so
all three branches drive twelve leaves.

## vref was still settling during the hits

The latch reference divider is off with en low and vref rests at vddd. With 20 kohm legs and 2 pF
it settled with a 20 ns time constant after en, so the first hits, 34 ns after en, saw vref about
100 mV high. Fix: 10 kohm legs, a 10 ns time constant for 30 uA more current.

## ph32 sat 24 ps late behind the last tap driver

At tt the delay from t_k to ph4k was 130 to 133 ps for k = 0 to 6 and 154 ps at k = 8, and the line
locked 20 ps short. Open-loop runs at a fixed vctrl showed why: the last driver, B9, carried 6
resistor units and had no later neighbour, so its output swung 0.58 V at 5.7 mV/ps against 0.37 V
at 2.7 mV/ps for the interior drivers, and through the resistors it held u8 back by 25 ps. One more
full-size driven group only moved the step one driver outward.

Fix: a driven group of dummy outputs beyond ph32, fed by an end driver at one eighth of the tap
driver's loads and tail, so that it swings like an interior driver. A quarter-size end driver left
1.4 ps, the eighth 0.6 ps.

## Buffer 0 ran 2.3 ps ahead of buffer 32

With the ph32 end mended, ph0 had the sharper edge (2.77 mV/ps against 2.57 mV/ps), so buffer 0
switched earlier and the loop locked short. Fix: a full-size driver B-2 with its own group of dummy
outputs ahead of ph0. A quarter-size driver there made the next driver 10 ps late. An extra input
cell D-3 also removes a 1.5 ps alternation of the taps that the full-swing reference caused at
ss_hot.

## The inner phases of each group bowed late

The tap drivers' edges are not straight ramps, so with equal units the three inner phases of a
group sat 1.3, 2.4 and 2.0 ps late at tt and up to 0.9 ps late at ss_hot. Fix: the units to the
early and the late tap differ in length by position, set by the mean of the two corners, while each
output keeps four units of conductance. The open-loop error is 0.9 ps at tt and 1.3 ps at ss_hot.

## A supply node past the 99th instance node became a parameter

In a scratch run the tap drivers were left unpowered. ngspice 45 reads a node named like a
parameter (vdd) as that parameter from the 100th node of an instance line on. Fix: the core lists
its supplies before the phases.

## The lock-loss detector restarted a locked loop

In three of five line runs at tt the loop returned to the preset after it had locked. The tap
buffer's output is high for only about 310 ps of 781 ps, the detector's up pulse at lock lasts about
190 ps, and the lock-loss flop sampled up on the falling reference edge, about 30 ps after up fell.
Fix: the flop samples about 100 ps later, through two inverters and an rppd and MIM delay.

## Codes stepped within one transient gave 3.7 ps trim steps

The first trim bench drove the trim bits as pulse sources within one run. At tt the steps came out
up to 3.68 ps with two reversals, even with 200 ps gate edges, while the same circuit gave 1.15 to
1.23 ps from separate operating points.

Cause: a bank switch that opens dumps its channel charge on the floating bottom plate of its units.

Fix: each code starts from its own operating point through alterparam. Note that the same charge
lands on the trim node whenever the trim search opens a bit while the macro runs.

## The first trim step was 1.67 ps at ss_cold

With a 2 um trim driver and 2.25 kohm of rppd, the trim node followed the driver's slow gate edge at
low codes, and the step from code 0 to 1 reached 1.67 ps at ss_cold. Fix: a 3 um driver and
1.9 kohm, which give 1.48 ps. Bit 0's lower MIM is switched to vss, so its 0.5 um switch is also the
DC path of the middle node and bit 0 needs no leak device, which keeps the buffer at 26 MOS.

## The first buffer edges after the operating point were not settled

The buffer only follows its input about 2 ns after a start from DC, and the first output edge gave
a range_up of 9.76 ps at ss_hot against 12.80 ps on the next. Fix: the trim bench measures the
second edge after 1.95 ns, and at ff_cold it steps 5 ps, because at 10 ps the line moved 0.66 ps
from code to code.

## Active power is 18.1 mW against 13 mW

In the locked window of the sweep at tt the macro first drew 15.40 mW on the schematic core: line
1.58, tap drivers 2.85, dummy input stages 0.70, tap buffers with their tees 8.10, bias and start-up
0.45, detector and pump 0.51, hit tree and latches 1.20 mW. The power plan held no tap drivers, and
each tap buffer draws about 240 uW against 190 uW in the plan. With the drivers on their own bias
and the core drawn it draws 18.13 mW (run build/lead/sweep_tt): line 2.30, drivers 3.85, bias and
start-up 1.38 mW, the rest as before. The line and drivers lock at a lower vctrl and a higher current
against the drawn wiring, and the drivers' replica and amplifiers cost about 0.9 mW.

A scratch bench of one buffer on a locked line at tt (build/lead/pw) splits its 198.6 uA at mid-code
into the input stage 41.9, the first inverter 10.8, the taper and drive inverters 47.0, the trim
node 67.6 and the output node 31.3 uA. The trim node switches 44 fF at mid-code, of which 18 fF are
the devices and wiring on it and 13 fF come from the switched-off bank through the parasitics of its
middle and bottom plates. The input stage's tail, a 1 um by 2 um NMOS with its gate at vdd, sits in
triode and averages 42 uA at tt although it carries 16 uA at rest.

Attempt 1 (scratch only): the input-stage tail as a 0.7 um by 0.3 um NMOS on a bias node. The stage
current fell from 41.9 to 14.3 uA at tt and from 34.8 to 20.1 uA at ss_cold, the buffer from 177.8
to 151.7 uA at code 0, about 1.5 mW over the 47 input stages, with the trim range at tt unchanged
(30.2 against 30.4 ps from code 0 to 31) and 6 ps less at ss_cold. It is not in the design, because
it needs a bias line of its own to the 47 stages, and tying them to vbn would load and disturb the
line's bias. Attempt 2: one leak device per trim bit instead of 2^k. The buffer fell from 202.7 to 193.6 uA,
about 0.36 mW over 33 buffers, but at ss_cold the trim step reached 1.90 ps at codes 7 to 8 (range 18.8
and 26.3 ps, no reversals, run build/taps/trim1_ss_cold), because each bit's off-state parasitic had
scaled with its weight and the upper bits then weighed more than binary. Not taken.

Attempt 3: the 14 dummy outputs loaded by 1.7 um by 0.3 um NMOS capacitors instead of powered input
stages. It saves 0.72 mW and leaves the trim at ss_cold unchanged (15.96 and 20.97 ps, step 1.49 ps,
run build/taps/trim2_ss_cold), but in the open-loop macro at tt the interior taps sat 5 ps early
against taps 0 and 32, and with 1.0 and 0.6 um capacitors the span moved 6 and 10 ps and a tilt of
about 4 ps was left (runs build/taps/blk/pw_after, pw_w1.0, pw_w0.6). A powered stage kicks its input
node as the real buffers kick theirs, and a capacitor does not. Not taken.

The line cell with twice the drive (the loop's attempt 3 below) would take 0.36 mW more in the line
and 1.66 mW less in the drivers at tt, but it did not lock. The input-stage bias line (attempt 1)
and the drivers' current against a higher unit resistance are the levers still untried in the macro.

## A relative tolerance of 1e-3 moved the locked line by 0.4 ps

KLU with reltol 1e-3 had kept the first-cut line bench at tt within 0.12 ps of the default solver at
1e-4, so the first whole run used it. With the ends and tees added, the same comparison at tt gave a
span error of 3.30 against 2.88 ps and ph32 - ph0 0.30 ps apart, over the 0.2 ps that a solver
setting may move a phase. Fix: reltol 3e-4 with KLU, which stays within 0.14 ps and costs no more
time than 1e-3 on this bench.

## Power-down current was the latch reference charging

The standby bench read 70 to 99 uA at 85 C, 66 to 90 uA of it from vddd. With en low the divider's
lower leg is off, and the 2 pF reference capacitor charged to vddd through the 10 kohm upper leg with
a 20 ns time constant, which the window 8 to 12 ns after the supply ramp still caught. Fix: an 8 um
PMOS, on with en low, pulls vref to vddd within about a nanosecond (run build/lead/standby_ff1: 11.6
uA at ff_cold, 2.6 uA of it from vddd).

## The standby window caught the trim plates settling

With vref fixed, the tap-buffer rail still drew 3.5 to 3.9 uA at ff_cold between 8 and 32 ns and
falling. The middle and bottom plates of the switched-off trim bits have no DC path, and only the
switches' leakage moves them, so they settle over hundreds of nanoseconds after the supply ramp. The
bench now holds the reference for 990 ns with en low and takes the current over the last 8 ns, with
the reference running (74 CPU-s at ff_cold). At ff_cold the current falls from 11.6 to 5.86 uA.

## Power-down current was 5.86 uA at ff_cold and 85 C

At ff and 85 C an lv NMOS of 0.3 um to 1 um length leaks 10 to 13 nA/um, five times as much as one
of 0.13 um, and the line and tap-driver tails are 0.3 um long: together they leak 2.2 uA of the 5.86
uA (run build/lead/standby2). The 33 tap buffers leak 1.32 uA, mostly through their off PMOS, and the
34 capture latches and the hit tree 1.73 uA from vddd. tt gives 1.43 uA and the ss corners 0.23 uA.

Attempt 1: the vref pull-up and the settled window above (5.86 uA). A scratch run with an en-gated
300 um NMOS footer under every line and driver tail cut those two rails from 2.20 to 0.75 uA at
ff_cold, 4.41 uA in all; the footer is not in the design yet, because its drop under the line's
3.7 mA must be checked against the span and the replica first.

With the drivers built from units the line and driver rails leaked 1.31 and 2.21 uA at ff_cold, 7.84
uA in all (run build/power/base). The next attempts put en-gated PMOS switches on the core's two
rails at the macro's top (standby bench at ff_cold, runs under build/power):

- Attempt 2: lv PMOS, 10 um fingers at 0.3 um (800 and 1340 um), the rails left floating: 5.29 uA
  (a2_sw10).
- Attempt 3: 30 um fingers (1380 and 2310 um): 5.11 uA (a3_sw30). The floating rails were still
  sinking at 1 us, from 0.87 V at 50 ns to 0.37 V, and the switches' gate-drain capacitance drew that
  slope from the gate driver, 0.58 uA.
- Attempt 4: 2 um clamps hold the rails at vss, released one stage ahead of the switches: 4.29 uA
  (a4_clamp), but start-up at ss_cold failed with buffer 32 toggling only in the last 4 cycles.
  Released early, the floating rails were kicked to -0.29 V by the gate's falling edge.
- Attempts 5 to 8: 60 um fingers at 0.15 um with clamps on the switches' own gate: 4.24 to 4.66 uA.
  At twice the first size (1920 and 3240 um) the drop was 4.7 mV at tt and 9.3 mV at ss_cold, the
  line locked at tt (0.97 ps, relock 29), start-up at ss_cold took 8.59 ns against 7.03 ns, and
  4.39 uA at ff_cold (a7_x2). Not taken: in the kit's model the off current of an lv PMOS at
  0.15 um, ff and 85 C is 16.5 nA for a 10 um finger, 21.9 nA for 15 um, 10.6 nA for 20 um and 2.0
  nA for 60 um (run build/lead/leakw), so a wide finger leaks less in all than a narrow one. That
  is the model's width binning, not a device a design can rely on. Drawn as 10 um fingers, those
  switches would leak about 8.5 uA.
- Attempt 9: the latch-reference divider switched at the top, so that vref rests at vss: 0.07 uA
  less on the capture rail. Not taken.

Fix: thick-oxide PMOS switches in 10 um fingers at 0.45 um (7000 and 11600 um, cells/core_switch.spice),
which leak about 200 times less than lv PMOS of the same width and have about 8.5 times the
on-resistance a finger, with the clamps and gate drive of attempts 5 to 8. The switch cell leaks
0.42 uA at ff and 85 C with en low, and drops 8.9 and 7.4 mV under the ss_cold line and driver
currents (scratch bench build/lead/sw).

## The bias amplifier's tail carried 47 uA of 120

A single 24 um PMOS mirror device sits about 75 mV higher in threshold than the 4 um reference
device, because the model's threshold steps up above about 16 um of width. Fix: every device on pb is
built from 4 um units (run build/bias/bias2_tt).

## The tap driver carried 2.25 times the line current

An 8 um NMOS tail sits 16 mV lower in threshold than the 4 um tail of the replica, and the driver's
pair ran at twice the line's current density. Fix: the driver is built from line-cell units (loads
1.8 um m=2, tail 4 um m=4) and biased on its own node vbd by a replica of half a driver side and an
amplifier of its own. The ratio is 2.01 to 2.09 at lock over the corners and 1.74 to 2.06 at V_pre,
where the 2 um pair limits it (bias bench, run build/lead/bias3).

## V_pre lay above the ss_cold lock point

With the bias change V_pre came out at 0.275 V against a lock point of 0.264 V at ss_cold, a preset
span of 1.04 T, from which the loop cannot acquire. Fix: 8 um line tails, and a V_pre generator tail
of three quarters of two line tails. With the full tail the preset span at tt was 0.47 T and the loop
went back to the preset once; with three quarters it is 0.48 T, which leaves little margin.

## The driver bias took 5 ns to start

pb carries about 320 fF of mirror gates and only 20 uA charges it. Fix: a 15 um by 15 um MIM from enb
to pb kicks it most of the way down when en rises.

## The amplifier's output mirror left 28 mV of offset at the tt preset

The output copy of the feedback diode saw vbn on its drain. Fix: an NMOS output cascode. The PMOS
output still leaves -23 mV at the ff_cold lock point.

## The extracted core showed a tap-delay gradient

In the first drawn core the tap delay fell from 137 to 124 ps along the line, with a phase error of
8.69 ps at tt, because the p and n tap nets coupled unequally into vbn and vctrl (7.1 against 13.6
fF). Fix: every n net takes the track of its p mate, and one empty track separates the bias nets from
the tap nets (3.43 ps). Substrate shields between them added 4 fF to every tap and moved the span
error to 4.5 ps at tt, so they were taken out again.

## The drawn line had little margin against its real load

The extracted tap and driver nets carry 12 to 18 fF against the 3 to 6 fF of the schematic's
estimates. With the first bias, the extracted line stopped passing edges at ss_cold and ss_hot while
the schematic still did. With the drivers on their own bias the extracted line runs at ss_cold too
(run build/lead/core_line1). The core's schematic no longer carries wire estimates, and every macro
bench simulates the extracted core.

## The layout drew one device for a multiplied one

The first layout script read w but not m, so the driver tail of 4 um m=4 came out as one 4 um device
and LVS failed once the drivers were built from units. Fix: every copy is drawn as a device of its
own at its simulated width, and the interpolator unit pitch went from 1.2 to 1.4 um to leave room for
the links between the two halves of a column.

## The pump's static offset moves with the corner

The dump diode, trimmed to 1.48 um against 1.44 um to zero the offset at tt, sat 25 mV above vctrl
at tt (at DC, vctrl 0.5 V), 45 to 66 mV at the ss corners and 13 mV at ff_cold, and each millivolt
moves the static phase offset by about 0.5 ps through charge sharing at the switches. The sink's
cascode also compresses below a vctrl of about 0.3 V, so the sink ran 6% above the source at
ss_cold and 4.5% at ss_hot, which over a 220 ps reset pulse is about 13 ps. The ss runs that seemed
to return to the preset did not: the lock-loss flop never fired. During the 8-cycle arming wait vctrl
drifted until the span was 0.98 T, and the reference side's window (T less the span) was shorter than
the dynamic flop's delay, so one reference edge was missed and dn stayed high for 1.2 ns.

Attempt 1: the pump trimmed at tt (span 3.02 ps at tt, +55.1, +30.1 and -7.5 ps at ss_cold, ss_hot
and ff_cold on the schematic).

Attempt 2: a follower amplifier holds the dump node at vctrl, and a replica of both outputs with a
second amplifier trims part of the source current, matching up and down within 0.9% over vctrl 0.2
to 0.7 V at DC. With the first bias and the schematic core the span error came out -4.2, -6.8, -13.1
and +1.32 ps at tt, ss_cold, ss_hot and ff_cold (runs build/loop/f_CORNER), the bench's own current
figures still showing the source 2.3 to 2.6% below the sink at the ss lock points. With the drivers'
own bias and the extracted core it did not settle at any corner (-9.7 ps and still moving at tt,
above +100 ps at ss_cold, run merged_line), so this pump was not taken. Arming both detector inputs
from flops on the rising reference edge removed the ss kick, but at ff_cold, whose preset span is
0.35 T, the line locked at a harmonic (0.22 T).

Attempt 3: the line cell with twice the drive (3.6 um loads, an 8 um m=2 tail, the line replica
as one full side). The drawn core grew from 38117 to 41780 um2 and kept DRC and LVS clean. The lock
points rose to 0.286, 0.329, 0.540 and 0.726 V at ss_cold, ss_hot, tt and ff_cold, and the span at
V_pre fell to 0.83, 0.80, 0.455 and 0.29 T (bias bench, run build/loop/bias1). But vbn carried twice
the gate load, so the replica trailed vctrl by up to 176 mV, buffer 32 stopped at the ss corners and
the line settled 281 and 283 ps off there (run build/loop/line1); at tt and ff_cold the bias was
railed at V_pre and the loop never acquired (424 and 616 ps, run build/loop/line3). More drive moves
every corner's lock point by about the same amount and does not narrow the 2.9 to 1 spread of the
preset span over the corners (1.21 T at ss_cold to 0.41 T at ff_cold on the drawn core), which the
sequenced arming needs below T and not far below it. Not taken.

Attempt 4: a slow PMOS-input amplifier and an NMOS sink servo the dump node to vctrl (8 MOS and a
20 fF MIM, scratch decks of the pump and detector alone with vctrl held, build/loop/pump). The dump
node came within 3 mV of vctrl at every corner, but at the drawn core's lock points the static offset
went from +0.2 to +16.1 ps at tt and from -123 to -54 ps at ss_cold. The tt-trimmed dump offset had
been cancelling charge from the detector's slow up and down edges (about 50 ps from 10% to 90%):
with ideal pulses, 30 ps edges put -0.04 fC a cycle on vctrl and 60 ps edges -0.25 fC. Not taken.

Attempt 5: the detector's outputs from one shared first inverter with stronger last stages (4 more
MOS, scratch). The reset pulse fell from 143.5 to 108.4 ps at tt, from 94.7 to 73.3 ps at ff_cold and
from 218.5 to 165.3 ps at ss_hot. Together with attempt 4 the offset came out -5.35 ps at tt, +3.98
ps at ff_cold, -41.6 ps at ss_hot and -42.0 ps at ss_cold. Not taken, because it is worse than the
0.77 ps of the present pump at tt.

What is left: a dump node held at vctrl, up and down edges of about 30 ps at the pump or switches
that do not care about the edge rate, a sink that still copies below 0.3 V, and a preset that follows
the line's real delay with its wiring, all at once over lock points of 0.19 to 0.65 V.

## The lock-loss flop lost its clock at the ss corners

The lock-loss flop samples up through a delayed reference clock, 21 kohm of rppd into 5 fF between
two inverters. At the ss corners the short high time of the reference did not carry the delayed node
past the inverter's threshold, so its output stayed between 0.35 and 0.5 V, the flop held lost high
and the pump stayed off for good (run build/loop/dbg5). Fix: 6 kohm with two more inverters, which
sample 209 ps after the falling reference edge at tt, 147 ps at ff_cold and 310 to 318 ps at the ss
corners (line bench, runs build/loop/line7 and line8).

## The ss_cold span of 5.89 ps was a stalled start-up

The line bench took the span from the last eight cycles whatever the pump did, and at ss_cold the
pump had been off since about 24 ns, so 5.89 ps was only where vctrl had been left (run
build/lead/main_ls). Fix: line_post refuses a record whose pump is off in the last eight cycles,
with its own tests.

## Buffer 32 misses edges at ss_hot during acquisition

At ss_hot during acquisition ph32 still swings 0.4 V each way, but the buffer's input stage gives a
slow triangle from 0.22 to 0.80 V, the first inverter's output stays low for only about 150 ps and
the trim node reaches only 0.52 V, so tap 32 stays high from 25 to 28.5 ns (run build/loop/dbg1, and
build/lead/main_ls). Without feedback edges up stays high and the lock-loss flop restarts the loop.
Open, with the line's speed at the ss corners.

## Untrimmed tap errors under mismatch reach 38 ps

The taps bench at tt gives a largest tap error of 2.5 ps without mismatch and 15 to 38 ps over five
mismatch seeds (runs/taps-mismatch.md); half the spread about the midrange of the 32 errors, which a
trim search centred there must cover, is 13.9 to 21.9 ps. The trim range of 12 ps each way cannot
cover it.

The shares were taken from scratch decks built from those runs, with the loop opened at the tt lock
vctrl, the latches replaced by 3 fF and mismatch on in one block at a time (16 ns, about 160 CPU-s a
run, build/taps/blk). With every block mismatched, seed 1 gives 34.8 ps against 37.9 ps in the locked
macro. The kit draws no random number for a device with mm_ok=0, so a block's run is a different draw
from the full run of the same seed, and the shares compare as variances only.

| Block | Largest rising error by seed, ps | Per-tap rms, ps |
|---|---|---|
| Tap buffers (seeds 1 to 3) | 15.7, 16.4, 11.3 | 6.6 |
| Line cells (seeds 1 to 5) | 6.4, 1.7, 30.1, 11.7, 8.7 | 9.7 |
| Tap drivers (seeds 1 to 5) | 4.8, 8.2, 8.5, 6.8, 8.5 | 3.5 |
| Interpolator (seeds 1 to 3) | 0.5, 0.3, 0.3 | 0.13 |
| Bias, start-up, tees and dummy stages | 0.6 | 0.25 |

In the closed loop the detector and pump path moves tap 32 by -2.2, -7.7 and -12.8 ps over three
seeds (runs build/taps/blk/cl_loop_s1, s2 and s5), a straight-line error of about 9 ps rms. In the
line cells the input pair's offsets give a duty-cycle error that builds up along the line (rising span
+14.0 ps and falling span -12.0 ps for seed 1). Each tap buffer has a sigma of about 5.6 ps of its
own: input pair 2.8, mirror 1.9, first inverter 2.6, taper and drive 2.2 and restoring inverter 1.2 ps
(20 copies on a recorded ph16 waveform, build/taps/mc). The phase inputs cross at only about 3 mV/ps,
and the stage output crosses the first inverter 110 to 210 ps later at about the same slope, so the
input stage gives almost no gain in time and every threshold after it counts.

Sizing the buffer alone was tried in the same single-buffer runs: every front-end width doubled gives
3.61 ps at 299 uA against 5.64 ps at 203 uA, a tail twice as strong 4.87 ps, a 4 um pair 5.17 ps, a
larger first inverter 9.87 ps. About 2 ps a buffer would take three times its power. What is left: a
buffer front end with gain ahead of the first inverter or steeper phase edges, longer input pairs in
the line cells and drivers (2 um by 0.26 um would halve their variance, at twice the input load), and
the detector and pump path's own offset. Open.

## The bias bench probed devices inside the core

The bias bench read the tail currents of line cell 4 and driver 4 inside the core, which the drawn
core no longer names once every bench simulates it extracted, and ngspice refused the run. Fix: a
line cell and a driver outside the core, on vbn and vbd and steered by ph16, carry the currents the
bench compares.

## With the drawn core the ss lock points fall below V_pre

The extracted wiring slows the line, so at the ss corners it reaches one period only at a lower vctrl:
the bias bench's search finds the lock point at 0.189 V at ss_cold and 0.223 V at ss_hot, below V_pre
(0.244 V and 0.268 V), where the replica no longer follows vctrl and the driver ratio falls to 1.67
(run build/lead/bias4). The preset then starts the line longer than a period, which the sequenced
arming does not expect, and the loop settles 5.9 ps long at ss_cold and keeps returning to the preset
at ss_hot. The core needs more drive against its real wiring, or a replica bias with more range, before
the ss corners can lock.

## The latch bench's D edge was faster than the tap buffer's

The latch bench drove D from an inverter with a 2 um PMOS, so D rose at about 11 mV/ps at ss_cold
where the tap buffer's restoring inverter (a 1 um PMOS and a 0.5 um assist, into a tee and 2 fF)
gives about 5.6 mV/ps at the latch, and the clock came from an ideal source. The capture sigma was
taken at tt alone and came out 2.14 ps.

Fix: the bench drives D from a copy of the tap buffer's output path at code 16, from its first
inverter to its restoring inverter, with the real trim bank, a tee and 2 fF, and clocks the latch from
a hit-tree branch driver and leaf with the other ten leaves as load. The driver carries no mismatch,
because the buffer's own share belongs to the tap errors; the branch driver and leaf carry theirs.
At 40 to 60 % D now rises at 8.7 mV/ps at tt and 5.6 mV/ps at ss_cold. The row runs its 30 samples
at all four corners.

## Capture-point sigma was 3.9 ps at the ss corners

With that bench the latch as it stood gave 2.41 ps at tt, 3.93 ps at ss_cold, 3.76 ps at ss_hot and
1.84 ps at ff_cold over 30 samples a corner (rising D; falling D 1.61, 2.54, 2.52 and 1.06 ps).

Cause: at the ss corners the latch decides 80 to 95 ps after its clock against about 45 ps at tt,
while D rises about 40 % more slowly, so every millivolt of offset and every picosecond of spread in
the clock path and the regeneration counts for more. With the clock path's mismatch off the same
latch gave 2.65 to 2.78 ps at ss_cold; a stiff reference (2 pF, 10 kohm legs) changed nothing
(3.97 ps). A sensitivity estimate, made outside the project by stepping each device's gate by 10 mV
or its length by 2 nm without mismatch, bisecting the rising capture point, and adding the steps
scaled by the kit's mismatch sigmas (3.9 and 2.2 mV um for Vth, 2 nm for length) in quadrature, came
within about 3 % of the 30-sample figures of the first latch and of attempts 1 and 2. It put the largest shares at ss_cold in the
vref-side input, the regeneration PMOS, the reset devices, the clock inverter, the leaf PMOS's length
and the D-side input.

- Attempt 1: a 6 um / 0.4 um vref-side input, the clock inverter doubled as two devices, a 4 um
  supply switch and four 1 um regeneration PMOS a side: 2.56 ps at tt, 3.09 ps at ss_cold, 3.80 ps at
  ss_hot, 1.89 ps at ff_cold (run build/scratch/lb_B), so ss_hot was no better.
- Attempt 2: the same with the regeneration PMOS at 0.2 um and the vref-side input at 6 um / 0.6 um:
  2.07, 2.73, 3.01 and 1.47 ps (30 samples; estimate 2.82 ps at ss_cold and 3.03 ps at ss_hot). The
  estimate's largest shares at ss_hot were the leaf PMOS's length (1.38 ps), the vref-side reset
  device (1.27 ps), the D-side reset device (0.99 ps), the D-side input (0.86 ps), the regeneration
  PMOS (1.3 ps together) and the branch NMOS (0.71 ps).
- Attempt 3: the same with 2 um reset devices, 1.5 um regeneration PMOS and each leaf PMOS drawn as
  four 1 um instances, which average their length mismatch: estimate 2.53 ps at ss_hot; over 30
  samples 1.94 ps at tt, 2.81 ps at ss_cold, 2.99 ps at ss_hot and 1.44 ps at ff_cold (run
  build/lead/latch4). This latch is taken.
- Also tried, and worse: attempt 2 with each leaf's NMOS and PMOS split into 1 um devices,
  3.40 ps at ss_cold and 3.61 ps at ss_hot over 30 samples (2.57 ps at ss_cold with the
  clock path's mismatch off); 3 um reset devices (estimate 2.74 ps at ss_hot, from the discharge devices'
  larger share); 0.3 um regeneration PMOS with 0.2 um reset devices (3.25 ps, slower regeneration);
  a clocked reference device on the vref side, a first stage with cross-coupled PMOS (4 to 8 ps), a
  NOR latch as the second stage (7 to 30 ps), an inverter buffer ahead of the D input (3.7 ps, from
  the buffer's own mismatch) and vref at 0.6 of vddd (3.2 to 4.0 ps).

Open: the row is met at tt and ff_cold and missed at ss_cold and ss_hot. What is left are the vref-
side reset device, the D-side input, whose gate is the tap buffer's load, the branch NMOS, which
eleven latches share, and the regeneration PMOS. A latch went from 28 to 34 MOS, 35 to 54 um of
device width and 6.0 to 11.6 um2 of gate area, and the hit tree from 112 to 220 MOS. The power-down
current at ff_cold and 85 C rose from 4.50 to 4.90 uA and the hit tree and latches' share of the
active power from 1.20 to 1.53 mW (both in the .ci/run of commit c21d110). A 60-sample run at ss_hot
gives 2.86 ps (run build/lead/latch60), so the sensitivity estimate of 2.53 ps is optimistic for
this latch.
