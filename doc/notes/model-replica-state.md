# Replica cells without a starting state in the model's decks

## Failure

Once the replica column was placed in `cells/pukora.sp`, the model's `sleep`
deck read 51.5 nA from `vdd` and `vret` at ss_1v62_0c, against 0.159 nA
before, and the model's standby rose from 0.976 nA to 52.4 nA. Nothing in the
header or the periphery had changed.

## Cause

The `lumped`, `sleep` and `path` decks hold the replica column whole, but only
the `path` deck set the storage nodes of its 16 cells. The kit runs without
mismatch in these decks, so the two halves of a replica cell are identical, and
an operating point that starts them level leaves them there. A cell held with
q and qb together near mid-rail conducts through both of its inverters from
`vdda`, which sits on `vret` in sleep.

## Fix

Every deck of the model bench that holds the replica sets each replica cell to
q = 0 and qb at its rail, as the generated benches do (`.ic` on the `lumped`
and `path` decks at `vdd`, on the `sleep` deck at the standby row's 1.05 V).
The node names follow whether the replica is drawn, since the extracted
replica is flat (`xrep.xcell3_q` in place of `xrep.xcell3.q`), and the
`rblr_ac` deck's `.nodeset` lines follow the same rule. At ss_1v62_0c the
`sleep` deck then read 0.209 nA.

The replica count k and the added load are read from `cells/replica.sp` and
not from the netlist of the run, because the flat extraction holds no
`replica_cell` instances. LVS of the replica's own configuration holds the
layout to that schematic.
