Design review findings
======================

The plan was reviewed twice before any circuit existed, both times by reading
and hand calculation only. The table keeps each finding that held, the fix
taken and the testbench or run that now covers it. Severity is as the finding
was rated (serious, moderate). The second review's cases are C1 to C3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.62 V, 0 C the input latches reopened on the fall of ``clk``
       while the WWL was still at 50 %, so the written row saw both bitlines
       high or the next word's data.
     - serious
     - ``clkd`` is a copy of the enable and wordline path with margin stages.
       Latches reopen and precharge starts only when both ``clk`` and
       ``clkd`` are low, and the write driver holds its data until then.
     - ``timing`` at every corner (``wl_off_margin_ns`` at least 0.3 ns),
       and ``macro`` with inputs that change 0.5 ns after each rising edge.
   * - R2
     - A wake with ``clk`` high let latches that came up set raise a WWL for
       more than 5 ns and store a random word.
     - serious
     - A ``ready`` flop on ``vdd`` takes "vddp good" at the first falling edge
       of ``clk`` and holds every enable, the write driver and the ``en`` and
       ``we`` latches cleared until then.
     - ``wake`` at tt, ss and ff with ``vddp`` from 0, ``clk`` high and both
       latches set by ``.ic`` (``wake_errors``, ``wl_wake_max_v``).
   * - R3
     - 80 cycles of the whole macro with sleep and wake overran the 30 minute
       run limit at one corner.
     - serious
     - ``macro`` keeps the pattern cycles only and sets ``minutes``. Sleep and
       wake have benches of their own at three corners.
     - The CPU times of every bench at ss, 1.62 V, 0 C and the wall time of
       the whole run, in the README.
   * - R4
     - The model left out clock to enable, ``sae`` and the output stage, and
       came out 29 % below the block budgets.
     - serious
     - The model's bench is to simulate ``control`` and ``io`` too and add
       those delays.
     - ``model`` at every corner, not built yet (listed in
       ``signoff/pending``).
   * - R5
     - With the output latch open for the whole high phase, ``dout`` pulsed on
       every read that repeated a discharging value.
     - moderate
     - The output latch opens at ``sae``, after the slowest bitline has
       crossed the trip, and closes at the fall of ``clk``.
     - ``access`` (``dout_edges_max`` at most 1, last crossing taken) and
       ``energy`` at tt.
   * - R6
     - A controller launching on the rising edge breaks the macro's 0.5 ns
       hold at the fast corner.
     - moderate
     - The March C- controller launches on the falling edge and its SDC
       states the macro's setup and hold as output delays.
     - ``bist_flow``, not built yet (listed in ``signoff/pending``).
   * - R7
     - The access budget did not add up and left out the sense inverter.
     - moderate
     - The split is 0.4 + 1.2 + 1.5 + 0.3 ns to ``sout``, ``sae`` at 4.6 ns
       and 0.8 ns to ``dout``, 5.4 ns in all.
     - ``access`` at ss prints the crossing times of ``rd_en``, RWL, RBL at
       the trip, ``sout``, ``sae`` and ``dout``.
   * - C1
     - A checkerboard depends only on ``addr[0]``, so crossed RWLs or a
       predecoder that selects four rows read back correctly and
       ``bit_errors`` stays 0.
     - serious
     - ``macro`` writes a different value to every word and reads all 16
       back after the two checkerboards, at every corner.
     - ``macro`` (``bit_errors``).
   * - C2
     - No row failed when contents were lost in sleep or at the wake.
     - serious
     - Binding project rows ``retention``, ``wake_errors``,
       ``wake_wordline``, ``wl_off_margin`` and ``sense_margin`` in
       ``signoff/pukora.toml``.
     - ``retention``, ``wake`` and ``timing``.
   * - C3
     - A clock left running in sleep toggles logic on ``vdd`` and breaks the
       80 nA limit while a bench with a static clock passes.
     - serious
     - ``clk`` meets a NOR gate with ``sleep`` first, on ``vdd``, so no
       other node moves in sleep.
     - ``standby`` with ``clk`` running, averaged over whole clock periods.
