# Offset yield on the model

Run: `make offset-yield` at commit 95e15d4, 10000 offset draws a corner from the sigmas that the model bench measured (seed 1), each read as a 1 and a 0 at five SAE timings, so 2 reads a timing a draw. Figures come from the model. Each read moves the enables as the macro does from its clock edges: CLKEN rises on the clock edge and falls after SAE rises, so VBN, charged once as through a reset and held between reads, is refreshed by every read. A read is an error when Q is wrong where SAE falls.

| Corner | SAE after WL (ns) | Reads | Errors | Never flipped | WL to Q mean (ns) | WL to Q max (ns) |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.00 | 20000 | 0 | 0 | 0.694 | 0.755 |
| tt_1p20V_27C | 0.25 | 20000 | 0 | 0 | 0.943 | 1.003 |
| tt_1p20V_27C | 0.50 | 20000 | 0 | 0 | 1.191 | 1.251 |
| tt_1p20V_27C | 0.75 | 20000 | 0 | 0 | 1.443 | 1.505 |
| tt_1p20V_27C | 1.00 | 20000 | 0 | 0 | 1.692 | 1.753 |
| ss_1p08V_125C | 0.00 | 20000 | 0 | 0 | 1.133 | 1.232 |
| ss_1p08V_125C | 0.25 | 20000 | 0 | 0 | 1.382 | 1.484 |
| ss_1p08V_125C | 0.50 | 20000 | 0 | 0 | 1.633 | 1.736 |
| ss_1p08V_125C | 0.75 | 20000 | 0 | 0 | 1.880 | 1.978 |
| ss_1p08V_125C | 1.00 | 20000 | 0 | 0 | 2.126 | 2.220 |
