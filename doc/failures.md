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
