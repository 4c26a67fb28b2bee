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
   wordline then waits on the address buffers and predecoders. The levers left were a
   shorter address path into the predecoders, more tail current at ss, and a lighter
   sense line.

   The third attempt went after the output latch, which took most of the sense time. The
   slice's read with SAE 1 ns late was split at SAE 50%, at the stage-3 differential
   reaching half its final value, and at Q 50% (trial decks of ``slice_read`` with the
   slice's inner nodes saved, schematic). Clock to wordline is the macro bench's
   ``clk_to_wl_ns`` at ss_1p08V_125C.

   .. list-table::
      :header-rows: 1

      * - ss, 1.08 V
        - clock to WL
        - WL to SAE
        - SAE to stage 3
        - stage 3 to Q
        - WL to Q
        - sum
      * - -40 C, first latch
        - 1.414
        - 1.009
        - 0.439
        - 0.691
        - 2.139
        - 3.553
      * - 125 C, first latch
        - 1.402
        - 1.011
        - 0.507
        - 0.562
        - 2.080
        - 3.482
      * - -40 C, comparator latch
        - 1.414
        - 1.012
        - 0.446
        - 0.143
        - 1.602
        - 3.016
      * - 125 C, comparator latch
        - 1.402
        - 1.014
        - 0.512
        - 0.175
        - 1.701
        - 3.103

   The first latch set its nodes with a PMOS on one input against a hold NMOS on the same
   input, so it tripped only when the low stage-3 output reached about 0.57 V, and then
   regenerated through 0.3 um devices. The new ``outlatch`` compares the two stage-3
   outputs in two small 5T comparators whose 2:1 mirrors leave a dead band of about 40 to
   70 mV, drives Q straight from the comparators, and holds Q in a keeper while both
   comparators are parked by SAE low. SAE to Q fell from 1.13 to 0.59 ns at -40 C and
   from 1.07 to 0.69 ns at 125 C. The wordline-to-Q figures are ``slice_read``'s
   ``delay_max_ns`` on the schematic (``signoff sim`` at ss_1p08V_125C, both
   temperatures); the clock-to-wordline figures are from the ``macro`` bench at the same
   corner, run after the change, since the latch is not on the clock path. The price is read current: the comparators draw from VBN while SAE is high,
   and ``idd_read_ma`` at tt_1p20V_27C rose from 0.260 to 0.287 mA (``macro`` bench,
   schematic), inside the 0.3 mA limit.

   A fourth change, made for read current (see "Read current over its limit with the
   routed sequencer's input loads"), moved the goal too: the root clock buffer brought
   clock to wordline at ss_1p08V_125C from 1.776 to 1.726 ns, and the bias's start brought
   VBN up sooner, so the read with SAE 1 ns late at ss_1p08V_125C took 2.015 ns from the
   wordline against 2.240 ns. The goal read 3.741 ns in the CI run of ca2dfc5 (extracted
   slice, routed sequencer), against 4.016 ns in that of 200b114. It still misses; the
   drawn latch's wire (README, "The drawn slice") is the largest lever left.

Comparator outputs carry the latch's speed
   A trial that put 1 fF of wire on each comparator output of the new latch slowed the
   late read at ss_1p08V_125C by 0.1 ns, and 3 fF on each of the six stage outputs by
   63 ps. Doubling the comparator tails halves the first figure but adds about 25 uA of
   read current at tt, which the 0.3 mA limit does not allow. The nodes therefore have a
   wire budget for the drawn slice: 3 fF on each stage output, 1 fF on each comparator
   output and on O2B, 3 fF on Q inside the slice, about 0.15 ns in all at ss.

Tank bench operating point with every cell at VDD/2
   The first ``tank`` run put node sets on the cells and output latches alone. Newton's
   first pass at the AC run's operating point failed, and ngspice went on to gmin
   stepping, which drops node sets. Every cell then settled at 0.55 V with 2.2 mA through
   the array at tt_1p20V_27C, and the impedance peak read 17.6 ohm in place of 21.8 ohm.
   Node sets on every net of the macro's top level at its idle level let the first pass
   converge at tt, ss, sf and the crossings. At fs_1p08V_125C it also needs node sets on
   stage 1's source and tail nodes, while the same node sets on stages 2 and 3 made it fail
   at ff_1p32V_m40C. ``sram_meas.tank`` then refused a run whose log showed gmin stepping,
   source stepping or a transient operating point, so a lost start failed the bench.

   With the extracted slice in the macro, Newton's first pass failed again at every
   corner, with the node sets renamed to the extracted nets and with 1000 iterations. A
   look at the small-signal ratio v(q)/v(VDD) of every cell after the gmin-stepped AC run
   showed 0.39 on both nodes of all 256 cells, so the cells had indeed lost their state.
   The bench now takes the impedance from a transient: the macro starts from the seeded
   ``.ic`` values, which hold through the start's own gmin stepping, a 1 mA, 40 ps current
   triangle goes into VDD at 1 ns, and ``sram_meas.tank`` divides the Fourier integrals of
   the node's response and of the probe current. With steps of at most 10 ps it reads
   tank_q 0.701 at tt_1p20V_27C, 3.5 % above a run at steps of at most 2 ps (0.677). Each
   run costs about 2.5 CPU-minutes, so the row runs at the two corners of highest Q in the
   earlier AC sweep of the schematic macro.

Stale wordline when WLEN_B leads the predecode
   The ``decoder`` bench sweeps WLEN_B's fall from 0.2 ns before to 0.2 ns after the
   predecoded lines settle. With WLEN_B 0.2 ns early, and at ff already 0.1 ns early, it
   falls while the old address is still decoded, so the old row's NOR3 sees all three
   inputs low and its wordline rises: 824 mV at ss_1p08V_125C and 1351 mV at
   ff_1p32V_m40C against the 100 mV of ``decoder_glitch``. In the same passes the new row
   waits on its predecoders, and WLEN_B to wordline takes 0.590 ns at ss against the
   0.45 ns of ``decoder_delay``. From WLEN_B at the settling on, the glitch is under 0.5 mV
   and the delay 0.399 ns or less. This is not fixed yet. It needs WLEN_B timed from the
   predecode itself, for example through a replica of the slowest predecode path, since
   ``ctrl`` only makes it fall at about the same time. In the ``macro`` runs WLEN_B falls
   0.091 ns (ss_1p08V_125C at -40 C) and 0.041 ns (ff_1p32V_m40C) before the predecoded
   lines settle (``wlen_race_ns``), and unselected wordlines move 3.0 mV and 5.0 mV
   (``wl_glitch_mv``). At ff the decoder bench keeps the glitch at 0.25 mV with WLEN_B at
   the settling and raises the stale row fully at 0.1 ns early, so the macro has at most
   about 0.06 ns of margin there.

   The fix is in ``ctrl``: an inverter pair ahead of the WLEN_B driver delays its fall, and
   the ``macro`` runs give ``wlen_race_ns`` of +0.015 ns at ff_1p32V_m40C and +0.048 ns at
   ss_1p08V_125C (both temperatures), with clock to wordline at ss growing from 1.41 to
   1.45 ns. The own rows ``wlen_after_predecode`` hold the macro to that order, and the
   decoder rows now judge the passes with WLEN_B at or after the settling. The early
   passes still raise the stale row and are printed as ``wl_glitch_early_mv`` and
   ``wl_delay_early_ns``; they are listed misses of the bench, not of the design.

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

Narrow devices sit taller than they are wide
   The kit draws a 0.15 um device with 0.30 um of active and only 0.105 um of poly past
   it. Gate bars at the row's usual pad height left a Metal1 notch (M1.b), and the usual
   strip landings broke M1.b or the Metal1 area rule (M1.d). Such devices are now placed
   by their real active height, with each bar at its own pad's height and 0.35 by 0.26 um
   landings.

Comparator latch drawn in one row over its wire budget
   The first drawing of the comparator latch placed its 12 PMOS in one row over about
   15 um. It passed DRC and LVS, but ``signoff extract`` gave OUT1 3.9 fF, OUT2 7.75 fF, D2
   8.1 fF and Q 15.4 fF, against about 1 fF on each comparator output. The extracted
   slice's worst wordline to Q at ss_1p08V_125C was 2.33 ns against 1.70 ns on the
   schematic (``signoff sim`` of ``slice_read`` through the macro configuration).

   A second drawing puts a PMOS row over an NMOS row with a check that no two Metal2
   verticals meet, shares gate bars, gives each pair of park devices one SAE pickup and
   ties each mirror diode's gate to its own drain strip. It brought the comparator nodes to
   1.0 to 2.9 fF and Q to 7.8 fF, and the worst wordline to Q at ss_1p08V_125C to 2.12 ns
   (1.80 ns at -40 C). S3P and S3N grew to 4.8 and 7.1 fF, because the second pair sits
   about 10 um further from stage 3. Two Metal2 verticals of one net that end on the same
   track 480 nm apart break the Metal2 spacing rule, so they must coincide or sit 520 nm
   apart.

Read current over its limit with the slice extracted
   With a full stage tail (0.6 by 0.2 um) under the latch's comparators, the macro drew
   0.292 mA at tt_1p20V_27C on the schematic and 0.312 mA with the slice extracted, over
   the 0.3 mA limit (``macro`` bench, ``signoff sim`` at tt). The crossings at tt with wcs
   and bcs passives, run with that latch, read 0.316 mA. Halving the tail's width cut the
   schematic's figure to 0.277 mA, too little margin once extracted, so the tail is now
   0.3 by 0.3 um, about a third of a stage tail. The late read at ss_1p08V_125C on the
   extracted slice slowed from 2.12 to 2.24 ns (``slice_read``).

Model access off by 12 % with the schematic sense chain
   The first read path model took its gains, poles and latch delay from the schematic
   sense chain. It gave 1.725 ns of access at tt_1p20V_27C against 1.975 ns in the short
   transistor run of the macro, 12.7 % fast, because the drawn slice's wire slows the chain
   (stage 3's pole is 113 ps on the schematic and 242 ps extracted). Taken from the
   extracted slice, with the latch delay measured on a step of the input while SAE stayed
   high, the model was 11.8 % slow, since the latch then took about 600 ps against about
   390 ps when SAE rises on an input that is already split. The model bench now measures
   every stage and latch figure on the extracted slice, gives each stage the delay from
   SAE to its output common mode coming down, and takes the latch delay as SAE rises on
   the split that the short run meets at SAE. The model then agreed within 0.61 % at tt
   and 3.7 % at ss_1p08V_125C (``signoff sim`` of ``model``).

Stock power grid too wide for a small die
   The first floorplan gave the sequencer a core of about 50 by 50 um. The platform's
   power grid stopped with PDN-0185, since its TopMetal1 straps need about 54 um of core
   width (``flow/run_flow.sh``). The core is now 80 by 81 um, which leaves the 60 cells at
   about a fifth of the core.

Routed sequencer over its share of the access budget
   The access budget gives the sequencer 0.55 ns from the clock edge to WLEN, SAE and the
   other outputs at the slow Liberty. The routed netlist takes 0.96 ns there with the 5 %
   derate: 0.30 ns of clock tree, 0.31 ns of flip-flop, 0.16 ns of XOR and 0.18 ns of the
   buffer that splits WLEN from PRE_N (``flow/run_flow.sh``, ``build/flow/slacks.rpt``).
   Turning the flow's port buffers off (``DONT_BUFFER_PORTS``) saved only 0.03 ns, since
   the flow then buffers the net that drives both ports. The clock tree and the flip-flop alone exceed the share, so ``flow_setup`` reads
   -0.41 ns at slow (-0.05 ns at typical, +0.15 ns at fast). The share was set for a
   flip-flop and a gate without a clock tree.

Routed sequencer with SDF in d_cosim voided every macro run
   The first gate-level macro run annotated the flow's SDF in Icarus. OpenSTA's SDF gave
   each delay as min::max with no typical value, which Icarus reads by default, so
   ``write_sdf -include_typ`` was needed, with ``-gspecify`` and ``-ginterconnect`` in
   Icarus. With the delays in Icarus, the routed netlist's gates switch through the
   nanosecond after each clock edge, and d_cosim steps Icarus to the end of every trial
   time step. When ngspice rejects such a step, the next one starts before Icarus's time,
   and the Icarus shim prints "Error: time reversal". The ``macro`` run at ss_1p08V_125C
   gave about 100 of them, 2 to 40 ps each, and ``signoff sim`` voided both of its runs.
   The netlist now runs at zero delay, and d_cosim adds the flow's latest clock-to-output
   delay at the Liberty of the supply, as the RTL did with a fixed figure.

Sequencer's setup slack, attempt 1: one strong clock buffer
   The flow's tree step was given ``sg13g2_buf_16`` as its only buffer with 200 um between
   buffers (``CTS_ARGS``). It still built two levels, a root and four leaves, and the
   clock reached the falling-edge flip-flops in 0.28 ns in place of 0.30 ns.
   ``flow_setup`` read -0.390 ns at slow (-0.043 typical, +0.160 fast,
   ``flow/run_flow.sh``), and the clock pin's load grew from 10 to 21 fF. The tree's
   depth, not its buffer size, costs the time, so this setting was dropped.

Sequencer's setup slack, attempt 2: no clock tree
   Holding the clock net with ``set_dont_touch`` before the tree step stops the flow with
   ODB-0373, since the step that gives each falling-edge flip-flop its own clock inverter
   must connect to that net. ``flow/post_cts.tcl`` now removes the tree's buffers after
   the tree step and repairs the timing again. The clock then reached the rising-edge
   flip-flops at once and the falling-edge ones in 0.05 ns, and ``flow_setup`` read -0.158
   ns at slow (+0.103 typical, +0.256 fast). The rest of the path was the weak XOR (0.16
   ns) and the buffer that splits WLEN from PRE_N (0.18 ns). The clock pin now carries 61
   fF of pins and wire in place of the tree root's 10 fF, and the flow, which times the
   pin with an ideal edge, does not see what that costs the macro's clock input buffer.

Sequencer's setup slack, attempt 3: enables decoded without XOR cells
   With the XOR and XNOR cells kept out of synthesis (``DONT_USE_CELLS``), each enable
   pair decodes as two NAND2B gates into a NAND2 of size 2 that drives both ports. The
   flip-flop that does not change holds one NAND2B off, so each change of an enable still
   follows one flip-flop (R12). ``flow_setup`` read -0.090 ns at slow (+0.146 typical,
   +0.277 fast, ``signoff sim signoff/sram64x4.toml flow`` on commit 7ad3029), with clock
   to WLEN and SAE at 0.609 ns at slow without the derate: 0.05 ns of clock inverter, 0.30
   ns of flip-flop, 0.15 ns of NAND2B and 0.12 to 0.17 ns of NAND2 into 28 fF. It still
   misses. This is the kept design.

   Seen from the macro's clock pin, the gain is smaller. The clock input buffer takes 0.30
   ns into the 61 fF at ss_1p08V_125C, against 0.15 ns into 10 fF (ngspice on ``inbuf``
   alone, schematic), and its 0.26 ns edge puts WLEN 0.10 ns later in OpenSTA than the
   ideal edge does (0.04 ns for the tree's root with its 0.06 ns edge). Input buffer and
   sequencer together then take about 1.01 ns to WLEN at slow against 1.10 ns with the
   tree, 0.09 ns sooner, where the flow alone shows 0.30 ns. Levers left: a NAND2 of its
   own for each port, the complement of each flip-flop from its second output in place of
   the NAND2B's inverter, and a share of the budget that counts the clock input buffer's
   load.

Sequencer's setup slack, attempt 4: one root clock buffer
   To free read current (see "Read current over its limit with the routed sequencer's
   input loads"), ``flow/post_cts.tcl`` now puts one buffer between the clock pin and all
   its sinks after removing the tree. At the slow Liberty the clock to WLEN and SAE took
   0.805 ns with ``sg13g2_buf_4``, 0.747 ns with ``sg13g2_buf_8`` and 0.725 ns with
   ``sg13g2_buf_16`` (``flow/run_flow.sh``, against 0.609 ns without a buffer), with the
   clock pin at about 8, 11 and 20 fF. The kept ``sg13g2_buf_8`` puts ``flow_setup`` at
   -0.234 ns at slow (+0.058 typical, +0.220 fast), worse than attempt 3 in the flow's own
   figure. Seen from the macro's clock pin it is better: the clock input buffer now drives
   11 fF in place of 67 fF, and the macro bench at ss_1p08V_125C read clock to wordline
   1.723 ns against 1.776 ns and access 3.253 ns against 3.323 ns (``signoff sim`` of
   ``macro``, extracted slice). The row stays missed; levers left as in attempt 3.

Stage 1 gain under 3 at ff, 1.08 V, 125 C (crossing), three sizing attempts
   ``stage1_gain`` reads 2.795 at the crossing ff_1p08V_125C (stage bench, schematic).
   Stage 1's inputs sit at VDD, so its pair's drain-source voltage is its gate-source
   voltage less the load drop, and at fast, hot and 1.08 V that gate-source voltage is
   the lowest of any case: the pair works at the edge of triode. Three sizing attempts,
   each on stage 1 alone with ``signoff sim crossings/sram64x4_crossings.toml stage
   --corner ff_1p08V_125C`` (schematic, commit 5b3180c):

   1. Pair width 1.5, 2, 2.5, 4.5 and 6 um in place of 3 um: 2.816, 2.840, 2.829, 2.616,
      2.376. A wider pair runs at a lower gate-source voltage and goes deeper into
      triode; a narrower one gains 0.05 at most and gives up offset.
   2. Load length 0.5, 0.7 um in place of 0.6 um, and 0.5 um with a 2 um pair: 2.680,
      1.764, 2.574. A longer load drops more and pushes the pair into triode; a shorter
      one drops less and has less gain.
   3. Tail width 0.45 to 0.9 um in place of 0.6 um, with loads of 0.5 to 0.8 um and pairs
      of 2 and 3 um: 1.019 to 2.834. More tail current drops more on the load (1.02 at
      0.75 um); less tail with a longer load holds the drop and reaches 2.80 to 2.83.

   The gain is about the pair's gm/I times the load drop, and the drop that keeps the pair
   out of triode in this case caps it near 2.84. The stage is left as it was, since every
   attempt moves the locked corners too. The chain still reads at this crossing
   (``slice_read``, doc/crossings.md). Lever left: a stage-1 input common mode below VDD,
   such as sense lines precharged to VDD less a threshold, which changes the topology.

Model access 7 to 11 % slow with the bias's start
   With the bias's start load (see "Read current over its limit with the routed
   sequencer's input loads"), the short transistor run of the macro read 1.799 ns at
   tt_1p20V_27C and 2.883 ns at ss_1p08V_125C, and the model 1.920 and 3.195 ns:
   ``access_error_pct`` 6.74 and 10.82 % (``signoff sim`` of ``model``, commit 189164b).
   The model took its stage enable and latch delays from slice decks that held CLKEN
   high, with VBN settled, while in the macro VBN stands above its settled level when SAE
   rises, from the start load. The slice decks now pulse CLKEN low before each SAE rise
   and raise it the short run's CLKEN-to-SAE lead before it (0.55 to 0.9 ns), long enough
   low for the start delay to reset. The errors fell to 1.04 % at tt and 2.19 % at ss.

Whole-macro start by gmin stepping
   Every whole-macro deck began its transient with dynamic gmin stepping: 157 s of CPU
   for the tank deck cut to 20 ps at tt_1p20V_27C, 55 s at ss_1p08V_125C, and 101 s and
   167 s for the ripple and reset decks so cut at tt (ngspice, extracted slice). Newton's
   first pass from the seeded ``.ic`` start ended in NaN. In the idle macro the nodes
   between two off devices, in the sense stages' and the output latch's tails, the row
   decoder's NOR3 stacks and the column decoder, are held by leakage alone, below the
   current tolerance, and the PSP model limits no voltage step, so the first steps took
   them volts outside the rails. One extracted slice with SAE and VBN low did the same,
   and taking out any one of seven of its tail and latch devices let Newton converge.
   Node sets on the control nets alone gave a converged start with tail nodes at 4.4 V
   and -0.4 V, which the convergence test cannot see. The decks now include
   ``tests/cases/macro_start.spice``, node sets at the idle levels of the tank run at tt
   on every net of the periphery and the extracted slices, written by ``sram_meas.start``.
   Newton then converges at once, in about 7 s for each of these cut decks, at the
   gmin-stepped start within 0.01 mV at tt and 0.1 mV at ss for tank, and within 1 mV on
   the leakage-held nodes for ripple, reset and macro. The macro bench at tt_1p20V_27C
   printed the same figures to every digit (access_ns 2.07998, idd_read_ma 0.298952).
   A run with the slice's schematic warns of the extracted names and may still step gmin.

Read current over its limit with the routed sequencer's input loads
   The sequencer's input nets were 3 fF estimates until the flow existed. The routed
   netlist puts 61 to 67 fF on the clock pin, since the kept flow attempt has no clock
   tree, 76 fF on RST_N and 6 to 16 fF on the other pins (OpenSTA, slow Liberty). With
   those loads in ``cells/sram64x4.spice`` the macro's input buffers charge some 8.5 uA
   more at 100 MHz, and read_current read 0.3075 mA at tt_1p20V_27C in the CI run of
   200b114 against 0.2990 mA before.

   A copy of that run's deck with a 0 V source in each block's supply (scratch run, not
   committed, reads of pass 1) split the 307.6 uA as: four slices 43.1 uA each, ctrl
   53.3, bitline precharge 34.1, bias 19.5, row decoder 13.1, input buffers 11.9, column
   decoder 2.5, decap and array leakage 0.7. The same deck with the slice's schematic
   (288.4 uA in all) split a slice into stage 1, 2 and 3 at 10.4, 10.2 and 10.2 uA, the
   output latch 7.6 and the sense line precharge 1.8, and ctrl into PRE_N drivers 15.4,
   SAE 11.3, WLEN_B 9.9, row replica 8.5 and address drivers 2.9. Three changes took
   read_current to 0.2948 mA (``signoff sim`` of ``macro`` at tt_1p20V_27C, extracted
   slice, at 27 C only):

   - The clock pin drives one ``sg13g2_buf_8`` in the sequencer (``flow/post_cts.tcl``),
     so the pin carries 11 fF and the buffer charges the flip-flops' 55 fF inside the
     sequencer, which the specification's figure excludes. See the setup attempt 4.
   - The row replica in ``ctrl`` is a half-width copy of the wordline driver into half of
     its load (8.5 to about 4 uA). With the first two, read_current read 0.2977 mA.
   - The bias draws one replica load's current in place of two, with a start load of
     twice a replica load for 0.5 to 1.2 ns after CLKEN (a delay of two long-channel
     inverters). Alone on the bias cell it draws 154 fC a cycle at tt against 222 fC;
     in the macro the saving was 2.9 uA, since VBN now reaches its level sooner and the
     tails draw their full current from the start of each read, which also cut the
     access at tt from 2.00 to 1.85 ns.

Bias start cut to the sense enable's rise
   The first try at a lighter bias held the second replica load on from CLKEN until SAE
   rose, through a PMOS switch on SAE. ``slice_read`` at ss_1p08V_125C, -40 C read every
   bit, but the read with SAE at the wordline rise took 2.60 ns against 1.81 ns: CLKEN
   leads the wordline by only 0.19 ns there, so VBN was still charging when SAE cut the
   start load, and one diode then recovered slowly from the tails' kick at SAE. A fixed
   start of two long-channel inverters (0.8 ns there) with a second load of the same
   size took 2.15 ns, still slower, since the enable inverter, now loading the delay's
   long gates, turned the loads on late. The kept bias has a stronger enable inverter and
   a start load of twice the width; its ``slice_read`` delays match the first cut's
   within 3 ps at ss_1p08V_125C, -40 C and are 0.02 to 0.23 ns shorter at the other
   corners (``signoff sim`` of ``slice_read`` at all five corners, extracted slice).

Bias held between reads: a switch in the diode's path, a half-width replica, SAE's kicks
   Revision 2 puts CLKEN on the access edge, 0.2 to 0.5 ns before the wordline, where the
   bias of ca2dfc5 needed about 1 ns to bring VBN up from VSS. The new bias never pulls VBN
   down: with CLKEN low nothing drives it, and the tails' gates hold it until the next read.

   The first try opened a switch in series with the diode, as each tail sits under its SAE
   switch. VBN held, but its level moved, and at 0.95 V on the pin the pairs' headroom at
   ss, -40 C fell from 227 to 179 mV against the row's 200 mV (``stage`` bench, schematic).
   A replica and a diode at half width, to halve the replica's current, took the headroom
   to 159 mV and stage 1's gain at fs_1p08V_125C to 2.97 (2.85 with the pass gate below),
   under the row's 3, so the replica kept its width. The kept bias leaves the replica and
   its diode as they were and reaches the tails' gates through a pass gate, which CLKEN
   opens; its DC figures are the old ones (headroom 226.9 mV, stage 1 gain 3.117 at fs).

   In the first macro runs of the pass gate (``signoff sim`` of ``macro`` at tt_1p20V_27C,
   extracted slice) VBN missed its row by far: SAE's rise kicked it up by 0.17 V and SAE's
   fall down by as much, through the tails' switches and the slice's wiring, and with
   CLKEN falling before SAE the held level sat 12 % under the settled one. CLKEN now stays
   on until the row replica falls, after SAE, and a hold capacitor of about 0.4 pF of gate
   sits on VBN. The tails' current after SAE's kick had also cost read current, which the
   capacitor gives back (see the read current of revision 2).

Clock to wordline through the sequencer (revision 2), attempt 5 on the late-SAE goal
   In the CI run of ed73480 clock to the far-end wordline took 1.726 ns of the 2.978 ns
   access at ss_1p08V_125C, because every wordline waited on a flip-flop and a decode in
   the sequencer (d_cosim's 0.75 ns) and then on five gates in ``ctrl`` that held WLEN_B
   until the predecode, launched by the same flip-flops, had settled. Revision 2 fires the
   wordline from a clock gate on transistors in ``ctrl``, with the predecode settled in the
   low phase through the sequencer's latches. The breakdown before comes from a ten-cycle
   scratch deck of the macro with the design of ed73480 and the slice's schematic (not
   committed); after, from the ``macro`` bench's ``clk_to_clk_i_ns``, ``clk_to_wlen_b_ns``
   and ``clk_to_wl_ns`` in the CI run of 47b9e50 (slice extracted). The
   late-SAE sum adds ``slice_read``'s ``delay_max_ns`` at the same corner.

   .. list-table::
      :header-rows: 1

      * - ss, 1.08 V
        - CLK pin to CLK_I
        - to WLEN_B falling
        - to far-end WL
        - late-SAE sum
      * - 125 C, before
        - 0.159
        - 1.397
        - 1.717
        - 3.741 (CI run of ca2dfc5)
      * - -40 C, before
        - 0.158
        - 1.382
        - 1.707
        -
      * - 125 C, after
        - 0.1885
        - 0.4941
        - 0.7798
        - 3.520
      * - -40 C, after
        - 0.1839
        - 0.4974
        - 0.7922
        -

   The input buffer is 0.02 to 0.03 ns slower than before, since CLK_I now also drives the
   clock gates. The sum still missed the goal, 3.520 ns against 3.5, because
   ``slice_read``'s late read had slowed from 2.015 to 2.728 ns; attempt 6 below found the
   bench's bias starved.

Read current of revision 2, four attempts on read_current_margin
   The new front end must keep read current within 0.3 mA at tt_1p20V_27C with 15 uA of
   margin (own row ``read_current_margin``, at most 0.285 mA). Each figure is the
   ``macro`` bench's ``idd_read_ma`` at tt_1p20V_27C (``signoff sim``, slice extracted,
   gear at reltol 1e-3), against 0.2948 mA in the CI run of 3b0db1d.

   - The front end as first built, with the bias held through a pass gate: 0.3066 mA,
     over the locked 0.3 mA. A ten-cycle scratch deck of the macro with the slice's
     schematic and an ammeter in each block's supply (not committed) put the growth in
     the slices and the input buffers, and showed that the held bias starts all 16 tails
     at full current, where the bias of 3b0db1d starved them for the first half
     nanosecond after SAE. On the extracted slice SAE's rise also kicked VBN up by
     0.17 V, which raised the tails' current by some 30 % for about a nanosecond.
   - A 0.4 pF hold capacitor on VBN: 0.3024 mA.
   - The SAE driver's kick compensation, 12 fF from its inverted stage into VBN, with the
     diode under a source switch in place of the pass gate: 0.3045 mA. The kick was gone,
     but the replica stayed on until the row replica fell.
   - CLKEN only until SAE rises, since the kick no longer needs the replica, and a smaller
     SAE_IN inverter: 0.2913 mA, with VBN within 2.6 % of its level at the clock's fall
     at every corner run (tt, ss and ff). That level was itself some 10 % under the
     bias's settled level at tt, which the row judged against VBN at the clock's fall did
     not show (attempt 6 on the late-SAE goal), so part of the saving was a starved
     bias. Its two gates then made CLKEN 7 ps late against the 0.2 ns of
     clken_lead at ff_1p32V_m40C, and stronger gates and a lighter CLKEN (the bias's
     switch behind a second inverter) gave the 0.2 ns back.

   A reference run on the design of the third attempt at tt_1p20V_27C, 27 C (the
   bench's deck with reltol 1e-5, gear, 64 CPU-minutes, not committed) read 0.3004 mA and
   1.494 ns, so gear at the project's reltol of 1e-3 reads read current 0.7 % high and
   access 0.5 % slow; trap at 1e-3 read 0.3009 mA and 1.532 ns in 13 CPU-minutes against
   16, and was not adopted then, since it moves the access further from the reference
   (the whole-macro decks took it up later for its CPU time). With the bias held at its
   settled level and the kick compensation cut to 1.14 um (attempt 6 on the late-SAE
   goal), the row stays open with 0.2931 mA in the CI check run of 3b9d64f. The levers left are the bitlines' full swing on the 12
   columns that a read does not sense (a read wordline that ends once the split is
   large, with the latches and precharge still held by the replica) and a tail current
   that grows less from ss to tt.

Write data after the write enable (too small a time step at sf_1p08V_m40C)
   The CI check run of 47b9e50 stopped the macro bench at sf_1p08V_m40C 37.5 ns into the
   run (gear, reltol 1e-3: "Timestep too small"), and the same deck with trap 57.4 ns in,
   so every macro row at that corner had no value. The cause was in the design. A copy of
   the trap run's folder that also saved the bitlines, WEN and DIN0 up to the stop (not
   committed) showed the write of row 3 at 55 ns: DIN0 moved 1.3 ns after the CLK pin,
   0.5 ns after WEN had risen. The write driver first pulled BL0 low for the last write's
   data, then BLB0 for the new data, and with neither bitline precharged again both of the
   cell's nodes sat near 0.2 V, a metastable point where the step size collapsed. Every
   write that changed its data did the same at every corner, only without the stop.

   Two things made DIN late. d_cosim gave every sequencer output one delay, the flow's
   latest at the slow Liberty (0.99 ns), which is the latched levels' path from the
   latches' opening; the flow times the flip-flops' path to DIN at 0.445 ns. And at sf and
   fs, where the row replica is fast while the slow Liberty still times the sequencer, WEN
   rose about 0.79 ns after the CLK pin, level with DIN even at its own delay (scratch runs
   of the macro's first 80 ns at sf and fs, built from the signoff run folder with the new
   netlist, not committed). The macro now gives each role its own delay, DIN the flow's
   clock-to-DIN delay in d_cosim and the latched levels a digital buffer for the rest,
   both checked against the flow by ``make build``, and WEN waits for one long inverter
   (0.6/0.3 um, 0.5 um long) after the replica. DIN then settled 0.28 ns before WEN at
   sf_1p08V_m40C and 0.31 ns at tt_1p20V_27C (``macro`` bench, ``signoff sim``), and the
   new own rows ``din_before_wen`` and ``din_before_wen_cold`` hold it to at least 0.1 ns
   at every corner. The sf run read all 128 bits with no cell disturbed.

   The whole-macro decks stay on trap, which was first taken for this stop. On the design
   of the third read-current attempt at tt_1p20V_27C, 27 C, a reference run of the macro
   deck with gear at reltol 1e-5 read access 1.494 ns and read current 0.3004 mA; gear at
   1e-3 read 1.502 ns and 0.3025 mA, trap at 1e-3 1.532 ns and 0.3009 mA, in 20 % less CPU
   time. Trap's access is the slower, on the safe side of the 3.5 ns limit.

Slice bench's starved bias, attempt 6 on the late-SAE goal
   After attempt 5 the goal read 3.520 ns in the CI check run of 47b9e50. On the same
   design ``slice_read`` took 2.728 ns from wordline to Q with SAE 1 ns late at
   ss_1p08V_125C, and 2.594 ns with SAE at the wordline (``signoff sim`` on e5878d6), where
   the CI run's macro took about 1.8 ns (access 2.590 ns less clock to wordline
   0.777 ns). The bench's bias
   started from 0 V, and its two charge cycles left VBN at 0.546 V against the bias's
   settled 0.626 V (an operating point of the bias alone with CLKEN high), 87 %; each
   read's short CLKEN window then added little. The bench's own figure did not show it,
   since it took VBN at the clock's fall as the settled level and so read 99 %. In a
   scratch run of the macro at the same corner (first 260 ns, not committed) VBN sat at
   0.60 to 0.62 V through the reads, since reset leaves it settled and every read tops it
   up. The bench now starts with CLKEN high, so that its operating point has VBN settled,
   and both ``slice_read`` and ``macro`` judge VBN against a copy of the bias that stays
   enabled and drives no tail (``v(vbn_ref)``). The late read then took 2.452 ns at 125 C
   and 2.111 ns at -40 C (``signoff sim`` of ``slice_read`` at ss_1p08V_125C, extracted
   slice), with VBN at the wordline at 91.7 and 93.8 % of its settled level, and the goal
   reads about 0.79 + 2.45 = 3.24 ns.

   The SAE driver's 12 fF of kick compensation proved too large once the bench's bias was
   right: with it, VBN fell 16 mV as SAE rose at ss, 125 C, because the tails draw their
   channels' charge from VBN as they turn on, which the compensation adds to. The smallest
   MIM capacitor (1.14 um square) in its place leaves VBN level through SAE's rise: the
   late read took 2.324 ns at 125 C and 2.007 ns at -40 C (``signoff sim`` of
   ``slice_read``), so the goal reads 0.788 + 2.324 = 3.112 ns with the macro's clock to
   wordline at ss (0.787 ns at 125 C, 0.788 ns at -40 C, ``macro`` bench).

   The macro's VBN, judged against the bias copy, showed the same: with 12 fF it sat
   10.4 % under the settled level at some read's wordline at tt_1p20V_27C, drifting down
   over the reads, and 7.4 % with the 1.14 um capacitor (``macro`` bench). The first macro
   runs with the bias copy counted its 19 uA in the read current, since it drew on the
   macro's supply; it now runs from a copy of the supply node. The access sweep on that
   design (``make access-sweep`` on 973529d) then showed VBN 12.8 % low at tt, 1.2 V,
   125 C, a point that no row holds but that lies between the signed corners.

   The bias itself lost charge at every CLKEN window. In a deck of the bias alone (not
   committed) VBN fell 6 mV at each window's end at every corner, while a 1 ns window won
   back only 1 to 3 mV: CLKENB turned the replica off one inverter before the diode's
   source switch, and the diode drew VBN down in between. Two changes were run in the
   macro at tt_1p20V_27C and fs_1p08V_125C (scratch copies of the signoff run folders,
   not committed):

   - A second CLKEN window on a read, from SAE's fall until the row replica falls, so
     that the bias takes back what SAE's fall costs: VBN 8.9 % low at tt, 9.0 % at tt,
     125 C and 9.9 % at fs, and slower reads at tt, since each window's end cost more
     than the window won back. With the replica's gate as below it held VBN within 5.4 %
     at tt and 7.5 % at fs, but read current rose to 0.3024 mA, over the locked 0.3 mA.
     Not kept.
   - The replica's gate one inverter after the switch's gate, so that the replica turns
     off after the switch: VBN within 7.5 % at tt and 7.6 % at fs, with read current
     0.2931 mA at tt. Kept. The late read then took 2.230 ns at ss, 125 C and 1.947 ns at
     -40 C (``signoff sim`` of ``slice_read``, VBN at 96 % of its settled level), and the
     goal reads about 0.788 + 2.230 = 3.02 ns; 3.025 ns in the CI check run of 3b9d64f,
     where slice_read runs at reltol 1e-3.

   The stretch row late_sense_delay (2.1 ns) stays missed at 125 C and is met at -40 C:
   the late read is held to the tail current that read current at tt allows.

Stage-1 offset sigma over 10 mV with 30 seeds
   With the bias of revision 2 the model bench's 30 fixed mismatch seeds gave the stage-1
   offset sigma 10.19 mV against the own row's 10 mV (CI check run of 47b9e50), against
   8.86 and 7.39 mV on earlier biases: the seeds draw in netlist order, and the bias has
   other devices, so the pair gets other samples, and a sigma from 30 samples is known to
   about 25 % at 90 % confidence. The bench now takes 60 seeds, which gave 9.489 mV on the
   same design (``signoff sim`` of ``model`` at tt_1p20V_27C), and the planted fault on
   stage 1's pair, which failed its check while the row missed without it, has a row that
   holds again.

CI over its CPU budget of 150 minutes
   The CI check run of 3b9d64f took 170 CPU-minutes, over the 150 that this machine is
   allowed. Two causes were found by timing scratch copies of its run folders on one
   thread (ngspice's ``rusage``, not committed):

   - The bias copy that the macro bench added for its VBN row had no node sets. Newton's
     first pass from the seeded start then failed, and the operating point took dynamic
     gmin stepping at tt_1p20V_27C and fs_1p08V_125C (450 iterations, 87 s of CPU at tt).
     With node sets at the copy's enabled levels it converges in 4 iterations, and the
     tt run printed the same figures to every digit (834 s of CPU against 921 s).
   - ``slice_read``, 46 runs a sign-off, ran gear with Sparse 1.3 and a 50 ps step
     ceiling, 42 s of CPU at tt. Trap with KLU and a 100 ps ceiling takes 21 s at tt, 19 s
     at ss, 24 s at ff and 21 s at sf. Against a reference run (gear, reltol 1e-5, 10 ps
     steps), delay_max_ns reads within 0.4 % at tt_1p20V_27C, ss_1p08V_125C,
     ff_1p32V_m40C and sf_1p08V_m40C (2.2431 against 2.2349 ns at ss), each of the ten
     reads' delays within 1.4 % at tt, 0.8 % at ss and sf and 2.4 % at ff (0.4557 against
     0.4448 ns), on both sides; the old settings read within 1.0 %, all fast. Trap alone
     at 50 ps read within 0.4 % but saved only 5 %; a 150 or 250 ps ceiling saved little
     more and erred by up to 2.5 %.

   Tried and not kept: reltol 2e-3 in the macro deck (18 % less CPU time, but precharge
   release moved from 0.095 to 0.050 ns at tt), ``xtrtol`` of 10 and 14 and ``itl4=30``
   (the same time points and iterations to the count: no rejected step was Newton's).

   After the CI check run of d333860 (158.7 CPU-minutes, with three layout workers on the
   same machine), three smaller savings that leave every figure as it was: the model
   bench's mismatch decks sweep their fine 200 uV grid over 120 mV around the chain's
   balance, found by a 2 mV sweep of the whole 400 mV, in place of the whole span (the
   same offsets to 0.01 uV on seed 1, 21 % less CPU time a seed with KLU), and the model
   bench's SAE timing deck and the decoder bench take KLU (20 % and 15 % less, the same
   figures to every printed digit at tt_1p20V_27C and ss_1p08V_125C, ``signoff sim``).

Bitcell wider than the slice's first pitch
   The slice was redrawn for a column pitch of 3.0 um, the narrow end of what a thin cell
   under logic rules was expected to need. The drawn cell came out 3.59 um wide: with both
   pull-ups side by side, the NWell's spacing to the pull-downs' active (0.31 um each way)
   and the 0.5 um pull-downs fix the width. Stacking the two pull-ups in one column made
   the cell narrower but 1.53 um tall, and over 5 um2 with its well tie. The cell stays at
   3.59 by 1.36 um (4.88 um2), and the slice takes the pitch from two constants at the top
   of its script, which move only the mux and its bitline jogs.

Kick capacitor under the smallest MIM area
   The SAE driver's kick compensation, drawn at its schematic's 1.14 by 1.14 um, failed
   the kit's MIM.f rule (area at least 1.30 um2, against 1.2996). It is now 1.14 by
   1.15 um in the schematic and the drawing, 0.9 % more capacitance.

Held bias kicked low by SAE's fall in the slice drawn at the column pitch
   The CI check run of 88bf1d8, the first with the array, the fixtures and the slice drawn
   at the column pitch, read bias_at_wordline 12.11 % at fs_1p08V_125C against the own
   row's 10 % (8.34 % at tt, 9.75 % at ss, 9.33 % at ff), where the slice as first drawn
   gave 7.48 % at tt. In that run's waveforms at fs, VBN rose 58 mV at SAE's rise, which
   the enabled bias took back, and fell 54 mV at SAE's fall, with the bias off, so the
   next read's short CLKEN window started from a low held level. The kick compensation
   in the SAE driver was then sized up (``macro`` bench at fs_1p08V_125C, ``signoff sim``
   on scratch copies of 88bf1d8, not committed):

   - 1.14 by 1.15 um, the kit's smallest MIM area: 12.11 % (the CI run).
   - 2.2 um square: 8.89 %, 128 bits, access 1.955 ns. Kept. The same run's -40 C
     variant at fs, which no row of the specification runs, stopped 1.06 ns in with
     too small a time step.
   - 3.0 um square: 6.93 % at fs, but the run at tt_1p20V_27C stopped 321 ns in with too
     small a time step, so it was not kept.

Reads after a standby found the held bias gone
   With CLKEN low nothing drove VBN, and the hold capacitor's gate and the diode with its
   open source switch leaked it away. Held with CLKEN low, the bias cell alone floats VBN
   to 0.012 V at tt_1p20V_27C, 0.060 V at ss_1p08V_125C, 0.030 V at ff_1p32V_m40C,
   0.016 V at ff, 1.32 V, 125 C, 0.006 V at fs_1p08V_125C and 0.21 V at sf_1p08V_m40C
   (operating points of the schematic cell, ngspice, not committed), in some 5 to 70 us.
   Every bench started from reset, where CLKEN is high, and ran under a microsecond, so
   none saw it. The ``wake`` bench now starts the whole macro from its standby operating
   point (CLK low, RST_N high, CLKEN low), writes two words and reads them ten times. On
   the old bias at tt (``signoff sim``, scratch run) VBN started at 0.011 V against
   0.668 V, each read's CLKEN window put back 0.06 to 0.19 V (0.029, 0.216, 0.299, 0.367
   and 0.426 V at successive reads), the first four reads left every 1 at 0, and the run
   stopped 68 ns in with too small a time step while Q sat at 0.56 V.

   The fix is a standby keeper in the bias: the replica and the diode scaled down 80
   times, always on, four 0.4 by 13 um PMOS over sixty 0.3 by 0.2 um NMOS in series. It
   holds VBN within 3.1 % of the enabled level at every corner and ff at 125 C (+1.8 % at
   tt, +3.1 % at ss, -40 C, -2.0 % at ff, 125 C) for 0.13 to 0.40 uA. Tried first, on the
   same operating points:

   - Stacks of 0.15 um units for both devices, 8 to 30 high: VBN 1 to 12 % off, spread
     over the corners by the narrow devices' thresholds.
   - NMOS units of 0.4 or 0.6 um length: 11 to 19 % low, since the long units lose the
     main diode's short-channel threshold.
   - Equal units of the main devices, sixteen each: within +1.2 to +2.3 %, but 1.2 to
     2.0 uA, a third of the standby current again.

Read current with every address pin and Q toggling
   Continuous reads that alternate between addresses 0x00 and 0x3F, so that every address
   pin and every Q toggles, drew 0.311 mA at tt_1p20V_27C against the specification's
   0.3 mA (``wake`` bench, keeper in, ``signoff sim``, scratch run), where the
   checkerboard's read pass, one row a cycle, drew 0.2886 mA. A scratch copy of the top
   with an ammeter in each block's supply (not committed) gave the four slices 173 uA, ctrl
   68.5, precharge 27.2, the row decoder 17.2, the column decoder 11.3, the input buffers
   9.7 and the bias 4.1 uA. The slices drew 89 % of their charge while SAE was high, about
   310 uA for the four over 4.7 ns of each 10 ns read, since SAE stayed up until the
   clock's fall. Precharge, which restores every bitline, took only 27 uA, and at tt the
   unselected bitlines reached 0 V 0.35 ns after the wordline's 50 % point and the
   selected one in 0.8 ns, so a pulsed read wordline could save at most some 14 uA and only
   by ending before the selected split reached 0.3 V. It was not tried.

   The SAE driver now ends its pulse 2.4 ns after SAE rises at tt (1.6 to 2.9 ns over the
   corners, at least twice the chain's slowest SAE to Q), through a NAND of its input with
   a delay of three long-NMOS inverters, and the keeper in the output latch holds Q after
   it. CLKEN ends on the SAE driver's input, so the bias does not turn on again when the
   pulse ends with the clock still high. The ``wake`` bench at tt then drew 0.2498 mA
   (``signoff sim`` on the design as committed, the run of ``make wake-nodesets``).

SAE pulse and the whole-macro runs' time step
   The first pulse delay, three inverters whose 0.15 by 3.8 um NMOS drove only the next
   gate, kicked each next node 0.2 to 0.4 V past the rails through the long gates, and
   whole-macro runs stopped with too small a time step, at the pulse's end or in the
   delay's ramp, by trap and by gear alike: the ``macro`` bench at tt, sf, ff and at ss and
   fs at -40 C, and the ``wake`` bench at tt and sf. Three changes made them run through:

   - A 1 by 1 um NMOS gate capacitor on each delay node, with 1.5 um NMOS for the same
     delay: the kicks fell under 50 mV, in a bench of the driver alone.
   - CLKEN ended on the SAE driver's input, since its return at the pulse's end while the
     clock was high turned the bias on in a quiet phase (a ``wake`` run at tt, -40 C that
     had stopped ran through with it).
   - A step ceiling of 0.1 ns in the whole-macro decks that read. With the ceiling of
     1 ns, steps of 0.15 to 0.2 ns ran into the delay's ramp, far from any source's
     breakpoint (``macro`` at ff_1p32V_m40C stopped 306.7 ns in, 1.67 ns after a clock
     rise). With 0.1 ns the ``macro`` bench ran through at tt, ss, ff and fs, and at ss
     and fs at -40 C, with 16 to 18 % more time points.

   From the standby start, trap also stopped in the first write at fs_1p08V_125C with
   ceilings of 1 and 0.2 ns, on the old bias and SAE driver too; with 0.1 ns that run
   went through.

Whole-macro start by gmin stepping with the bias's keeper
   With the bias's standby keeper (a stack of 60 NMOS under four long PMOS) and the SAE
   driver's pulse delay in, every whole-macro run of the CI check run of 8f12a2a and the
   model bench's short macro run began with dynamic gmin stepping again, which took that
   run to 236 CPU-minutes. The keeper's stack nodes and the delay's nodes had no node set,
   in the macro's bias and in the bias copy of the macro and wake decks. In scratch copies
   of that run's decks cut to 0.5 ns (not committed), Newton converged at once only with
   node sets on both keeper stacks and on the pulse delay; the start then took 5.4 s of
   CPU against 54 s at tt, and 5.7 to 7.6 s at ss, ff and fs. ``sram_meas.start`` rewrote
   ``tests/cases/macro_start.spice`` with those nodes from that run's tank log at tt, as
   ``make start-nodesets`` does, and wrote the copy's node sets,
   ``tests/cases/biasref_start.spice``, from its slice_read log at tt, as ``make
   biasref-nodesets`` does.
   The CI check run of aeba536 took 212.5 CPU-minutes and printed the same figures to the
   fourth digit, but for ripple_access (11.02 against 11.12 %), bias_at_wordline (6.669 %
   at fs against 6.700 % at ff), access_ss_cold, clken_lead and din_before_wen (a unit in
   the last digit). The macro, ripple and wake runs at sf_1p08V_m40C and the wake run at
   ss at -40 C still step gmin, about 40 s each: node sets at the sf run's own levels on
   every node that has one did not stop it, so the node that needs one is still to find.
