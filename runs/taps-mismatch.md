# Tap positions under mismatch

Written by scripts/taps_record.tcl from the run folder build/taps-mismatch-tt (signoff sim signoff/costap.toml taps --corner tt --samples 5, on commit d84a34d) on 2026-12-20. Each row is one run of the taps bench: the whole macro locked with the trim codes at mid-code, the rising edge of every tap buffer output at half vddd against tap 0 over four cycles, and its error against a straight line over one period. The trim range of 12 ps each way must cover the largest error with 2 ps to spare, so no error may exceed 10 ps.

| Run | Largest rising error (ps) | Signed (ps) | Largest falling error (ps) | CPU (s) | Note |
|---|---|---|---|---|---|
| tt | 2.50 | -2.50 | 8.29 | 887 | |
| tt_sample_1 | 37.92 | 37.92 | 26.65 | 889 | |
| tt_sample_2 | 26.36 | -26.36 | 22.54 | 890 | |
| tt_sample_3 | 28.37 | 28.37 | 31.49 | 879 | |
| tt_sample_4 | 15.29 | 15.29 | 29.64 | 867 | |
| tt_sample_5 | 28.54 | 28.54 | 17.07 | 785 | |

At tt the largest error over its runs is 37.92 ps, outside the 10 ps.

