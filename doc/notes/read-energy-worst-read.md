# Read energy of the worst read

The `energy` bench reads word 5 (0x0000), word 10 (0xFFFF), word 5, and then
word 10 three times on the critical path, and charges each read of word 10
from its rising edge to the next. A read of word 10 right after word 5
discharges all 16 read bitlines, toggles every address bit and raises every
`dout` bit. At tt_1v80_27c the costlier of the two such reads takes 4.2393 pJ,
over the 4 pJ of the row `read_energy` (`signoff sim signoff/pukora.toml
energy --corner tt_1v80_27c` on commit 1c2880f, `build/sim/final_energy_tt_1v80_27c`,
2.3 CPU-minutes). The read of word 10 between two others, the read that the
first release measured, takes 3.2046 pJ (`read_energy_repeat_pj`). The first
release's 3.29 pJ was the mean of three such reads, the last of which also
took the fall of every pin after the sequence. Read last, word 10 after
word 10 costs 3.4546 pJ (the five-read sequence of commit 00bb3a4), and the
mean of two clean reads and that one is 3.288 pJ.

The whole macro, run on the same sequence, prints 4.2392 and 3.2043 pJ
(`doc/notes/critical-path-agreement.md`).

## Where the charge goes

A scratch copy of `benches/path.sp` with a zero-volt source and a charge
meter in the `vdd` and `vddp` pins of each block (4.2456 pJ on the worst read,
0.15 % more than the bench) splits the two reads as follows. The header
passes on what it draws and adds nothing measurable in a read, and `vret`
delivers nothing.

| block | word 10 after word 5 | word 10 between two others |
|---|---|---|
| `control`, `vddp` | 1.196 pJ | 1.177 pJ |
| `control`, `vdd` (clock gate, ready flop) | 0.193 pJ | 0.193 pJ |
| `io` | 1.062 pJ | 0.267 pJ |
| `decoder` | 0.353 pJ | 0.128 pJ |
| column 0 | 0.090 pJ | 0.090 pJ |
| columns 1 to 15 | 1.351 pJ | 1.349 pJ |
| total | 4.246 pJ | 3.205 pJ |

Cause: the 16 `dout` drivers and output latches switching, and the input
latches taking the next address (word 5), add 0.80 pJ in `io`, and the
toggling address adds 0.23 pJ in the decoder. The repeated read pays
neither. `control` draws 1.39 pJ in every read whatever is read, a third of
the worst read, and the 16 columns 1.44 pJ.

## Fix

The measure stays as it is. `control` kept its delays and lost most of the
charge it switched for them:

| part | first release | now |
|---|---|---|
| `clkd` copy of the enable and wordline path | drivers and loads as the real path (27 um and 13.4 um of load) | every driver and load halved, so the delay still tracks the real path |
| `clkd` margin | five stages of fanout 8 | one inverter at l = 1.5 um |
| `sae` chain | six inverters at l = 1 um | two inverters of 0.42/0.42 um at l = 2.5 um |

A chain of N long-channel stages of length L has a delay near N L squared
and switches a gate area near N L, so two stages at 2.5 um give the delay of
six at 1 um on about a third of the area.

On the critical path (commit 45fc913 with this `control`) the worst read then
drew 3.949 pJ at tt_1v80_27c and the repeated read 2.844 pJ. `clkd` falls a little later than before, so
`wl_off_margin` grew (0.449 ns at ff against 0.413 ns), and `sae` moved by
-0.1 to +0.2 ns: the access time at ss is 5.074 ns (4.990 ns before) and the
sense margin at ff 1.759 ns (1.69 ns before). These are single `signoff sim`
runs of `energy` and `access` at one corner each on the critical path; the
figures of the whole sign-off are in the README.
