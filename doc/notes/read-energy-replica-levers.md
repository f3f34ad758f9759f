# Read energy with the replica

The replica bitline adds charge to every read: `rwlr` and its row of gates,
the swing of `rblr`, the detector and the `det` wire back to `control`. It
removes the two long-channel stages of the `sae` chain. The worst read was
3.955 pJ in run O, 1 % under the 4 pJ limit, and the aim for this release is
3.8 pJ so that the drawn periphery has room. Each lever below was measured
with `signoff sim signoff/pukora.toml energy --corner tt_1v80_27c` on a copy of
the working tree with the replica still schematic and before its layout, one
after the other, each kept.

| attempt | change | `read_energy_pj` |
|---|---|---|
| replica in, no lever | 2 replica cells, 17 fF gate capacitor on `rblr`, detector buffer of two inverters at l = 0.4 um | 4.045 |
| 1 | `clkd` copy at quarter scale (loads and wires halved, drivers at minimum), `dout` drivers and the `openb` driver halved | 3.991 |
| 2 | the precharge nor halved, the input gate of every input and output latch with a 0.42 um pull-up | 3.895 |
| 3 | the decoder's 17 read nands (16 rows and the replica's driver) at minimum width | 3.843 |

A meter on each block's `vddp` pin (a scratch copy of the `energy` deck, not
kept) split the 4.09 pJ read of the first-cut replica (before its detector buffer) as 1.44 pJ in the 16 columns,
1.03 pJ in `io`, 0.74 pJ in `control`, 0.43 pJ in the decoder, 0.25 pJ in the
replica and 0.20 pJ on `vdd` directly. The decoder's share includes the next
address, which the latches take in the read's own low phase.

After attempt 1 `wl_off_margin_ns` was 0.38 ns at ff (0.46 ns before, limit
0.3 ns) and the access time 2.58 ns at ss, and after attempt 2 the access time
was 2.73 ns at ss (`access` at the same corners on the same copies).

Not tried, with the reason:
- `rwlr` ended once the detector has switched. The detector is an inverter on
  `rblr`, so `rblr` held just under the trip keeps both of its devices on for
  the rest of the high phase, a few microamps for about 10 ns, which costs more
  than the swing it saves. A detector with no static current at a held input
  (a pfet-input half latch reset in precharge) would allow it, at the cost of a
  trip that no longer equals the sense trip.
- A smaller `rblr` capacitor with a slower buffer. The capacitor holds the
  replica at the rate of a real bitline, so that the replica follows the read
  current as the supply falls, and it costs about 0.055 pJ.
- The `det` wire (12 fF) is an estimate for a sae gate placed in `control`; a
  gate at the replica's end of the output latches would shorten it, which the
  periphery's layout will decide.

The aim of 3.8 pJ is missed after these three attempts, and `signoff/pending`
holds it with the sign-off run's figure. The 4 pJ limit is met.
