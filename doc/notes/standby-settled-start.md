# Standby from the operating point in sleep

## What was tried

`standby` starts asleep with `vddp` at 0 and runs 1 us with `clk` running,
and averages the supply charge over the whole clock periods of the last
200 ns. Starting it from the operating point in sleep instead, with three
clock periods and the last two averaged, would save about 2 CPU-minutes a
run. It was run once at tt and once at ff (`signoff sim` of `standby`, at tt
with the `control` of commit 7560653 and at ff with that of commit 0367e7a,
which differ only in the read timing chains and the `vddp` detector):

| corner | first release, 1 us from `vddp` at 0 | from the operating point | `vddp` |
|---|---|---|---|
| tt_1v80_27c, vret 1.05 V | 9.33 nA | 8.47 nA | |
| ff_1v98_70c, vret 1.05 V | 900 nA | 1031 nA (841 nA from `vdd`, 192 nA from `vret`) | 0.265 V at the operating point, 0.269 V after 80 ns |

The same 1 us deck from `vddp` at 0 on the new `control` read 887 nA at ff,
with `vddp` at 0.14 V after 100 ns, 0.31 V after 500 ns and 0.40 V after
1 us, still rising.

## Why the figure moved

In sleep `vddp` floats to the balance of the periphery switch's leakage
against the leakage of the periphery it feeds. With `clk` stopped that
balance is the operating point, 0.27 V at ff, and the current from `vdd` is
higher there than at the 0.40 V that a running clock has reached after 1 us.
The two starts are different sleeps, so the settled start was not kept: it
moved the figure by -9 % at tt and +15 % at ff, where it would read over the
stretch row's 1000 nA. `standby` stays as in the first release.

The figure at ff therefore depends on how long the clock has run in sleep
and whether it runs at all. With `clk` stopped in a long sleep the macro
draws about 1031 nA at ff, 70 C. The levers on that leakage (a longer-channel
or stacked `vddp` switch) belong to the drawn periphery.
