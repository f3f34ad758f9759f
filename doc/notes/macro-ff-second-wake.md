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
The same five words fail in runs L and M, on different steps and
tolerances, so this is taken to be the circuit and not the integration,
unlike the flips of `doc/notes/macro-integration-method.md`. Its cause is not
known yet.

## State

`array_pattern` and `retention` are listed in `signoff/pending` with the
figures of run M. The runs that isolate the part of `control` at fault (the
deck of run M at ff with every cell of two columns and every wordline saved,
on this release's `control`, on it with the first release's `vddp`
detector, and on it with the first release's timing chains) are recorded
below when they end.
