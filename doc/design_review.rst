Design review record
====================

The plan of sram64x4 was reviewed before any circuit was drawn, by reading only. Each
finding below has its failing case, its severity, the fix that went into the design and
the bench or run that now covers it. A second round of cases, also found by reading the
plan, follows in its own table. The first cut as landed, revision 2 of the plan, and the
design as built through the model, logic and flow were reviewed the same way, each in a
section of its own. Where the cover is still to come, the row says which step of the work
will bring it.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Everything switched on the clock fall at once, so the column moved while SAE was
       still high and a write pulled the next column's bitline under the old wordline.
     - high
     - Address and write enable are taken at the clock rise by latches that pass them only
       while CLK and the far-end row replica are low, so row and column move only once
       every wordline is off and SAE has fallen. Data are registered on the rise. On the
       fall, ``ctrl`` lowers SAE and WEN, holds the wordline until both are low, and holds
       precharge off until the far-end row replica is low.
     - ``macro`` bench: column-changing reads with opposite data in the neighbour columns,
       and ``cells_disturbed`` over every cell of the array. ``pins`` bench: the address
       changes 0.1 ns after a write's clock fall, then another row is read (own row
       ``pins_disturb``).
   * - R2
     - The 16 test addresses sat on one checkerboard colour, so Q never changed and a read
       that never fired scored as correct.
     - high
     - Column group CA = floor(r/4), read order 0,1,2,3,5,4,7,6,8,9,10,11,13,12,15,14; the
       second pass reads in the reverse order so that Q changes at the pass boundary too.
     - ``macro`` bench: a read bit whose Q does not change counts as wrong
       (``reads_unchanged``); access is timed on both edges.
   * - R3
     - One stage cell for all three stages with SAE on the tail gate: tail current followed
       the input common mode.
     - high
     - Tail current sources mirrored from ``bias``, gated by a separate SAE switch; stage 1
       sized for inputs at VDD, stages 2 and 3 for the previous output.
     - ``stage`` bench at each stage's real input common mode; own rows ``stage1_gain`` to
       ``stage3_gain``, ``stage_headroom`` and ``stage_tail_slow``.
   * - R4
     - Stage headroom budgeted at 1.08 V DC only; ss at -40 C was in no row.
     - high
     - Headroom budgeted at 0.95 V on the pin; the locked rows checkerboard, access and
       sense timing also run at ss and -40 C.
     - Own row ``stage_headroom_low_supply`` (``stage`` bench at 0.95 V at ss, sf and fs,
       -40 C and 125 C); locked rows ``checkerboard_ss_cold``, ``access_ss_cold`` and
       ``sense_timing_ss_cold``.
   * - R5
     - Latch hysteresis set above the output-referred offset, so data could never flip it,
       and the first Q crossing reported a glitch as access.
     - high
     - Hysteresis sized for what it must reject with SAE low; a read is judged on Q at the
       end of its cycle and timed at the last 50% crossing toward the right value.
     - ``slice_read`` bench: early-SAE reads at 0 and 0.25 ns after the wordline.
   * - R6
     - Row decoder had an odd number of inversions.
     - high
     - NAND2 predecode, NOR3 with WLEN_B, two-inverter driver.
     - ``decoder`` bench: own rows ``decoder_one_hot``, ``decoder_glitch``,
       ``decoder_delay``, ``decoder_rise`` and ``column_select``.
   * - R7
     - Access budget too thin.
     - high
     - Re-budgeted to 3.0 ns at ss with explicit SAE lag.
     - Rows ``access`` and ``access_ss_cold`` on the ``macro`` bench.
   * - R8
     - Read current under-counted.
     - medium
     - Ordering of R1 removes the precharge overlap; latch without crowbar. With the
       routed sequencer's measured input loads the row read 0.3075 mA; the sequencer's
       clock pin then got one root buffer, the row replica a half width, and the bias
       one replica load's current (doc/failures.rst). Since revision 2 precharge lets go
       on the wordline's own gated edge (W1), and the bias holds VBN between reads.
     - Row ``read_current`` on the ``macro`` bench: 0.2948 mA in the CI run of ca2dfc5,
       0.2931 mA after revision 2; own row ``read_current_margin`` (at most
       0.285 mA).
   * - R9
     - Power-up state undefined, so cells and latches could start near VDD/2.
     - high
     - Seeded pseudo-random ``.ic`` on every cell and latch node.
     - ``macro`` and ``ripple`` benches fail when any storage node starts within 0.3 V of
       VDD/2 (``start_margin_v``).
   * - R10
     - CI time of the macro and ripple runs.
     - medium
     - The ripple bench starts from ``.ic`` and reads 32 cycles; each bench's CPU time is
       measured and kept in the README.
     - The CPU time table in the README.
   * - R11
     - Undamped decap resonated on the ripple.
     - medium
     - Series R-C decap from kit devices.
     - ``ripple`` bench; ``tank`` bench (own rows tank_q, read_droop, decap_leak).
   * - R12
     - Glitches hidden by RTL in d_cosim.
     - medium
     - The enables that time the array are clock gates on transistors in ``ctrl``, each
       the clock ANDed with a level that the sequencer changes only while CLK and the
       row replica are low (W2). A reset only lowers a level, which ends an access.
     - ``logic`` bench, glitch testbench (``tb/sram_seq_glitch_tb.sv``): the routed
       netlist on the kit's cell models with the flow's SDF at the slow and at the fast
       Liberty, 2000 random cycles with the pins moving at the hold limit, after the clock
       fall and at the setup limit. The access, read and write levels may move once in a
       low phase and never while CLK or the replica is high. In the first cut an SAE made
       as CLK AND a flop, run through the flow by hand once, gave 495 second moves in a
       half cycle. The whole-macro decks run the routed netlist at zero delay with the
       flow's latest output delay in d_cosim, since the SDF in d_cosim voided the runs
       (``doc/failures.rst``). The gates in ``ctrl`` are covered by ``wl_glitch`` and
       ``pins_wl_glitch``.

