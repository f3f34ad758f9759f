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

`header` puts about 1 pF of `nfet_01v8` gate capacitance from `vdda` to
`vss`: 120 um2 of channel in eight fingers of 5 um by 3 um (w=5 l=3 m=8),
gate on `vdda`, drain, source and body on `vss`. An AC admittance deck of the
device alone gave 0.95 to 0.96 pF at 1.62 to 1.98 V and 0.91 pF at 0.95 V at ss,
tt and ff, against 0.98 pF for the 22 um square MIM capacitor that the second
release carried, which the specification's two devices do not allow. A gate
capacitor with both channel ends on `vss` has a time constant near L squared
over 12 mobility overdrive, so 3 um fingers give about 0.03 ns at ss against
the 0.27 ns in which a write flips a row. The kit's model is quasi-static,
so no bench sees the channel's resistance whatever the length, and the length
rule rests on that hand calculation. The kit's model has no gate leakage, so
the capacitor adds nothing to the standby current that a bench can see. It is
placed beside the header once the periphery is drawn.

A larger rail capacitance slows the rail's settling on `vret` in sleep, which
`macro` requires within 5 mV before its second wake, four cycles after the
rise of `sleep`. The `vret` switch is widened from 2 to 4 um, which costs
nothing in sleep (it is on, and carries only the array's leakage) and adds
only its off leakage from `vdda` to `vret` when awake. The `vdd` switch stays
2 um, since its leakage is part of the standby current.

## Result

Runs of `macro` through `signoff sim` on the MIM capacitor (1 ns steps,
folders of the investigation, not committed):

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
