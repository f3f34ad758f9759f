# macro started without an operating point

`macro` starts asleep with `vddp` at 0, so almost every node of the periphery
stands at a rail, and it seemed that the transient could start from `.ic`
alone (`tran ... uic`) and skip the operating point. The lever was tried with
`.ic` on every node that holds state or a level in sleep: the rails, the 16
by 16 cells, every latch, the ready flop, the pins, the clock gate, the
header's break-before-make drive, the `vddp` detector and the sleep buffers
of `io` and `decoder`. Every other node started at 0.

Two copies of the `macro` deck, cut to 4 ns and saving every node, ran at
ss_1v62_0c through `signoff sim` with three runs side by side:

| start | CPU time (user and system) | reading the netlist | analysis |
|---|---|---|---|
| operating point (gmin stepping) | 97.8 s | 58.7 s | 36.9 s, of which 35.2 s operating point |
| `uic` | 66.4 s | 59.8 s | 4.0 s |

The lever saves about 31 CPU-seconds a run at ss. It was not taken, because
the start it gives is false. Each kit transistor carries three internal body
nodes (`#body`, `#dbody`, `#sbody`) that `.ic` does not name, and at the
first time point (0.4 ps) their charge sharing had pulled `vdda` from 0.95 V
to 0.72 V, the header's `gvdd` from 1.62 V to 1.22 V and `gret` from 0 to
0.89 V. The high node of every one of the 256 cells fell to 0.47 to 0.53 V
and the low node rose to 0.06 to 0.14 V. At 4 ns, 4,460 of the 11,797 saved
nodes still differed from the run with the operating point by more than
10 mV, and the cells stood at 0.51 to 0.56 V against 0.12 to 0.19 V, close
enough to their trip that the stored words are no longer known. Naming the
body nodes of all 3,258 devices in `.ic` would tie the deck to the kit's
internal device names and to the device numbering of the extracted column,
so it was not tried.
