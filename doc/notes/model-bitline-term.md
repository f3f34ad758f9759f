# Model bitline term

## Failure

At ss_1v62_0c the model took 17.1 fF x 0.81 V / 55.9 uA = 0.248 ns from the read wordline at half
supply to the sense trip, while the critical-path read took 1.1352 - 0.7424 = 0.393 ns over the same
span. The term was hidden because the two-stage `sae` chain set the access time, so
`access_error_pct` stayed under 0.6 %. The old term also subtracted the 15 unselected leakages from
the discharge, which they add to.

## Cause

The discharge does not start at the wordline's half-supply crossing. RWL rises from 0.81 V to
1.55 V in the 0.3 ns after it, and the read stack conducts only once RWL is well above its
threshold, so most of the missing 0.145 ns is spent on the wordline's own rise. The capacitance
was not the cause: with the selected cell's RWL high, the `rbl_ac` capacitance moved by 0.2 %,
and over the swing from 1.62 V to 0.81 V it moved by at most 2.1 %.

## Fix

The model integrates dt = C_RBL dV / I_net(V, RWL(t)) from `vdd` to the trip, with the read current
of the 30 mismatched cells taken as a function of both the bitline and the wordline (a nested DC
sweep, `cells_gate`), the keeper and the unselected leakage as functions of the bitline, and the
RWL waveform of the `lumped` deck around its half-supply crossing. Time is stepped while RWL rises
and voltage is stepped once it has settled. On the parameters of the same run the integral gives
0.384 ns against the transistor read's 0.393 ns. A grid of 0.05 V on RBL and `vdd`/16 on RWL moved
the term by 0.03 % from a grid of 0.01 V and `vdd`/32, at a sixth of the sweep's cost.

The same integral gives the replica bitline, with k cells reading on `rwlr` and 16 - k held off.