Second round
------------

A second reading of the plan against the specification gave three more cases. Each was
run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The main figure must hold when sense enable fires late, but the macro bench only
       fires SAE from ``ctrl``, 0 to 0.2 ns after the wordline, and ``slice_read`` only
       counts correct reads. At ss the clock-to-wordline delay plus the slice's delay with
       SAE 1 ns late can exceed 3.5 ns while every row passes.
     - high
     - The first attempts cut the wordline enable delay in ``ctrl`` from four gates to
       none and doubled the input buffers. The sum fell only from 3.556 to 3.553 ns, since
       the wordline then waited on the predecoders. Revision 2 fires the wordline from the
       clock edge through a clock gate in ``ctrl`` (W1 to W3, X1).
     - Own rows ``clk_to_wl`` and ``clk_to_wl_cold`` (macro, at most 1.0 ns) and
       ``late_sense_delay`` (slice_read) at ss, -40 C and 125 C, and the goal
       ``late_sae_access_ns`` (their sum, at most 3.5 ns): 3.025 ns.
   * - S2
     - WEN rose with the sequencer's edge, before the column select and data settled, so
       the write driver could pull a bitline of the column accessed before and an
       unselected cell of the written row could flip. The macro bench reads only one
       column group per row, so the corruption was never read.
     - high
     - ``ctrl`` raises WEN only once the far-end row replica is high, after the column
       select has settled at every corner run (tt, ss, ff on the control bench).
     - Own row ``write_disturb``: the macro bench compares every cell of the array at the
       end of the run with its start or its last write (``cells_disturbed``).
   * - S3
     - A reset falling late in a read with CLK high could clear the row address at once
       while the wordline enable was still on, so wordline 0 rose onto discharged
       bitlines and row 0 took another row's data.
     - high
     - Reset clears the row and column latches only while they are open, with CLK and the
       row replica low, and DIN at the next clock rise, so the row holds while a wordline
       may still be high. RST_N acts at once only on the access level, and ``ctrl`` keeps
       its order (SAE and WEN, then the wordline, then precharge).
     - Own rows ``reset_reads`` and ``reset_disturb`` on the ``reset`` bench: reset falls
       3.5 ns into a read of row 9 and into a write to row 9, with row 0 holding the
       opposite data, and every cell outside the aborted write is compared at the end.

Review of the first cut
-----------------------

