# Drawing the replica column

The replica column is drawn by `layout/replica.tcl` from the procedures of
`layout/column.tcl`, which it sources with `procedures_only` set. The bit cell,
read path and write driver are the column's own. The procedures stay in
`column.tcl` so that the planted layout fault `tests/faults/cell_q_mcon.patch`
still applies to them. A replica cell differs from a bit cell in its read pull-down's gate. That gate is cut
from the q poly and taken up beside the q-side pull-up to a contact of its own,
which is tied to the `vdda` rail through li and an mcon. The contact sits
0.235 um from the pull-up's diffusion, so that it keeps 0.11 um from the p
implant (licon.9). The q contact moves 0.145 um to the right to leave 0.21 um
of poly spacing, and q reaches it from the usual mcon over li.

| item | drawn |
|---|---|
| `rwlr` | a via1 on each replica row's `rwl`, joined by a metal2 strap between the vss and `wbl` lines |
| other wordlines | `wwl` by a via1 onto the vss metal2 line, `rwl` in metal1 down to the row's vss stack |
| `d`, `wen` | li down to the write driver's vss contacts |
| `rblr` gate capacitor | above the read path, horizontal gates of at most 2.98 um fingers on a poly spine, with a substrate tap, gate to the `rblr` metal2 line and channel to the vss line |
| `srep` | the read path's output, labelled in metal1 through the `out` argument of `readpath` and taken up in metal2 beside the vss line |
| detector | two inverters above the gate capacitor on one diffusion with a shared source, which reaches vss through the capacitor's top contact row and `vddp` through a rail and n-well tap of its own on the metal3 `vddp` strap. `sout` is labelled in metal1 on the left drain. |
| left edge | wordlines stop 0.14 um short, so that the column can abut column 15 and share its rails but not its wordlines |

`replica_rows`, `cap_w` and `cap_l` at the top of the script follow
`cells/replica.sp`. Four replica rows, and capacitors of 1 um by 0.2 um,
2.98 um by 3 um, 5 um by 2 um and 8 um by 0.5 um, were drawn and passed DRC
and LVS against schematics edited to match. The detector stands on the
capacitor's top edge, and the same four capacitors still pass DRC with it.

## Failures met and their fixes

| failure | cause | fix |
|---|---|---|
| `.ic v(x1.xcell0.q)` refused by ngspice ("IC on non-existent node") | The 14 held-off cells, and the replica cells, are interchangeable in the schematic, so the layout-to-schematic match cannot pair any of their nodes with a name and the extraction keeps Magic's own (`net_1_61_4_045`). | Every row labels its storage nodes (`xcell0_q` on the q strap in metal1, `xcell0_qb` on the qb node in li). The extraction names an unmatched net after its label, so any deck that holds the replica can set the cells by `.ic` as in the column. |
| m2.5 and met2.5 on the `rwlr` strap | The strap ended flush with its via1. | It runs 0.03 um past the via at both ends. |
| diff/tap.3 and difftap.3 at the detector's `vddp` rail | The rail copied the read path's, whose n tap is 0.19 um from the pfet diffusions only because it never runs over them. Over the detector's pfets the tap must keep 0.27 um. | The rail sits 0.29 um above the pfet diffusion. |

When the column and the replica are placed side by side as two flattened
GDS files, KLayout reports 20 nsdm.1 errors (n implant spacing, 0.38 um) on
the seam. Two copies of the column report the same 20 errors, because Magic
grows each cell's implants apart. So joining abutted columns needs implants
written for the whole array, and that holds for the replica too.
