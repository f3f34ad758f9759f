# Whole-macro operating point stuck in gmin stepping

With only the cells set by `.ic`, the operating point of `energy`, `retention`
and `standby` failed its direct Newton solution and fell back to dynamic gmin
stepping. At 0.6 s an iteration for 3,258 devices that ran past the 30 minute
limit of a sign-off run (`retention` at ss timed out, `energy` at ss had not
left the operating point after 28 minutes), while `access` and `timing` came
through the same fallback in a few minutes.

The decks now set every latch by `.ic` (the 20 input latches, the `en` and
`we` latches, the 16 output latches, both stages of the `ready` flop) to the
state the bench starts in, and give `vddp` and `vdda` a `.nodeset` at their
rail. On the `energy` deck at ss the operating point then took 4.8 s.
