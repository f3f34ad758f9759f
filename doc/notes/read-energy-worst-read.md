# Read energy of the worst read

## Cause

The first release charged `read_energy` on word 10 (0xFFFF) read again after
itself, so the address, `din` and `dout` never moved in its window. Charged on
the worst read instead, 0xFFFF at word 10 after 0x0000 at word 5, with every
address bit toggling and every `dout` bit rising, the same circuit drew
4.239 pJ at tt_1v80_27c on the critical path and 4.239 pJ on the whole macro,
against the 4 pJ limit. The repeated read drew 3.205 pJ on the critical path.

Most of what the first release's `control` switched every cycle was there for
delay only: the `clkd` chain carried 70 um of dummy gate (27 um and 13.4 um on
its copy of the enable and wordline drivers, and five margin stages of fanout
8 with 6 um each), and the `sae` chain six inverters of 0.42/0.84 um at
l = 1 um.

## Fix

The delays were kept and the switched charge cut:

| part | first release | now |
|---|---|---|
| `clkd` copy of the enable and wordline path | drivers and loads as the real path (27 um and 13.4 um of load) | every driver and load halved, so the delay still tracks the real path |
| `clkd` margin | five stages of fanout 8 | one inverter at l = 1.5 um |
| `sae` chain | six inverters at l = 1 um | two inverters of 0.42/0.42 um at l = 2.5 um |

A chain of N long-channel stages of length L has a delay near N L squared
and switches a gate area near N L, so two stages at 2.5 um give the delay of
six at 1 um on about a third of the area.

On the critical path the worst read then drew 3.948 pJ at tt_1v80_27c and the
repeated read 2.844 pJ. `clkd` falls a little later than before, so
`wl_off_margin` grew (0.449 ns at ff against 0.413 ns), and `sae` moved by
-0.1 to +0.2 ns: the access time at ss is 5.074 ns (4.990 ns before) and the
sense margin at ff 1.759 ns (1.69 ns before). These are single `signoff sim`
runs of `energy` and `access` at one corner each on the critical path; the
figures of the whole sign-off are in the README.