The first cut as it landed was read once more, with its sign-off run and the waveforms of
a slow, cold slice read. Each finding below is covered by a row or a run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With SAE 1 ns after the wordline at ss, -40 C, SAE to Q took 1.13 ns, 0.6 ns of it
       in the latch, and clock to wordline plus wordline to Q was 3.553 ns against 3.5.
       The stage and latch nodes carried no wire estimate.
     - high
     - Third attempt on the read path, recorded in ``doc/failures.rst``: a comparator
       latch in place of the set and hold-release latch cut SAE to Q to about 0.6 ns at
       ss, -40 C on the schematic with a full stage tail in the latch; the final tail is a
       third of that, and the extracted slice then read 2.24 ns wordline to Q with SAE 1
       ns late. The stage and latch nodes have a wire budget for the drawn slice.
     - Goal ``late_sae_access_ns`` (own rows ``clk_to_wl`` and ``late_sense_delay`` at
       ss, both temperatures); locked rows ``access`` and ``access_ss_cold`` on the
       macro with the slice extracted.
   * - V2
     - The first latch tripped 0.32 V below the stage-3 common mode, with a hysteresis of
       53 to 58% of the stage-3 swing at ss and sf, -40 C.
     - high
     - ``outlatch`` compares the two stage-3 outputs in two 5T comparators whose 2:1
       mirrors set a dead band of 40 to 70 mV about the balance point. SAE low parks both
       comparators, and a keeper holds Q.
     - Own rows ``latch_hysteresis`` (at most 40% of the swing, every corner),
       ``latch_hysteresis_low_supply`` (0.95 V on the pin) and ``latch_hysteresis_floor``
       (at least 20 mV), on the ``stage`` bench.
   * - V3
     - No bench saw a wrong-way trip with SAE early, because every read changed Q.
     - medium
     - ``slice_read`` ends with a 0 after a 0 and a 1 after a 1, each with SAE at the
       wordline rise, judged on the final value, and prints Q's largest wrong-way move.
     - Own rows ``same_reads``, ``same_reads_ss_cold`` and ``same_reads_mismatch``
       (30 samples); ``q_wrong_way_mv`` is printed. The 30-sample runs at ss and sf,
       -40 C are in the crossings table.
   * - V4
     - ``slice_read`` enabled the bias 1.3 ns before its wordline, while the macro
       enables it 0.2 to 0.7 ns before.
     - medium
     - ``slice_read`` raises CLKEN 40 ps before its wordline driver input, no earlier
       than the macro does at its fastest corner. Since revision 2 the bias holds VBN
       between reads on the tails' gates and a 0.4 pF hold capacitor, and reset charges
       it, so a read in the macro finds the tails biased whatever
       CLKEN's lead. ``slice_read`` starts with CLKEN high, at the bias's settled level.
     - Own rows ``clken_lead`` and ``clken_lead_cold`` (macro, at least 0.2 ns),
       ``slice_clken_lead`` (slice_read, at most 0.2 ns), and ``bias_at_wordline`` and
       ``bias_at_wordline_cold`` (macro, VBN at each read's wordline within 10 % of the
       bias's settled level, from a copy kept enabled: 7.481 %,
       4.189 %); ``vbn_at_wl_pct`` is printed.
   * - V5
     - The decoder bench dropped WLEN_B 0.78 ns after the predecode had settled, so it
       could not see the race that ``ctrl`` ran in the macro, and no row read the
       unselected wordlines of the macro.
     - medium
     - The decoder bench sweeps WLEN_B from 0.2 ns before to 0.2 ns after the predecode
       settles. It showed that an enable 0.1 ns early (ff) raises the old row, while the
       macro's WLEN_B fell 41 to 91 ps early. ``ctrl`` then delayed WLEN_B by an inverter
       pair. Since revision 2 WLEN_B falls from the clock edge, long after the predecode
       has settled in the low phase, because the row latches pass the address only while
       CLK is low.
     - Own rows ``wl_glitch`` (macro, at most 100 mV), ``wlen_after_predecode`` and
       ``wlen_after_predecode_cold`` (macro); ``settle_lead_ns`` of the ``pins`` bench
       (the levels ahead of WLEN_B with the pins at the setup limit); the decoder rows on
       the passes at or after the settling. The early passes are printed as
       ``wl_glitch_early_mv`` and ``wl_delay_early_ns``, and they miss, as listed in the
       README.
   * - V6
     - 151 core-minutes of CI on an idle machine and 228 under load, against 180 for a
       2-core machine inside CI's 120 minutes.
     - medium
     - The reset bench runs at the slow and the fast corner only. Each bench's CPU time
       is measured and kept in the README.
     - The CPU table in the README: 155 core-minutes in the CI run of ca2dfc5 and 158 in
       that of 3b0db1d, against 180; 188 and 170 in the runs of 200b114 and 7ebd52b.

Review of revision 2
--------------------

