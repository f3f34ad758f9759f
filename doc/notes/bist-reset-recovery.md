# Release of rst_n misses recovery at the falling-edge registers

The first flow runs were made on a stand-in with the controller's ports and,
like the controller, registers toward the macro that are clocked on the
falling edge and reset by `rst_n`. With `rst_n` and `start` given half the
period as input delay (13 ns), the routed stand-in had a setup slack of
-0.072 ns at the slow corner, and the flow's own final report read -0.18 ns.
The worst path was the release of `rst_n` into a falling-edge register of
`mem_addr`. Its recovery check falls half a period after the rising edge that
the input delay counts from, so a 13 ns budget left nothing for the input
buffer, the reset net and the 0.63 ns recovery time of `dfrtn_1` at ss,
1.60 V, 100 C.

`rst_n` and `start` now have a maximum input delay of 5 ns. In the transmitter
both come straight from a register on `clk` (its reset synchroniser, and the
register that raises `start`), so 5 ns covers clock to Q and wire at the slow
corner. On the controller the recovery check into the falling-edge registers
then passes with 5.7 ns of slack at the slow corner and 7.0 ns at the fast one.
