Design review record
====================

The plan of sram64x4 was reviewed before any circuit was drawn, by reading only. Each
finding below has its failing case, its severity, the fix that went into the design and
the bench or run that now covers it. A second round of cases, also found by reading the
plan, follows in its own table. Where the cover is still to come, the row says which step
of the work will bring it.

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
     - Address, write enable and data are registered on the clock rise. On the fall,
       ``ctrl`` lowers SAE and WEN, holds the wordline until both are low, and holds
       precharge off until the far-end row replica is low.
     - ``macro`` bench: column-changing reads with opposite data in the neighbour columns,
       and ``cells_disturbed`` over every cell of the array.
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
       clock pin now drives one root buffer, the row replica is half width, and the
       bias draws one replica load's current after a short start (doc/failures.rst).
     - Row ``read_current`` on the ``macro`` bench: 0.2948 mA in the CI run of ca2dfc5.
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
     - Each sequencer output changes on one edge of one flop (XOR of a rise flop and a
       fall flop that copies it).
     - ``logic`` bench, glitch testbench (``tb/sram_seq_glitch_tb.sv``): the routed netlist
       on the kit's cell models with the flow's SDF at the slow and at the fast Liberty, 2000
       random cycles, no output moving twice in a half cycle; an SAE made as CLK AND a flop,
       run through the flow by hand once, gave 495 such moves. The whole-macro decks run the
       routed netlist at zero delay with the flow's clock-to-output delay in d_cosim, since
       the SDF in d_cosim voided the runs (``doc/failures.rst``).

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
     - Still open and listed in ``signoff/pending``. The wordline enable delay in ``ctrl``
       was cut from four gates to none and the input buffers were doubled. The sum fell
       only from 3.556 to 3.553 ns, since the wordline now waits on the predecoders.
     - Own rows ``clk_to_wl`` (macro) and ``late_sense_delay`` (slice_read) at ss, -40 C
       and 125 C, and the goal ``late_sae_access_ns`` (their sum, at most 3.5 ns).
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
     - The sequencer resets RA, CA and DIN synchronously, so they hold until the next
       clock rise. RST_N acts at once only on the enables, and ``ctrl`` keeps its order
       (SAE and WEN, then the wordline, then precharge).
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
       third of that, and the extracted slice reads 2.24 ns wordline to Q with SAE 1 ns late. The stage and latch nodes have a wire budget for the drawn slice.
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
       than the macro does at its fastest corner.
     - Own rows ``clken_lead`` and ``clken_lead_cold`` (macro, at least 0.2 ns) and
       ``slice_clken_lead`` (slice_read, at most 0.2 ns); ``vbn_at_wl_pct`` is printed.
   * - V5
     - The decoder bench dropped WLEN_B 0.78 ns after the predecode had settled, so it
       could not see the race that ``ctrl`` ran in the macro, and no row read the
       unselected wordlines of the macro.
     - medium
     - The decoder bench sweeps WLEN_B from 0.2 ns before to 0.2 ns after the predecode
       settles. It showed that an enable 0.1 ns early (ff) raises the old row, while the
       macro's WLEN_B fell 41 to 91 ps early. ``ctrl`` now delays WLEN_B by an inverter
       pair, so it falls after the predecode.
     - Own rows ``wl_glitch`` (macro, at most 100 mV), ``wlen_after_predecode`` and
       ``wlen_after_predecode_cold`` (macro); the decoder rows on the passes at or after
       the settling. The early passes are printed as ``wl_glitch_early_mv`` and
       ``wl_delay_early_ns``, and they miss, as listed in the README.
   * - V6
     - 151 core-minutes of CI on an idle machine and 228 under load, against 180 for a
       2-core machine inside CI's 120 minutes.
     - medium
     - The reset bench runs at the slow and the fast corner only. Each bench's CPU time
       is measured and kept in the README.
     - The CPU table in the README: 155 core-minutes in the CI run of ca2dfc5 and 158 in
       that of 3b0db1d, against 180; 188 and 170 in the runs of 200b114 and 7ebd52b.
