# The first critical path read the wake's wordline glitch 17 % low

The first critical path gave columns 1 to 15 the cells of rows 5 and 10 and,
for the other 14 rows, the read stacks as two off devices of seven copies
each on the read bitline and their wordline gates as kit transistors at the
top level with drain, source and body on `vss`. It read within 0.3 % of the
whole macro in `access` at every corner. A short wake deck on it (the fall of
`sleep` with `clk` high up to the first access, 0.5 ns steps) read
`wl_wake_max_v` = 0.0960 V at ss_1v62_0c, where the same deck on the whole
macro reads 0.1158 V.

| critical path at ss_1v62_0c | `wl_wake_max_v` | `wake_ns` |
|---|---|---|
| gate loads on `vss` (commit 00bb3a4) | 0.0960 V | 1.1557 ns |
| each row's read and write transistors on its own wordline and bitlines | 0.1084 V | 1.1561 ns |
| and the drawn column's storage wiring on the rails the odd columns' checkerboard gives | 0.1243 V | 1.1553 ns |
| with both column parities' checkerboard | 0.1192 V | 1.1553 ns |
| and the other rows' latches, one for each stored bit (commit 1c2880f) | 0.1163 V | 1.1557 ns |
| whole macro, the same deck on `pukora` | 0.1158 V | 1.1609 ns |

Cause: the glitch is the wordline drivers' coupling as `vddp` rises, and
what holds a wordline down is its capacitance to nodes that stay put. In the
whole macro part of that capacitance goes to the bitlines, which the read
path and the write driver pull up with `vddp`, and to the storage nodes that
hold a 1, which follow `vdda`. A gate with its channel on `vss` ties all of
it to ground. In the first run the rows held as cells in every column (5 and
10) rose 12 % higher than the rows held as gate loads, and `rwl15`, the
row beside the read path, set the figure. Storage nodes tied to `vdda` itself
then overstated the coupling, because `vdda` on the critical path carries
46 cells and rises faster in the wake than under the whole array.

Fix: each path column holds the access array's checkerboard for its own
column parity. The other 14 rows keep their read and write transistors, each
on its own wordline, with drains on the column's bitlines, and the rows that
hold the same bit share one latch of seven copies whose inverter on the high
node is fed from `vss`, so it needs no starting state. The drawn column's
wiring to the storage nodes of those rows goes to the shared latch. The
critical path grew from 1,714 to 2,362 devices (3,262 in the whole macro, counted the same way), and `access` at ss
from 191 to 281 CPU-seconds.
