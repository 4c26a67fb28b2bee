# Offset yield on the model

Run: `make offset-yield` at commit 47b9e50+changes, 10000 offset draws a corner from the sigmas that the model bench measured (seed 1), each read as a 1 and a 0 at five SAE timings, so 2 reads a timing a draw. Figures come from the model. Each read moves the enables as the macro does from its clock edges: CLKEN rises on the clock edge and falls after SAE rises, so VBN, charged once as through a reset and held between reads, is refreshed by every read. A read is an error when Q is wrong where SAE falls.

| Corner | SAE after WL (ns) | Reads | Errors | Never flipped | WL to Q mean (ns) | WL to Q max (ns) |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.00 | 20000 | 0 | 0 | 0.707 | 0.770 |
| tt_1p20V_27C | 0.25 | 20000 | 0 | 0 | 0.956 | 1.022 |
| tt_1p20V_27C | 0.50 | 20000 | 0 | 0 | 1.204 | 1.254 |
| tt_1p20V_27C | 0.75 | 20000 | 0 | 0 | 1.452 | 1.506 |
| tt_1p20V_27C | 1.00 | 20000 | 0 | 0 | 1.704 | 1.758 |
| ss_1p08V_125C | 0.00 | 20000 | 0 | 0 | 1.149 | 1.251 |
| ss_1p08V_125C | 0.25 | 20000 | 0 | 0 | 1.397 | 1.491 |
| ss_1p08V_125C | 0.50 | 20000 | 0 | 0 | 1.646 | 1.741 |
| ss_1p08V_125C | 0.75 | 20000 | 0 | 0 | 1.896 | 1.991 |
| ss_1p08V_125C | 1.00 | 20000 | 0 | 0 | 2.146 | 2.241 |
