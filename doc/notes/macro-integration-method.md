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

Fix: `macro` keeps 2 ns steps and `reltol=3e-3` and integrates by gear
(`method=gear`), which damps what the trapezoidal rule leaves ringing after
a fast edge. It takes 36 % more time points than the trapezoidal run of the
cut, and 13 % fewer than the default tolerance would. The whole deck at tt
took 8,733 time points and 17.6 CPU-minutes by gear against 6,465 and
14.5 CPU-minutes by the trapezoidal rule, and read every word right at all
five corners.
