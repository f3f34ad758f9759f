# Wrong words after the second wake at ff

## What fails

On the second release's `control` (read timing chains cut for energy, the
`vddp` detector gated by `sleep` and the ready flop clocked by `clk` gated
low in sleep), `macro` at ff_1v98_70c reads wrong words after its second
wake, the one with `clk` low after a short sleep:

| run | `macro` settings | result at ff |
|---|---|---|
| K (commit f384613) | gear, `reltol=3e-3`, 2 ns | every word right (fs read 33 wrong bits instead) |
| L (commit e6566b3) | gear, default tolerance, 2 ns | 56 wrong bits: words 7, 9 and 11 read 0xFFFF, word 6 0x5555 and word 13 0xAAAA |
| M (commit 282c6b6) | gear, default tolerance, 1 ns | 40 wrong bits: words 6, 7, 9, 11 and 13 read 0xFFFF |

The words read after the first wake, and every pattern read before the
sleep, are right at every corner in runs L and M, and tt, ss, sf and fs read
every word right in both. The same stimulus on the first release's read
timing chains and ready flop (folders `build/sim/macro3_CORNER` of the
merged deck, gear at `reltol=3e-3`) read every word right at all five
corners.

0xFFFF is what a read returns when two rows of opposite checkerboard parity
discharge the bitlines together, and also what the ignored write (ones to
word 3, at the first edge after the wake) would leave in a row it reached.

## What the copies showed

Three copies of run M's own deck at ff (ngspice on that run's netlist, from
time 0, with every cell of columns 0 and 1, every wordline and the
periphery's nodes saved; build/exp, not committed) gave:

| copy | `control` | cells of columns 0 and 1 that changed outside a write to their row | wrong bits on `dout0` and `dout1` |
|---|---|---|---|
| as run M | this release's | none | none |
| the first release's `vddp` detector | otherwise this release's | rows 4 and 12, bit 1, at 2002.2 ns | words 4 and 12, bit 1 |
| the first release's timing chains | otherwise this release's | none | none |

The copy with run M's own settings read every word right on the bits it
saved, where run M had read words 6 and 7 wrong on those bits. In the second
copy both cells fell from 1.97 V to 0.16 V inside one step of 0.17 ns, 2.2 ns
after the edge of the read of word 0, with no write wordline above 0.3 V
since 1940 ns (that of row 4 within 25 mV of ground through the step), while
`vdda` stepped from 1.967 to 1.893 V in the same step. A cell whose
access pair is off cannot move that fast, so this is a jump of the
simulator's solution, the signature of `doc/notes/macro-integration-method.md`,
and not a flip of the circuit. Which words go wrong, and at which corner,
changes with the saved nodes, the step and the tolerance, as it did in runs K,
L and M.

## State

`array_pattern` and `retention` stay in `signoff/pending` with the figures of
run M. The likeliest cause is the integration of the whole macro through the
second wake at ff, not the design, but no deck setting has yet been shown to
read every word right at all five corners in one whole run: gear at
`reltol=3e-3` on 2 ns steps failed at fs (run K), and the default tolerance
failed at ff on 2 ns (run L) and 1 ns steps (run M). The next step is to
find what lets the solution jump (the array rail `vdda` carries the whole
array on a 2 um switch, and every jump seen so far came with a step in
`vdda`) and a setting or a deck that holds at every corner.
