Design failures
===============

Each failure met while designing sram64x4, with its cause and the fix. The runs named
are ``signoff sim`` runs of the schematic at the stated corner.

Wordline rise too slow at ss
   The first ``wl_driver`` gave a 177 ps wordline rise at ss_1p08V_125C. Its 0.5 um
   first-stage NMOS pulled the driver's input down slowly, and the 4 um PMOS was too weak
   for the row's 55 fF. The stages were resized to 1.5/1.0 um and 8/3 um, which gives
   117 ps (``decoder`` bench, ``wl_rise_ps``).

Column select settled late at ss
   CSELB went through four stages (inverter, NAND2, two inverters) and settled 0.39 ns
   after CA at ss_1p08V_125C, later than the 0.22 ns predecode. CSEL is now a NOR2 and
   CSELB a NAND2 straight off the address bits, settling in 0.217 ns (``decoder`` bench,
   ``csel_settle_ns``).

Whole-macro run over its time budget
   The first ``macro`` run at tt_1p20V_27C had not finished after 25 minutes. Two causes
   were found by timing a 65 ns slice of the run with ngspice's ``rusage``. The XSPICE
   bridges make ngspice cut ``trtol`` from 7 to 1, which doubled the time steps, and the
   transient's operating point with 520 ``.ic`` nodes spent about 110 ms in every
   iteration. The configuration now sets ``xtrtol=7``, and the whole-macro decks run at
   ngspice's default ``reltol`` with a 1 ns step ceiling. At ss, 125 C Sparse 1.3 then
   spent 70 s of a 100 ns slice factoring, against 4 s with KLU, so the whole-macro decks
   use KLU. The ``.ic`` cost stays, since the seeded start is a requirement (R9). Under
   the full load of a sign-off run a macro run still takes about 25 minutes, so the
   configuration doubles the time-outs.

Output latch too slow to trip
   The first ``outlatch`` set its nodes with PMOS against long, weak storage NMOS and
   flipped only when the stage-3 low output reached about 0.35 V, about 1.4 ns after the
   wordline at tt. A hold-release NMOS in series with each storage NMOS, gated by the input
   that sets that node, moved the trip to about 0.5 V below VDD. Wordline to Q went from
   1.47 to 0.69 ns (``slice_read`` at tt_1p20V_27C).

Bias settled after sense enable
   With one replica load, about 8 uA at ss, 125 C charged the 35 fF on VBN, which settled
   2.5 ns after CLKEN, later than SAE. Two replica loads into two diodes now settle VBN in
   about 1.2 ns (``stage`` and ``slice_read`` at ss_1p08V_125C).

Sense pairs slow to start at ss
   At SAE rise each pair's source node must fall about 0.4 V from near VDD. With 4 um
   pairs at 11 uA this took about 0.4 ns at ss, while coupling from the falling SBLB held
   stage 1 at the wrong sign. Narrower pairs (3 um and 2 um) with 1.33 times the load and
   tail current cut wordline to Q at ss from 1.72 to 1.19 ns (``slice_read``).

Stage 1 in triode at fs, 125 C
   Tail sources at L = 0.13 um gave stage 1, whose tail sees more drain voltage, about 13%
   more current through DIBL. Its pair went into triode at fs, 125 C with a gain of 2.1.
   Tails at L = 0.2 um fixed it (``stage`` at fs_1p08V_125C).

Ripple operating point did not converge
   An early ``ripple`` run, with the checkerboard ``.ic`` and the first output latch, spent
   25 minutes in gmin stepping at tt. The same deck with the macro's random ``.ic``
   converged, and so did the checkerboard without the latch ``.ic``. With the present
   latch the ripple run converges at tt. The cause was not isolated, so you should watch
   the ripple runs of every corner for it.

Write enable ahead of the column select
   WEN was first made from the delayed WLEN. Once that delay was shortened to bring the
   wordline earlier, WEN rose 0.3 ns before CSEL settled at ss on a trial deck of the
   control path, which would let the write driver pull the previous column's bitline.
   WEN now waits for the far-end row replica, which is high after CSEL at tt, ss and ff.

Budgets missed at the first cut
   These are block budgets of the architecture, not limits of the specification. The
   stage tails draw 25.8 uA at tt and 42.9 uA at ff (budget about 15 and at most 25),
   because a bias that replicates a triode PMOS load follows the process about three
   times from ss to ff. The latch hysteresis is 40 to 58% of the stage-3 swing (budget at
   most 40%), since the latch trips at a level below VDD and not relative to the common
   mode. SAE rises 0.32 ns after the replica wordline at ss (budget 0 to 0.2 ns). The
   bitcell array alone leaks about 2 uA at ff, 125 C, so the stretch standby row is out of
   reach without a different cell. Figures are from the ``stage`` bench and trial decks.

Access with late sense enable over 3.5 ns
   Clock to wordline at ss plus the slice's wordline to Q with SAE 1 ns after the
   wordline must stay within 3.5 ns (goal ``late_sae_access_ns``). With the WLEN delay in
   ``ctrl`` cut from four gates to two (first attempt) the sum was 3.556 ns. Removing the
   delay and doubling the input buffers (second attempt) gave 3.553 ns, because the
   wordline then waits on the address buffers and predecoders. It stays on the pending
   list. The levers left are a shorter address path into the predecoders, more tail
   current at ss, and a lighter sense line.

Split loads slowed the sense chain
   The first drawing of the slice split each 0.4 um stage load into two 0.2 um halves so
   that the loads could be common-centroid like the pairs. On the schematic, halves alone
   raised the slice's worst wordline-to-Q at sf_1p08V_m40C from 1.85 to 2.17 ns and
   dropped the stage 2 and 3 gains to 2.8 (``stage``), because such narrow PMOS carry less
   current for their width. Each load is now drawn whole, as a mirrored pair with a
   dummy on either side, and only the input pairs are ABBA.

Slice wiring missed a read at sf, -40 C
   The first drawn slice ran every sense net across a four-track channel and put 4.7 to
   7.3 fF of wire on each stage and latch node. With the tracks spread apart it still had
   3.3 to 6.1 fF, and extracted it returned 9 of 10 reads at sf_1p08V_m40C (the read with
   SAE 1 ns late had not finished when SAE fell), with 3.11 ns worst wordline to Q against
   1.85 ns on the schematic. Placing OUTP on one track
   above each pair and OUTN on two tracks below it, lining the outer load up with the
   pair's outer strip, tying the pair dummies to the tail node and placing each latch
   input's two gates side by side brought the stage outputs to 2.5 to 4.4 fF and the
   latch nodes X and XB to 3.3 and 4.9 fF. The extracted slice then read 10 of 10 at
   every corner, at 2.26 ns at sf_1p08V_m40C and 2.62 ns at ss_1p08V_125C (``signoff run
   signoff/slice.toml``), still 0.4 to 0.55 ns over the schematic. On the ss deck with
   groups of extracted capacitors removed, the latch nodes cost about 0.41 ns, the stage
   outputs 0.32 ns and the sense lines 0.02 ns, of 0.63 ns for all the wire together.
