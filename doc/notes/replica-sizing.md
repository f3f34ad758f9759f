# Sizing the replica bitline

The replica was sized in the order of the plan's section Self-timed read: the
number of replica cells k, then the ratio of the replica's delay to a real
bitline's, then the detector. Every figure below is `replica_margin_ns` of the
`read` bench (the real `sout` at half supply to the detector at half supply,
per sample), from `signoff sim signoff/pukora.toml read --samples 4` or `6` on
copies of the working tree with the replica still schematic, so each range
covers only a few samples.

## k and the ratio

k = 2. Two read stacks in parallel halve the relative variance of one cell's
read current. A third would need half as much capacitance again for the same
delay, and its swing charge with it. With k = 2 and no added load, `rblr` would discharge at about twice the
rate of a nominal real bitline. A 2 um by 1 um gate capacitor (about 17 fF)
brings the replica to the rate of a nominal bitline, so its delay scales with
the read current as the supply or the corner moves. The detector is the real
column's own read path, so it senses `rblr` at exactly the sense trip and the
swing ratio is 1.

| replica | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C |
|---|---|---|
| capacitor 2 um by 1 um, detector output taken at the sense inverter | -0.150 to -0.078 ns | -0.024 to -0.005 ns |
| capacitor 8 um by 1 um, the same | 0.325 to 0.407 ns | 0.189 to 0.211 ns |

At ff a real bitline takes about 0.16 ns to the trip, so 0.2 ns of margin from
the ratio alone needs a replica about 2.4 times slower than a nominal bitline.
The 8 um capacitor comes close at ff but swings about 85 fF at every read, about
0.2 pJ more at tt than the 2 um one. That would take the worst read over the
4 pJ limit, and rblr cannot stop early while its detector is an inverter: an
input held just under the trip leaves both of its devices on for the rest of
the high phase.

## Detector buffer

The fixed part of the margin comes from two inverters after the replica's sense
inverter, which also drive `det` back along the array. Their channel length
sets the delay. Gate and bitline delays both grow by about 2.2 times from ff to
ss, so the ff margin sets the length.

| both inverters at length | ss | ff |
|---|---|---|
| 0.35 um | 0.335 to 0.369 ns | 0.196 to 0.207 ns |
| 0.5 um | 0.588 to 0.623 ns | 0.330 to 0.341 ns |
| 1.0 um | | 0.896 to 0.909 ns |

The inverters are 0.4 um long. The mismatch run of the drawn replica in the
sign-off gives the margin at 30 samples.
