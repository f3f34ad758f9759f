# Decoupling on the array rail

## Cause

`vdda` carries the 256 cells from `vdd` through one 2 um switch when awake
and from `vret` through another in sleep, and had no capacitance of its own
beyond the cells' and the wiring's. On the whole macro at ff_1v98_70c (run
M's deck, commit e9cb2fa), writing the inverse checkerboard over the
checkerboard, which flips all 16 cells of the row, sagged it by 126 mV in
every such cycle. That is harmless to the cells, which hold down to 0.95 V,
but the same rail was where the simulator's solution jumped in the
whole-macro runs: every accepted step that flipped cells without a write
also took `vdda` down by 0.07 to 0.4 V (`doc/notes/macro-ff-second-wake.md`).

## Fix

`header` puts 1 pF of MIM capacitor (`sky130_fd_pr__cap_mim_m3_1`, 22 um
square) from `vdda` to `vss`. It is meant to sit over the array on metal 3
and the capacitor layer, a fifth of the array's 2,689 um2, in pieces beside
each column's 0.34 um metal-3 `vddp` strap; the macro's layout is not drawn
yet, so that is a plan and not a check. The model has no leakage for it, and a MIM capacitor has
none worth counting, so the standby current stays that of the switches and
cells.

A larger rail capacitance slows the rail's settling on `vret` in sleep, which
`macro` requires within 5 mV before its second wake, four cycles after the
rise of `sleep`. The `vret` switch is widened from 2 to 4 um, which costs
nothing in sleep (it is on, and carries only the array's leakage) and adds
only its off leakage from `vdda` to `vret` when awake. The `vdd` switch stays
2 um, since its leakage is part of the standby current.

## Result

Runs of `macro` through `signoff sim` on the change (1 ns steps, folders of
the investigation, not committed):

| corner | write droop, inverse over checkerboard | `sleep_end_vdda_v` less `vret` |
|---|---|---|
| tt_1v80_27c | 65 mV (`reltol=3e-3`, 2 ns) | under 0.1 mV |
| ss_1v62_0c | 47 mV (`reltol=3e-3`, 2 ns) | +0.7 mV |
| ff_1v98_70c | 81 mV, 126 mV without the capacitor | -0.6 mV |
| sf_1v62_0c | | +2.4 mV |
| fs_1v98_70c | | -1.0 mV |

Every corner keeps the rail's settling criterion, sf closest to it, as
before the change. The capacitor alone did not stop the solution's jumps at
ff on 1 ns steps; the 0.5 ns steps of `macro` did.
