# A looser tolerance read wrong bits in macro at sf

`reltol=1e-2` in `macro` took 26 % fewer time points than `reltol=3e-3` at
ss (4,110 against 5,523 on the 80-cycle deck), with every sampled `dout`
level within 4.3 mV of the tighter run and no bit errors. In the whole run D
(`bash .ci/run` on commit 2713732, stopped once this was seen) `macro` at
sf_1v62_0c then printed `bit_errors = 3`: the sixteenth read, of row 15
(0x2E0F), put the right word on `dout` 5.3 ns after its clock edge, and
then bits 11, 14 and 15 moved again 17.6 ns after the edge, 4.6 ns after the
clock fell, so that 0xE60F was sampled. The same deck with `reltol=3e-3`
(and a 1 Tohm shunt on every node, which the committed deck does not carry)
read all 48 words right at sf, as the 96-cycle deck did at every corner in
runs B and C.

Cause: an error of the integration, not of the circuit. Two copies of the
deck cut to 18 cycles, saving the control and read path of bits 11, 13, 14
and 15, ran at sf with `reltol=1e-2` and `reltol=3e-3` (`signoff sim`, 6.5 and
7.3 CPU-minutes). Both read the right word onto `dout` and both closed the
output latch (`olat` low) 14.4 ns after the edge. With `reltol=1e-2` the
closed latches of bits 11, 14 and 15 then flipped 17.6 ns after the edge,
1.4 ns after the input latches had opened for the next cycle, with `olat`
still low, while `clkd` and `sout11` had rung up to 1.76 and 1.77 V, 0.15 V
over the 1.62 V rail, on 2 ns steps. With `reltol=3e-3` nothing rang over
the rail and the latches held through the same events.

Fix: `macro` stays at `reltol=3e-3`. Run E (`bash .ci/run` on commit 60c2564)
read every word right at all five corners with it.

## The deck with its wakes and sleep, on 0.5 ns steps

The `macro` deck that starts asleep, wakes twice and runs part of its cycles
at 40 % and 60 % duty was run at ss_1v62_0c through `signoff sim` as
committed and as a copy on 0.5 ns steps at the default tolerance with
trapezoidal integration (build/exp, not committed). The counts did not move:

| deck | integration | time points | `bit_errors` | `wake_errors` | `retention_errors` | `sleep_end_vdda_v` | `sleep_end_vddp_v` | CPU time |
|---|---|---|---|---|---|---|---|---|
| first cut, word 3 not cleared, first release's ready flop | 2 ns, `reltol=3e-3`, trapezoidal | 5,942 | 16 | 0 | 16 | 0.94966 | 0.6628 | 747 s |
| the same | 0.5 ns, default tolerance | 11,246 | 16 | 0 | 16 | 0.94966 | 0.6629 | 1,172 s |
| committed stimulus, ready flop clocked by `clk` gated low in sleep | 2 ns, `reltol=3e-3`, trapezoidal | 6,171 | 0 | 0 | 0 | 0.95077 | 1.5723 | 826 s |
| the same | 0.5 ns, default tolerance | 11,525 | 0 | 0 | 0 | 0.95078 | 1.5715 | 1,268 s |
| the same, as committed | 2 ns, `reltol=3e-3`, gear | 8,756 | 0 | 0 | 0 | 0.95076 | 1.5725 | 983 s |

Every `dout` level sampled 0.3 ns before an edge lay within 1.9 mV of the
0.5 ns run in the trapezoidal run and within 0.7 mV in the gear run, which
`macro` now uses (`doc/notes/macro-integration-method.md`). The first cut's 16 errors are the write that the
second wake must ignore (`doc/notes/macro-sleep-length.md`), and its
`vddp` is under the criterion that the measurement now enforces, so its
figures came from the data file and were not printed by the run.
