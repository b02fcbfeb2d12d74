# Crossed corners

Each block's shortest bench was run once, outside CI, at four crossings that the specification's
ranges allow beyond the four corners of the sign-off. `runs/crossed.toml` defines them, and
`make crossed` runs them. The locked corners are unchanged.

| Crossing | MOS | Supply | Temperature | rppd and MIM |
|---|---|---|---|---|
| ss_cold_typ_rc | ss | 1.08 V | -20 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_fast_rc | ss | 1.2 V | 27 C | bcs |
| ff_slow_rc | ff | 1.2 V | 27 C | wcs |

## Results

The trim and latch benches ran on commit 9ae5984 (run folder build/lead/crossed_tl), before the
drivers got their own bias and before the core was drawn; their blocks (the tap buffer and the capture
latch) have not changed since. The line, startup, bias and standby benches ran on the netlists of
commit 52e2231 with the drawn core extracted (run folder build/crossed). The bias bench failed there
on a probe of a device inside the drawn core. It was mended afterwards and ran again at the crossings
on commit 8d651ce, whose bias, core and start-up netlists are those of commit b6883b6 (run folder
build/lead/crossed_bias).

| Row | Limit | ss_cold_typ_rc | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| span, ps | 4 | 4.83 (missed) | 5.31 (missed) | 17.98 (missed) | 6.17 (missed) |
| relock, cycles | 96 | none | none | none | none |
| startup, ns | 12.5 | 7.03 | replica 33 mV off at 16 ns | replica 24 mV off | replica 32 mV off |
| trim_range_up, ps | at least 12 | 14.32 | 14.09 | 12.13 | 18.24 |
| trim_range_down, ps | at least 12 | 18.64 | 14.96 | 14.01 | 18.32 |
| trim_step, ps | 1.5 | 1.36 | 1.06 | 0.93 | 1.32 |
| trim_monotonic, reversals | 0 | 0 | 0 | 0 | 0 |
| latch capture point, rising and falling D, ps | (no limit) | 207.6 / 156.1 | 129.2 / 110.3 | 159.4 / 128.1 | 106.4 / 90.9 |
| bias_phase_margin, deg | at least 45 | 64.0 | 64.4 | 61.1 | 60.1 |
| lock vctrl against V_pre, V | (lock above V_pre) | 0.189 against 0.244 (below) | 0.455 against 0.323 | 0.343 against 0.287 | 0.550 against 0.341 |
| driver replica offset over V_pre to lock, mV | (no limit) | 16 to 99 | -9 to 49 | 8 to 39 | -15 to 62 |
| powerdown_current at 85 C, uA | 5 | 0.37 | 6.66 (missed) | 0.40 | 7.23 (missed) |

## What failed

- The loop does not settle within 4 ps at any crossing. It fails the same way as at the sign-off
  corners, through the pump's static offset and, on the slow side, lock points near or below V_pre
  (doc/failures.md). At ss_fast_rc, ss MOS with low resistance, it settles 18 ps long.
- The start-up misses wherever the loop is still acquiring at 16 ns, as at tt and ff_cold.
- The bias loops keep at least 60 degrees of phase margin at every crossing. At ss_cold_typ_rc the
  lock point lies below V_pre, as at ss_cold, and at V_pre the driver replica sits up to 99 mV off
  vctrl wherever its loop has no gain left.
- Power-down current misses with ff MOS at 85 C, from the leakage of the 0.3 um tails, as at ff_cold.
- The trim rows hold at every crossing; the thinnest margin is trim_range_up at ss_fast_rc (12.13
  against 12 ps), where the low rppd resistance shrinks every step.

These cases stay listed with their rows in `signoff/pending` rather than as rows of their own, because
the blocks that miss them are the ones still open at the sign-off corners.
