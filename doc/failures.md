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
