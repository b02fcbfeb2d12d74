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
