# Input latches still open after the 0.5 ns hold at ss

At ss, 1.62 V, 0 C the `wake` and `access` decks read the OR of two words,
and reads of word 5 showed a read wordline pulse of 0.8 ns. The input latches
closed through six stages after the clock pin (the clock gate, the periphery
clock buffer, the precharge NOR, two inverters and the latch's own clock
inverter), about 0.7 ns at ss. The address that changed 0.5 ns after the edge
passed through the still open latch, so one row was cut short and, on a change
from word 1 to word 2, word 0 was selected in the middle of the cycle.

`lat_open` is now a NOR of `clk`, `clkd` and `sleep` on `vdd`, driven by the
clock pin itself. On the two-column debug netlist at ss it falls through 10 %
0.20 ns after the clock edge, against the address pin at 0.46 ns, and the
reads of every word at all address changes come back right.
