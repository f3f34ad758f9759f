# The first model bench took 10 minutes at one corner

The first cut of `model/bench.py` took 10 min 22 s of CPU at ss_1v62_0c
(`signoff sim signoff/pukora.toml model --corner ss_1v62_0c`). The cell,
read path, capacitance and sense decks took 14 s together. The periphery
deck (`lumped`) took 3 min 14 s, the sleep deck 2 min 24 s and the transistor
read (`rowpair`) 4 min 27 s.

Cause: ngspice's expansion of the kit's device subcircuits. The `lumped` deck
gave every column its own gate load on each of the 32 wordlines, 512 devices
more than the periphery holds, and spent 67 s expanding and 25 s parsing
before its first time point. The sleep deck changed `vret` with
`alterparam` and `reset`, which parses the whole netlist a second time, and
both timing decks read four words where three give two reads that flip every
bit.

Fix: the array's load on each wordline is one gate load of the 16 (or 15)
columns' read or write gates and one capacitor of their extracted wiring, at
the top level. The reduced columns of `rowpair` hold their two selected
cells, the read path and one off pair for the other 14 stacks, with the write
bitlines held high as a read leaves them and the write driver as the gate
load of its inputs. `vret` is set by a `.param` after the header, and the
timing decks read word 5, word 10 and word 5. The bench then took 4 min 50 s
at ss (`lumped` 82 s, `sleep` 45 s, `rowpair` about 3 min), and the
model's access time moved by 0.001 ns.
