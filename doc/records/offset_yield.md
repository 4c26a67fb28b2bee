# Offset yield on the model

Run: `make offset-yield` at commit 964a2ef, 10000 offset draws a corner from the sigmas that the model bench measured (seed 1), each read as a 1 and a 0 at five SAE timings, so 2 reads a timing a draw. Figures come from the model. A read is an error when Q is wrong where SAE falls.

| Corner | SAE after WL (ns) | Reads | Errors | Never flipped | WL to Q mean (ns) | WL to Q max (ns) |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.00 | 20000 | 0 | 0 | 0.470 | 0.540 |
| tt_1p20V_27C | 0.25 | 20000 | 0 | 0 | 0.703 | 0.760 |
| tt_1p20V_27C | 0.50 | 20000 | 0 | 0 | 0.953 | 1.010 |
| tt_1p20V_27C | 0.75 | 20000 | 0 | 0 | 1.203 | 1.260 |
| tt_1p20V_27C | 1.00 | 20000 | 0 | 0 | 1.453 | 1.510 |
| ss_1p08V_125C | 0.00 | 20000 | 0 | 0 | 0.793 | 0.915 |
| ss_1p08V_125C | 0.25 | 20000 | 0 | 0 | 1.012 | 1.115 |
| ss_1p08V_125C | 0.50 | 20000 | 0 | 0 | 1.259 | 1.355 |
| ss_1p08V_125C | 0.75 | 20000 | 0 | 0 | 1.508 | 1.605 |
| ss_1p08V_125C | 1.00 | 20000 | 0 | 0 | 1.758 | 1.855 |