Revision 2 of the plan, which fires the wordline from the clock edge and draws the rest
of the macro, was read against the specification with the netlists of the time for
reference. Nothing was simulated, and the plan was fixed before the circuits changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Only the wordline enable moved to the clock edge. Precharge release and CLKEN
       stayed sequencer outputs behind its d_cosim delay of 0.75 ns, so at ss the selected
       row would fight precharge for about 0.3 ns (6 to 13 uA of read current at tt
       against a margin of 5 uA), and with SAE at the wordline the tails would start
       without current.
     - high
     - One clock gate in ``ctrl``, the clock ANDed with the access level, lowers WLEN_B
       and releases precharge from the same edge, three stages to precharge against five
       to the wordline, so precharge is off before any wordline reaches 10 %. CLKEN is
       the clock on a read until SAE rises, and on through reset. The bias holds VBN
       between reads on the tails' gates and a 0.4 pF hold capacitor, with its diode
       under a source switch, so a read finds the tails biased, and reset charges it.
     - Own rows ``precharge_release`` and ``precharge_release_cold`` (macro, PRE_N above
       VDD - 0.3 V before the accessed wordline reaches 10 %, every access:
       0.05353 ns, 0.1683 ns),
       ``bias_at_wordline`` and ``bias_at_wordline_cold`` (7.481 %,
       4.189 %), ``read_current`` and ``read_current_margin``
       (0.2931 mA).
   * - W2
     - The sequencer's precharge, sense, bias and write enables were all flip-flop and
       XOR outputs, so moving the wordline enable alone left them about 0.23 ns short of
       their 0.55 ns budget in the flow.
     - medium-high
     - The sequencer makes no enable. It latches A and WE while CLK and the row replica
       are low, registers D on the rise, and presents the row, the column and the access,
       read and write levels, which settle in the low phase, and DIN, its only output that
       moves after the rise. The SDC holds each output to its role: a latched level within
       1.0 ns of a pin change and of the replica's fall, DIN within 0.55 ns of the rise,
       and the pins' earliest change 0.18 ns after the rise at the sequencer.
     - Locked rows ``flow_setup`` and ``flow_hold`` (flow bench: 0.0775 ns,
       0.074 ns); the logic bench's glitch testbench and reset test on the
       latched sequencer (0 failures).
   * - W3
     - The sequencer in d_cosim has one delay for every output, so a clock gate inside it
       would put about 0.75 ns on the wordline (1.55 ns against the 1.0 ns row), setup in
       simulation came to 1.25 ns against a budget of 1.0 ns, and Icarus closes a latch at
       the bridge's edge. A hold failure of the drawn latch, which closes about 0.35 ns
       after the CLK pin, would fire the old row and then the new one.
     - high
     - The clock gates that time the array are transistors in ``ctrl``, and no edge that
       reaches the array passes through the sequencer. Setup is stated at 1.5 ns and comes
       from the ``pins`` bench on the transistor macro, with A, WE and D changing exactly
       1.5 ns before the clock rise of every access but one at ss and ff. Hold is stated
       at 0.3 ns and comes from the flow's timing of the routed latches and flip-flops
       plus 0.12 ns for the clock's input buffer. At the slow Liberty A needs 0.225 ns, WE
       0.218 ns, D 0.126 ns and RST_N 0.226 ns, and at the fast Liberty 0.160, 0.156,
       0.121 and 0.157 ns. d_cosim now gives each output its role's delay, the write data
       the flow's clock-to-DIN delay and the latched levels the latch opening's, since the
       one delay put DIN after WEN and stopped the sf run (doc/failures.rst), and WEN
       waits one long inverter after the replica.
     - Own rows ``din_before_wen`` and ``din_before_wen_cold`` (macro, DIN settled at
       least 0.1 ns before WEN rises, every corner: 0.1837 ns, 0.4899 ns);
       own rows ``clk_to_wl`` and ``clk_to_wl_cold`` (macro, at most 1.0 ns:
       0.786 ns, 0.7873 ns); ``pins_reads``, ``pins_disturb``,
       ``pins_wl_glitch`` and ``pins_setup`` (pins bench at ss and ff: 16
       of 16 bits, 0 cells disturbed, 5.463 mV, setup
       1.5 ns); ``pin_hold`` (flow, at most 0.3 ns: 0.226 ns in ``signoff
       sim`` of ``flow`` on d232f4b, 0.226 ns in the CI run).
   * - W4
     - The butterfly forces one storage node and reads the other, but a drawn bitcell's
       ports are BL, BLB, WL, VDD and VSS, so the extracted cell has no node to force.
     - medium
     - The drawn bitcell (``layout/bitcell.py``) has Q and QB as labelled pins, and the
       schematic cell has them as ports, left on nets of their own at array level. The
       snm bench forces one port through 1 milliohm and reads the other, on the extracted
       cell in ``signoff/bitcell.toml``.
     - Locked row ``read_snm_drawn`` (30 samples at tt) and own row
       ``read_snm_drawn_corners`` (30 samples at every corner) in
       ``signoff/bitcell.toml``, 226.4 mV at tt and 153.0 mV at fs_1p08V_125C in the CI check run of 40e0eb7; ``tests/test_snm.py`` fails on a
       swapped node, a missing vector and a node that nothing drives.

