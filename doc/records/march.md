# March C- on the macro model

Run: `make march` at commit 95e15d4+changes. March C- over all 64 addresses of sram64x4_model (the sequencer's RTL, the behavioural array and four read path models), words of all zeros and all ones, at 100 MHz with the macro bench's pin timing. Figures come from the model.

## tt_1p20V_27C

Parameters from the model bench at commit 229bdb5.

| Element | Reads | Wrong bits |
|---|---|---|
| ascending (w0) | 0 | 0 |
| ascending (r0, w1) | 64 | 0 |
| ascending (r1, w0) | 64 | 0 |
| descending (r0, w1) | 64 | 0 |
| descending (r1, w0) | 64 | 0 |
| ascending (r0) | 64 | 0 |

1280 of 1280 bits read right, worst access 1.435 ns: the march passed.

## ss_1p08V_125C

Parameters from the model bench at commit 229bdb5.

| Element | Reads | Wrong bits |
|---|---|---|
| ascending (w0) | 0 | 0 |
| ascending (r0, w1) | 64 | 0 |
| ascending (r1, w0) | 64 | 0 |
| descending (r0, w1) | 64 | 0 |
| descending (r1, w0) | 64 | 0 |
| ascending (r0) | 64 | 0 |

1280 of 1280 bits read right, worst access 2.300 ns: the march passed.
