# Whole-macro decks capped at a 20 ps step

The first whole-macro decks ran `tran 20p`. ngspice takes the smaller of the
print step and a fiftieth of the run as its largest time step, so every
cycle cost at least 1,300 steps of 3,258 devices, and the seven-cycle
`access` deck at ss had not finished after 15 minutes.

The decks now run `tran 0.5n`. Edges are still resolved by the truncation
error control, which cuts the step to a few picoseconds where a node moves,
and the flat parts of each phase take 0.5 ns steps.
