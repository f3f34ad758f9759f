# Cells flipped by the integration in macro at tt

`macro` at tt_1v80_27c, on the ready flop clocked by `clk` gated low in sleep
and with trapezoidal integration on 2 ns steps at `reltol=3e-3`, printed
`wake_errors = 25`. The reads of words 8, 9, 10 and 12 returned 0x1F78,
0x2C8E, 0x9558 and 0xA86B in place of 0x1B78, 0x8069, 0xF55A and 0xDF3C. The
same stimulus on the first release's ready flop had read every word right,
and so had ss and ff on the new flop.

Cause: an error of the integration, not of the circuit. A copy of the deck
cut to the first wake and its 16 reads, saving the cells of those rows and
every wordline, reproduced the 25 errors. All 25 cells flipped inside one
time step of 0.67 ns (232.37 to 233.04 ns), about 3 ns after the rising edge of
the read of word 6, while no wordline of rows 8 to 12 rose and `vdda`
stepped from 1.79 V to 1.66 V in the same step. The same cut on 0.5 ns steps
at the default tolerance took steps of 0.07 to 0.3 ns through that read,
`vddp` dipped by 40 mV and `vdda` by less than 1 mV, and no cell moved. It is
the kind of failure that `reltol=1e-2` showed at sf
(`doc/notes/macro-reltol.md`): a long trapezoidal step through a fast event
that leaves the solution on the wrong side of a latch.

The cut at tt, one run each through `signoff sim`:

| largest step, options | time points | errors |
|---|---|---|
| 2 ns, `reltol=3e-3`, trapezoidal | 1,334 | 25 |
| 2 ns, `reltol=3e-3`, gear | 1,816 | 0 |
| 2 ns, default tolerance, trapezoidal | 2,098 | 0 |
| 0.5 ns, default tolerance, trapezoidal | 2,523 | 0 |

First fix: `macro` kept 2 ns steps and `reltol=3e-3` and integrated by gear
(`method=gear`), which damps what the trapezoidal rule leaves ringing after
a fast edge. It takes 36 % more time points than the trapezoidal run of the
cut, and 13 % fewer than the default tolerance would. The whole deck at tt
took 8,733 time points and 17.6 CPU-minutes by gear against 6,465 and
14.5 CPU-minutes by the trapezoidal rule, and read every word right at all
five corners.

## Again at fs, by gear

Run K (`bash .ci/run` on a clean clone of commit f384613, with the second
release's `control`) printed at fs_1v98_70c `bit_errors = 33`,
`wake_errors = 25` and `retention_errors = 8` on the gear deck at
`reltol=3e-3`. Ten of the 16 words read after the first wake had bits
changed in several rows and columns at once (word 8 read 0xFB3A for
0x1B78), and word 6 read 0xFFFF for 0xAAAA after the second wake. The other
four corners read every word right. A copy of the same run's deck cut to
its first 500 ns and saving every cell, every wordline, `vdda` and `vddp`
(ngspice on the run's own netlist, build/exp, not committed) read every
cell right through the first wake and its 16 reads, so the flips come from
the step sequence of the long run, not from the circuit, as at tt.

Second fix: `macro` integrated by gear at the default tolerance, still on
2 ns steps.

## Again at ff, at the default tolerance

Run L (`bash .ci/run` on a clean clone of commit e6566b3) read every word
right at tt, ss, sf and fs, and at ff printed `retention_errors = 56`: after
the second wake, words 6 and 13 read as the other parity of the checkerboard
and words 7, 9 and 11 as 0xFFFF. Three copies of that run's deck at ff ran
from time 0 with the periphery's nodes and every wordline saved, but only
`dout0` to `dout3` (ngspice on the run's own netlist, build/exp, not
committed):

| copy | largest step | `control` | wrong bits among `dout0` to `dout3` |
|---|---|---|---|
| as run L | 2 ns | this release's | 4, in words 4 and 12 (bits 1 and 3) |
| steps of 1 ns | 1 ns | this release's | none |
| as run L | 2 ns | the first release's timing chains and `vddp` detector (commit 7560653) | none |

The copy with run L's own settings went wrong in other words than run L did,
with the same stimulus and tolerance and only more nodes saved. In it the
reads of words 4 and 12 raised the right wordline, `rd_en`, `sae` and `olat`
on time, and `sout1` stayed low, so the cells themselves had changed. Which
cells flip, and at which corner, follows the step sequence, so these are
taken as flips of the integration and not of the circuit. No run here on
steps of 1 ns or shorter flipped a cell (the 1 ns copy at ff, the 0.5 ns runs
at ss and the 0.5 ns cut at tt).

Fix: `macro` integrates by gear at the default tolerance on steps of at most
1 ns. The 1 ns copy took 11,704 time points against 11,124 on 2 ns steps.
