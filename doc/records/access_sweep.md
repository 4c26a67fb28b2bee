# Access against supply and temperature

Written by `scripts/access_sweep.py` from `make access-sweep` on commit 566b94e: the `macro`
bench at tt transistors and typical passives, the slice extracted, the routed sequencer in
d_cosim. Access is the worst read of the bench, clock 50% to Q 50%.

| Supply (V) | Temperature (C) | Access (ns) | Bits correct | Read current (mA) |
|---|---|---|---|---|
| 1.08 | -40 | 1.805 | 128 | 0.2500 |
| 1.08 | 27 | 1.904 | 128 | 0.2391 |
| 1.08 | 125 | 2.182 | 128 | 0.2271 |
| 1.20 | -40 | 1.403 | 128 | 0.3145 |
| 1.20 | 27 | 1.556 | 128 | 0.2931 |
| 1.20 | 125 | 1.792 | 128 | 0.2794 |
| 1.32 | -40 | 1.236 | 128 | 0.3693 |
| 1.32 | 27 | 1.296 | 128 | 0.3561 |
| 1.32 | 125 | 1.535 | 128 | 0.3334 |
