# Wordline-off margin short at ff

The first `timing` run at ff, 1.98 V, 70 C gave `wl_off_margin_ns` = 0.27 ns
against 0.3 ns. The copy of the enable and wordline path in the `clkd` chain
tracks the wordline fall, but the margin stages after it were inverters with a
fanout of about 3, worth 30 ps each at ff, and the 16-column wordline falls
later than the two-column debug netlist had shown.

The five margin stages now drive a gate load of 6 um each, a fanout of about 8.
