Design review findings
======================

The plan was reviewed twice before any circuit existed, both times by reading
and hand calculation only. The first-cut macro was then reviewed from its
netlists, decks and waveforms (R8 to R11), and the plan for the corners, the
drawn column and the model from the plan and the sign-off command's rules (R12
to R17). The signed-off first release was reviewed from its netlists, decks,
measurement code and a clean-clone run on a fresh machine (R18 to R24), and
the plan for the second release, the merged and critical-path benches, the
cost budget, the self-timed read and the supply below 1.62 V, by reading and
hand calculation (R25 to R29). The second release and the plan of the third,
the replica bitline, the array rail's decoupling and the sign-off's cost, were
reviewed from the landed design, a clean-clone run and hand calculation (R30 to
R37). The table keeps each finding that held, the fix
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
     - ``access`` at every corner (``wl_off_margin_ns`` at least 0.3 ns),
       and ``macro``, whose inputs change 0.5 ns after the rising edge in
       half of its cycles.
   * - R2
     - A wake with ``clk`` high let latches that came up set raise a WWL for
       more than 5 ns and store a random word.
     - serious
     - A ``ready`` flop on ``vdd`` takes "vddp good" at the first falling edge
       of ``clk`` and holds every enable, the write driver and the ``en`` and
       ``we`` latches cleared until then.
     - ``wake`` at tt, ss and ff, with ``vddp`` from 0, ``clk`` high and
       both latches set by ``.ic`` (``wake_errors``, ``wl_wake_max_v``).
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
     - The model's ``lumped`` deck simulates ``control``, ``decoder``, ``io``
       and the header, and the access time adds clock to ``rd_en``, the
       ``sae`` path and the output latch and driver.
     - ``model`` at all five corners in run H (``model_agreement``), which
       prints each term beside the transistor read.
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
     - ``bist_flow`` in run H: setup and hold slack at the slow and fast
       corners with the macro's setup and hold as output delays, and the
       Icarus bench, whose macro model makes a capture inside the window
       unknown and counts it.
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
     - ``wake`` and ``access``.
   * - C3
     - A clock left running in sleep toggles logic on ``vdd`` and breaks the
       80 nA limit while a bench with a static clock passes.
     - serious
     - ``clk`` meets a NOR gate with ``sleep`` first, on ``vdd``, so no
       other node moves in sleep.
     - ``standby`` with ``clk`` running, averaged over whole clock periods.
   * - R8
     - At ss the ``access`` run stepped 0.5 ns at a time, so ``sae`` rose and
       ``dout0`` crossed half supply inside single steps, and the access
       time and the wordline-off margin were interpolations.
     - serious
     - The ``access`` deck, which now also carries the timing margins, runs
       with a largest step of 50 ps, paced at 0.1 ns from just before each
       rising edge of ``clk`` to 1 ns after it.
     - ``benches/convergence.py`` runs of ``access`` at ss and ff with the
       step halved (``doc/notes/step-convergence.md``).
   * - R9
     - 20 whole-macro runs on the SPARSE solver took 79 minutes of wall time
       and would overrun CI on a 2-core machine.
     - serious
     - KLU for every transient, 16 whole-macro runs (``access`` carries the
       timing margins, ``wake`` the retention read-back), ``macro`` on
       longer steps and a looser tolerance with 80 cycles in place of 96, and
       every whole-macro operating point straight to gmin stepping.
     - The wall and CPU times of the whole sign-off, in the README.
   * - R10
     - The slowest of 256 read stacks and the spread of the unselected
       leakage were never simulated.
     - moderate
     - A column-level ``read`` bench with 30 fixed-seed samples.
     - Rows ``read_discharge`` (ss) and ``read_droop`` (ff).
   * - R11
     - The sense inverter's trip sits near half supply, not above it.
     - moderate
     - The trip is kept near half supply, because a wider pull-up moves it
       by only 11 to 25 mV at ss, and the ``sae`` chain sets the access time.
     - ``access`` prints ``sense_trip_v`` at every corner.
   * - R12
     - The extracted column is flat, so the whole-macro decks' ``.ic`` lines
       on ``xdut.xcolB.xcellW.q`` name nodes that no longer exist.
     - serious
     - ``benches/stimulus.py`` names the cells' nodes as the extracted
       column does (``xcellW_q``) once the column has a layout.
     - ``tests/test_decks.py`` looks up every ``.ic``, ``.nodeset`` and
       ``save`` node in the netlist of the run, extracted column included.
   * - R13
     - A fixed ``-j 6`` gives each run a third of a core on a 2-core machine,
       so wall-time limits stop the runs.
     - serious
     - ``make test`` takes ``-j`` from the core count and the free memory.
       Each bench's ``minutes`` follows its measured CPU time.
     - The whole sign-off with the ``-j`` it used, in the README.
   * - R14
     - A model fault planted in a drawn cell's schematic moves nothing,
       because the column is simulated from its layout.
     - serious
     - A slip in a drawn cell goes into both its schematic and
       ``layout/column.tcl``, or into a block still simulated from its
       schematic.
     - The model's planted fault ``tests/faults/control_sae_tap.patch`` is
       in ``control``, which is simulated from its schematic (run H, check
       ``faults``).
   * - R15
     - Under a header without mismatch the model's spreads of read current
       and leakage come out zero.
     - serious
     - The model's spread decks switch mismatch on after the header with a
       fixed seed.
     - ``tests/test_model.py`` (a zero spread fails the parameter file), and
       the spreads that ``model`` prints at every corner in run H.
   * - R16
     - Every input changed 0.5 ns after the edge, so the 3 ns setup was never
       simulated.
     - moderate
     - In ``macro`` every other cycle's inputs arrive 3 ns before its rising
       edge and change again 0.5 ns after it, so that cycle sees exactly the
       setup and hold of the datasheet. The phase flips between passes, so
       every word is written and read in such a cycle.
     - ``macro`` at every corner (``array_pattern``).
   * - R17
     - A layout fault whose build runs ``make column`` reruns its own
       sign-off.
     - moderate
     - The fault's build runs Magic on ``layout/column.tcl`` and nothing
       else.
     - The ``faults`` check of ``signoff/column.toml``.
   * - R18
     - A clean clone stopped at test collection on a fresh machine, because
       ``.ci/run`` installed only pytest and the datasheet imports Pillow.
     - serious
     - ``.ci/run`` installs matplotlib, which brings Pillow, into the
       ``python3`` that runs the tests, and stops when a module the project
       imports is missing.
     - Run O, on a clean clone after ``python3 -m pip uninstall -y
       matplotlib pillow``.
   * - R19
     - ``energy`` read the same word four times, so the address, ``din``
       and ``dout`` never moved. The worst read drew 4.24 pJ against the
       4 pJ limit.
     - serious
     - ``energy`` judges 0xFFFF at word 10 after 0x0000 at word 5, each
       word-10 read over its own cycle, and prints the repeated read beside
       it. The margin came back in ``control``: a half-scale ``clkd`` copy of
       the enable and wordline path, one long-channel margin stage, and a
       two-stage ``sae`` chain (``doc/notes/read-energy-worst-read.md``).
     - ``energy`` at tt in run O (``read_energy_pj``, with
       ``read_energy_repeat_pj``).
   * - R20
     - After a short sleep with ``vddp`` still up, a wake with ``clk`` low set
       ``ready`` with no clock edge, and the write at the first edge landed.
     - serious
     - The ready flop is clocked by ``clk`` gated low in sleep, so its master
       is shut and cleared through the sleep and takes ``vddp`` good only in
       a high phase of ``clk`` after the wake. The behavioural model sets
       ``ready`` 1.2 ns after the wake, as the circuit, and makes an access
       before ``ready`` unknown.
     - The second wake of ``macro`` in run O (``retention_errors``), met at
       all five corners on 0.5 ns steps (run M's 1 ns steps had read 40 wrong
       bits at ff, jumps of the simulator's solution,
       ``doc/notes/macro-ff-second-wake.md``), the review's own
       case on the whole macro at ss (``doc/notes/ready-flop-short-sleep.md``),
       and the model check of the ``bist`` bench.
   * - R21
     - ``access`` flipped every bit on every read, so a pulse on a repeated
       read was never counted.
     - moderate
     - ``access`` reads word 10 twice in a row as well, and counts ``dout``
       edges on every bit: one where the value changes, none where it
       repeats.
     - ``dout_edges`` at ss in run O, and ``dout_edges_max`` printed at every
       corner.
   * - R22
     - The model's bitline term is 37 % short and its leakage sign wrong,
       hidden under ``t_sae``.
     - moderate
     - The model integrates the discharge over the swing, with the read
       current as a function of both RBL and the wordline's own rise, and the
       unselected leakage adds to it (``doc/notes/model-bitline-term.md``).
     - ``bitline_model`` (``bitline_error_pct``, at most 15 %) at all five
       corners in run P.
   * - R23
     - No bench ran the 40 % or 60 % duty cycle that the pins allow.
     - moderate
     - ``macro`` runs part of its cycles at 40 % duty and part at 60 %.
     - ``array_pattern`` in run O, met at all five corners.
   * - R24
     - ``make corners`` printed neither access time nor read energy.
     - moderate
     - ``make corners`` also runs ``access`` and ``energy`` at the other four
       corners, which the critical path makes cheap.
     - The target's recipe (``make -n corners``). The target itself was not
       run whole in this release.
   * - R25
     - The planned sign-off did not fit its CPU budget.
     - serious
     - The cost is planned per bench and corner, and the whole-macro runs are
       cut to the five of ``macro`` and the two of ``standby``.
     - The wall and CPU time of run O, with each bench's CPU time, in the
       README: 325 CPU-minutes, over the 200 of the budget, the best of three
       recorded attempts (run N at 361, the levers measured after it, and run
       O with ``macro`` at ``trtol=14``), on a machine that runs run M's
       decks 1.3 to 2.3 times as long as in run M (185 CPU-minutes); the
       budget is listed in ``signoff/pending``.
   * - R26
     - One deck cannot hold ``macro``'s tolerances and the wake's wordline
       glitch.
     - serious
     - ``wake`` is a short deck on the critical path at 0.5 ns steps and the
       default tolerance. ``macro`` keeps the logic-level counts, after a run
       at 0.5 ns and the default tolerance showed them unchanged.
     - ``wake`` at tt, ss and ff in run O, and the step-convergence runs of
       ``wake`` and ``macro`` in ``doc/notes/step-convergence.md``. ``macro``
       runs on 0.5 ns steps at the default ``reltol`` (and ``trtol=14``,
       which left every count unchanged at all five corners), since 2 ns steps at
       ``reltol=3e-3`` and 1 ns steps at the default tolerance each flipped
       cells in a step at one corner (``doc/notes/macro-ff-second-wake.md``).
   * - R27
     - Low-voltage corners added to the locked configuration would judge
       locked rows at supplies the specification does not name.
     - serious
     - The low-voltage mode gets a configuration of its own.
     - Not built yet: it follows the self-timed read.
   * - R28
     - At 1.2 V the read misses a word-error probability of 1e-9 whatever
       ``sae`` does.
     - serious
     - The floor is set from the model before any circuit changes.
     - ``make floor`` (the model at ss, 0 C from 1.62 V to 1.1 V), whose table
       is in the README.
   * - R29
     - Nothing closes the output latch under a replica ``sae``.
     - moderate
     - ``sae`` stays the AND of ``clki`` and the replica's detector, and the
       real RWL falls at the fall of ``clk``. ``sense_margin`` took ``sae``
       less RWL and twice the slowest discharge, a rule for a chain sized on
       nominal bitlines; it now holds ``sae`` after the slowest nominal
       ``sout`` of each read, and the mismatch margin is ``replica_margin``.
     - ``bit_errors`` of ``macro`` at all five corners and ``dout_edges`` at
       ss in run P.
   * - R30
     - The array rail's 1 pF of decoupling was a MIM capacitor, a device the
       specification does not allow.
     - serious
     - ``nfet_01v8`` gate capacitance with channel and body on ``vss``,
       120 um2 in fingers of 3 um length.
     - ``tests/test_devices.py`` (every device under ``cells/`` is
       ``nfet_01v8`` or ``pfet_01v8``) and ``macro`` at all five corners in
       run P.
   * - R31
     - The replica's energy share counted ``rblr`` as one bitline, and a
       replica that alone makes 0.2 ns of margin at ff swings several times
       that.
     - serious
     - Two replica cells and 17 fF on ``rblr`` hold the replica at a real
       bitline's rate, and two long-channel inverters after its detector make
       the fixed margin. The charge is paid for by a quarter-scale ``clkd``
       copy, smaller ``dout`` drivers, latch gates and read nands
       (``doc/notes/replica-sizing.md``,
       ``doc/notes/read-energy-replica-levers.md``).
     - ``replica_margin`` at ss and ff and ``read_energy`` at tt in run P.
       The aim of 3.8 pJ stays in ``signoff/pending``.
   * - R32
     - The model's word-error rule failed a replica that reads every word
       right.
     - serious
     - A word is wrong when a bit has not reached ``dout`` 8 ns after the
       clock or a held bitline droops through the trip. The model prints the
       late-bit probability beside it.
     - ``word_errors`` at ss and ff and ``access_tail`` at ss in run P.
   * - R33
     - The decoupling's time constant was judged against the wrong pulse.
     - moderate
     - Fingers of 3 um length, 0.03 ns at ss.
     - The device lengths in ``cells/header.sp``. No bench can see it,
       because the kit's model is quasi-static.
   * - R34
     - The replica's planted fault would move no figure of the model.
     - moderate
     - The slip puts the replica driver's enable on ``wr_en``, so the replica
       never fires on a read, and the fault is aimed at ``word_errors``.
     - Check ``faults`` of ``signoff/pukora.toml`` in run P.
   * - R35
     - The sign-off cannot end on 2 cores within CI's 120 minutes.
     - serious
     - The 200 CPU-minutes stay an aim in ``signoff/pending``. The sign-off
       must end within 75 minutes on 8 cores, and the README states the
       2-core limit.
     - The wall and CPU time of run P in the README.
   * - R36
     - ``benches/stimulus.py`` and ``benches/critical_path.py`` imported each
       other.
     - moderate
     - The array's constants live in ``benches/macro_array.py``, and
       ``stimulus.py`` imports ``critical_path.py``, never the reverse.
     - The unit tests, which import each module on its own.
   * - R37
     - ``macro``'s ``trtol=14`` flipped cells on an interrupted sleep it was
       not chosen on.
     - serious
     - ``macro`` is back at the default ``trtol``. The failing case is the
       ``interrupted_sleep`` deck, run outside CI with its half-step twin.
     - ``make interrupted-sleep`` at all five corners, in the README and
       ``doc/notes/interrupted-sleep.md``.
