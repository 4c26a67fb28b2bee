# Ripple frequency sweep on the model

Run: `make ripple-sweep` at commit 95e15d4+changes. A 100 mV peak-to-peak square ripple on the read path model's supply, 16 wordline phases a frequency and both data values, then the same 32 reads without ripple. Figures come from the model. The ripple moves the cell current, the stage poles and the latch delay by their supply sensitivities, measured by the model bench at 50 mV either side of the corner's supply. The clock-to-wordline delay is held at its measured value, so the decoder's share of the growth is not in these figures.

| Corner | Ripple (MHz) | Errors with ripple | Access with (ns) | Access without (ns) | Growth (%) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 10 | 0 of 32 | 1.462 | 1.437 | 1.74 |
| tt_1p20V_27C | 20 | 0 of 32 | 1.462 | 1.437 | 1.74 |
| tt_1p20V_27C | 50 | 0 of 32 | 1.462 | 1.437 | 1.74 |
| tt_1p20V_27C | 100 | 0 of 32 | 1.462 | 1.437 | 1.74 |
| tt_1p20V_27C | 200 | 0 of 32 | 1.465 | 1.440 | 1.74 |
| tt_1p20V_27C | 500 | 0 of 32 | 1.462 | 1.437 | 1.74 |
| tt_1p20V_27C | 1000 | 0 of 32 | 1.465 | 1.440 | 1.74 |
| ss_1p08V_125C | 10 | 0 of 32 | 2.369 | 2.300 | 3.04 |
| ss_1p08V_125C | 20 | 0 of 32 | 2.369 | 2.300 | 3.04 |
| ss_1p08V_125C | 50 | 0 of 32 | 2.369 | 2.300 | 3.04 |
| ss_1p08V_125C | 100 | 0 of 32 | 2.369 | 2.300 | 3.04 |
| ss_1p08V_125C | 200 | 0 of 32 | 2.369 | 2.300 | 3.04 |
| ss_1p08V_125C | 500 | 0 of 32 | 2.369 | 2.300 | 3.04 |
| ss_1p08V_125C | 1000 | 0 of 32 | 2.369 | 2.300 | 3.04 |