Review of the design as built through the model, logic and flow
-----------------------------------------------------------------

The design as built through the model, logic and flow (commit ed73480) was read once
more, with a clean-clone CI run, a fresh-clone ``make macro``, the slow slice read's
waveforms, the model's offset-yield record against the slice bench's delays, and a
whole-macro run at ss with sense enable held back in a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss_1p08V_125C with SAE 0.97 to 1.03 ns after the wordline, the whole macro
       read 128 of 128 bits in 3.644 ns (3.465 ns at -40 C), and the sum of the two
       benches for SAE 1.0 ns late was 3.741 ns, of which clock to wordline was 1.726 ns.
     - high
     - The front end of revision 2 (W1 to W3): the wordline fires from a clock gate in
       ``ctrl``, with clock to wordline held to 1.0 ns at ss. The next step draws the
       slice within its node budget.
     - Own rows ``clk_to_wl`` and ``clk_to_wl_cold`` (0.786 ns,
       0.7873 ns), the goal ``late_sae_access_ns``
       (3.025 ns), and the locked rows ``access`` and
       ``access_ss_cold`` (2.526 ns, 2.111 ns).
   * - X2
     - ``make macro`` in a fresh clone stopped at the missing layout of the slice, and
       after ``make layout`` it ran about 40 CPU-minutes, printing nothing until the end.
     - high
     - ``make macro`` and ``make bench`` depend on ``make layout``, so they draw the slice
       first, and ``make macro`` says before it starts that it runs two whole-macro runs
       of about 15 to 20 CPU-minutes each. The README says how long the main command
       takes.
     - The dependencies of ``macro`` and ``bench`` in the Makefile.
   * - X3
     - At tt the extracted slice took 1.15 ns from wordline to Q with SAE at the
       wordline, since the chain waited on VBN for about 1 ns after CLKEN, while the
       model, with a settled bias, gave 0.47 ns. Its offset-yield delays were off by a
       factor of two at early SAE.
     - medium
     - The bias holds VBN between reads (W1), so a read starts with its tails biased and
       no bias start lies on the access path. The model bench reads the extracted slice
       with its fixtures and the model at the five SAE timings, with CLKEN and precharge
       at the short macro run's leads, and compares their wordline-to-Q delays.
     - Own row ``sae_timing_agreement`` (model bench at tt, at most 10 %:
       5.094 %); ``bias_at_wordline`` and ``bias_at_wordline_cold``
       (7.481 %, 4.189 %).
   * - X4
     - An open row of the pending list was labelled 'tool:', while the sign-off tool
       itself reported that the slice bench's fixtures had no layout yet, a part not
       built.
     - low
     - The pending row of ``slice_sense_timing`` was worded as a part not built, and the
       fixtures (bitcell, wordline driver, precharge, bias and SAE driver) are now drawn,
       so the row has left ``signoff/pending``.
     - Locked row ``slice_sense_timing`` on the slice configuration, every cell of its
       bench extracted: 10 of 10 reads at every corner in the CI check run of 40e0eb7, which ended SIGNOFF PASS on that configuration.
   * - X5
     - 203 CPU-minutes on a slower machine for the commit that took 158 on another,
       past the budget of 180 and about 105 minutes on two cores.
     - medium
     - CI has a budget of 150 CPU-minutes on the developers' machine, and new cases come
       as short benches: the ``pins`` bench runs nine cycles at two corners.
     - The CPU table in the README: 169 CPU-minutes in the CI check run of 40e0eb7, with
       the drawn bitcell's configuration added, against 150; missed (see the README).

Findings on the design in use
-----------------------------

Two cases that the benches had not run were found on the design of 40e0eb7 and mended
(``doc/failures.rst``), and one on the documents of 8f12a2a.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - After a standby or a run of writes of some 5 to 70 us, VBN had leaked to
       0.01 to 0.2 V and the first reads returned wrong bits.
     - high
     - A standby keeper in the bias holds VBN within 3.1 %.
     - ``wake_reads``, ``wake_access``: 40 of 40, 2.253 ns (CI check run of 7f6edcc).
   * - Y2
     - Reads toggling every address pin and Q drew 0.311 mA at tt.
     - medium
     - SAE ends its pulse 2.4 ns after rising at tt.
     - ``read_current_toggling``: 0.2498 mA (CI check run of 7f6edcc).
   * - Y3
     - 10 ps steps lost pin changes at ss; ripple growth stood under 100 MHz.
     - low
     - Documents name 0.1 ns as finest ceiling, and the ripple clock.
     - Simulator and ripple rows; 10 ps case and locked ripple not rerun.
