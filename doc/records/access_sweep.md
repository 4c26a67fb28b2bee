# Access against supply and temperature

Written by `scripts/access_sweep.py` from `make access-sweep` on commit 973529d: the `macro`
bench at tt transistors and typical passives, the slice extracted, the routed sequencer in
d_cosim. Access is the worst read of the bench, clock 50% to Q 50%.

| Supply (V) | Temperature (C) | Access (ns) | Bits correct | Read current (mA) |
|---|---|---|---|---|
| 1.08 | -40 | 1.777 | 128 | 0.2501 |
| 1.08 | 27 | 1.947 | 128 | 0.2346 |
| 1.08 | 125 | 2.202 | 128 | 0.2252 |
| 1.20 | -40 | 1.437 | 128 | 0.3079 |
| 1.20 | 27 | 1.579 | 128 | 0.2875 |
| 1.20 | 125 | 1.895 | 128 | 0.2672 |
| 1.32 | -40 | 1.183 | 128 | 0.3764 |
| 1.32 | 27 | 1.312 | 128 | 0.3497 |
| 1.32 | 125 | 1.536 | 128 | 0.3304 |
