# Replica detector missing from the model's sense deck

## Failure

At ss_1v62_0c the model put `sae` 1.663 ns after the clock, while the
`lumped` deck, which holds the same periphery and the drawn replica, opened
the output latch at 2.287 ns. The model's access time of 2.326 ns then missed
the critical-path read's 2.925 ns by 20.5 %, over the 15 % of
`model_agreement`, although its bitline path agreed within 4.3 %.

## Cause

The `sense_replica` deck took the replica's detector to be the read path
alone, with `det` on its output. The replica's read path drives two inverters
at l = 0.4 um, and only the second of them drives `det`, its wire and the
`sae` gate. The deck left both stages out, and with them 0.54 ns of the
detector's delay at ss.

## Fix

The deck now takes the stages from the replica subcircuit in
`cells/replica.sp`, following the chain from the read path's output to the
port `sout`, and loads the last of them with the `det` wire and the `sae`
gate. The bitline ramp on its input is unchanged. At ss the detector's delay
(`t_det_ns`, trip to `det` at half supply) went from 0.255 ns to 0.799 ns, and
the model's `sae` to 2.208 ns against the `lumped` deck's 2.287 ns.
