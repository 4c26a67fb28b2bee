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
   ngspice's default ``reltol`` with a 1 ns step ceiling. The ``.ic`` cost stays, since
   the seeded start is a requirement (R9).
