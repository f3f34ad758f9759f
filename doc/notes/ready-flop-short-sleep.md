# Ready set without a clock edge after a short sleep

## Cause

The ready flop was clocked by `clk` gated high in sleep, so its master was
transparent through the whole sleep with `rst` holding `m` low. After a short
sleep `vddp` has not collapsed and `vg` is still 1. When `sleep` fell with
`clk` low, the master closed two gates after the fall and `rst` was released
two gates after it too. Where `rst` won, `m` captured the 1, and the slave,
already open because `clk` was low, raised `ready` with no edge of `clk`. The
first rising edge then executed whatever stood on the pins.

The design review's run of that case on the whole macro at ss_1v62_0c
(finding R20: asleep with `vddp` starting at `vdd`, `sleep` falling at 5 ns
with `clk` low, a write of 0x0F0F to word 3 at the first rising edge at
30 ns, then 16 reads) read 10 wrong bits, those in which 0x0F0F differs from
word 3's stored word. `vddp` had drained to 0.83 V, `ready` crossed half
supply at 6.0 ns with `clk` still low, and the write landed.

## Fix

The flop now has a clock of its own, `rck`, which is `clk` gated low in sleep
(`rck` = `clk` and not `sleep`, on the always-on rail). The master is shut
through the whole sleep and through a wake with `clk` low, and `rst` clears
its stored node (`m`, through the NOR of the master's loop) while it is shut,
so it can take `vg` only in a high phase of `clk` that begins after `sleep`
has fallen. `ready` then rises at the next falling edge of `clk`, whatever
`clk` and `vddp` were at the wake. `clki`, which times the access, keeps its
own gate.

The control block alone (`control` and `header`, 30 pF on `vddp`, the
sign-off's device models) was run at all five corners in four cases: `sleep`
falling at 5 ns with `clk` low until 30 ns or with `clk` high until 60 ns,
each with `vddp` starting at `vdd` or at 0. With the first release's flop,
the case with `clk` low and `vddp` up set `ready` at 5.4 to 5.7 ns at every
corner. With the new flop `ready` rose 0.2 to 0.5 ns after the first falling
edge of `clk` in all twenty runs (43.3 to 43.6 ns with `clk` low at the wake,
60.3 to 60.5 ns with `clk` high until 60 ns).

The whole-macro case above was run again on the `control` of commit 0367e7a
at ss_1v62_0c (`signoff sim` of a copy of that deck, not committed). `vddp`
drained to 0.82 V before the wake, `ready` crossed half supply at 43.8 ns,
after the falling edge of `clk` at 43.1 ns, the write at 30 ns was ignored,
and the 16 reads returned every stored word, word 3 included (0xE2C3).

## A gate that did not stay

The first version inverted `clk` on the always-on rail before gating it. A
running clock then charged that inverter's output every cycle in sleep, and
`standby` at tt read 186 nA. The gate kept is a NAND of `sleepb` and `clk`
with `clk` at the output side, so a running clock moves no node that `vdd`
must charge, and `rck` cannot pulse at a wake with `clk` low: its highest
level there was 2 mV or less at every corner on the sign-off's device models.
