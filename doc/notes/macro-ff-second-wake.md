# Wrong words after the second wake at ff

## What failed

On the second release's `control` (read timing chains cut for energy, the
`vddp` detector gated by `sleep` and the ready flop clocked by `clk` gated
low in sleep), `macro` at ff_1v98_70c read wrong words after its second
wake, the one with `clk` low after a short sleep:

| run (commit) | `macro` settings | result |
|---|---|---|
| K (f384613) | gear, `reltol=3e-3`, 2 ns | 33 wrong bits at fs, ff right |
| L (e6566b3) | gear, default tolerance, 2 ns | 56 wrong bits at ff: words 7, 9 and 11 read 0xFFFF, word 6 0x5555 and word 13 0xAAAA |
| M (282c6b6) | gear, default tolerance, 1 ns | 40 wrong bits at ff: words 6, 7, 9, 11 and 13 read 0xFFFF |

tt, ss and sf read every word right in all three runs.

## What the runs of this investigation showed

Each run below is one `signoff sim signoff/pukora.toml macro` in a clone of
its own, or ngspice on a copy of such a run's deck (`build/`, not
committed), with up to eight runs side by side.

- **The runs are deterministic.** Run M's deck at ff, through `signoff sim`
  on commit e9cb2fa (the netlist of run M), read the same 40 wrong bits.
- **Saved nodes do not change the solution.** A copy of a failing deck cut to
  300 ns, once as it was and once saving 258 more nodes (every storage node
  and wordline), took the same 904 time points and gave the same values.
  (An earlier copy that read run M's words right must have differed in more
  than its saves.)
- **It is not the linear solver.** The same cut with Sparse 1.3 in place of
  KLU took the same 904 time points and failed at the same step: the two
  runs' `vdda` agreed within 1 uV up to it, and it took `vdda` to 1.546 V
  with KLU and to 1.549 V with Sparse.
- **What a failing step looks like.** In the cut (fs, 2 ns, `reltol=3e-3`, a
  1 Tohm shunt on every node), one 0.396 ns step from 127.430 to 127.827 ns,
  2.7 ns after the clock edge of the read of word 2 and with RWL2 falling,
  took `vdda` from 1.961 to 1.546 V and moved 174 of the 256 storage nodes by
  more than 0.3 V. In a copy of the ff run with the rail decoupling below
  and on 1 ns steps, cut to 2250 ns, one 0.249 ns step from 2106.220 to
  2106.469 ns, during the read of word 4 with RWL4 high, no write wordline
  above 0.02 V and `sae` still low, took every stored 1 of rows 1, 4 and 7
  from 1.97 to 0.11 V and those of row 9 to 0.73 V, from which they
  recovered. Word 7, read later, returned 0x0000. A row of cells whose write
  pair is off cannot change in 0.25 ns, and no single wordline or decoder
  line selects rows 1, 4, 7 and 9 together, so the circuit does not do
  this: each is a second solution of the step's implicit equations, which
  the step control accepted.
- **What stops it in the cut.** The failing fs cut read every word right with
  any of: 2 pF from `vdda` to ground (914 time points, against 904),
  `trtol=1` (1,823), or a pacing corner every 0.1 ns from 0.1 ns before to
  6 ns after each rising edge (3,118).

Whole runs of `macro`, at the corners run:

| setting | rail decoupling | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| gear, default tolerance, 1 ns (run M) | none | 0 | 0 | 40 | 0 | 0 |
| the same with a 1 Tohm shunt on every node | none | | | not done in 40 min | | |
| the same with Sparse 1.3 | none | | | not done in 40 min | | |
| gear, `reltol=3e-3`, 2 ns, 1 Tohm shunt | none | | | 0 | | 69 |
| gear, `reltol=3e-3`, 2 ns | 1 pF | 0 | 0 | 0 | 16 | 3 |
| gear, default tolerance, 1 ns | 1 pF | 0 | 0 | 24 | 0 | 0 |
| the same with a 1 Tohm shunt on every node | 1 pF | | | 8 | | |
| gear, default tolerance, 0.5 ns | 1 pF | | 0 | 0 | | |

The table counts wrong bits. The sf failure on `reltol=3e-3` read words 13
and 15 as 0x0000 after the second wake, and the fs one three bits of word 2
after the first.

## Fix

- The array rail gets 1 pF of MIM decoupling, with the `vret` switch widened
  to 4 um so that the rail still settles on `vret` within the sleep
  (`doc/notes/array-rail-decoupling.md`). It cuts the rail's droop in a
  write by a third, but alone it did not stop the jumps at ff.
- `macro` integrates by gear at the default tolerance on steps of at most
  0.5 ns. At ss that took 13,423 time points against 11,761 on 1 ns steps,
  14 % more, with every count and both rail figures the same.

Run N, the whole CI run of commit 695b998, read every word right at all five
corners (README, section Results), on 13,132 to 13,544 time points a corner.
