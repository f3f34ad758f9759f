# The whole-macro operating point fell back to gmin stepping

With every latch set by `.ic`, ngspice's direct Newton iteration for the
whole-macro operating point failed at some corners and fell back to dynamic
gmin stepping. In run C (commit 6ca7e1d) that happened in 5 of the 16
whole-macro runs: `macro` at sf and ff, `access` at tt and ff, and `energy`
at tt. The solution it reached is the intended one: every logic node sits at
a rail, and the only nodes between the rails are the inner nodes of stacks
whose devices are both off (the tristate inverters of closed latches, the
NAND stacks of deselected rows and the write drivers). Those nodes are the
same at ss, where the direct solution succeeds, so they are not what stops it.

Measured on copies of the 80-cycle `macro` deck cut to its operating point
(`tran 0.1p 0.2p`, with `reltol=3e-3`), through `signoff sim`, with up to five
other whole-macro runs beside them:

| deck options | corner | analysis time | what happened |
|---|---|---|---|
| `rshunt=1e12` | ss_1v62_0c | 104 s | direct solution |
| `rshunt=1e12` | sf_1v62_0c | 403 s | 100 direct iterations failed, then gmin stepping, although a 2 ns cut of the old 96-cycle deck had solved directly with the shunt |
| `itl1=1000` (an earlier run, old deck) | sf_1v62_0c | over 8 min | no direct solution |
| `rshunt=1e12 gminsteps=0` (source stepping) | sf_1v62_0c | over 13 min | stopped unfinished |
| `itl1=40` | sf_1v62_0c | 122 s | gmin stepping failed too, and the transient stopped at its first point |
| `rshunt=1e12 noopiter` | sf_1v62_0c | 164 s | gmin stepping from the start |
| `rshunt=1e12 noopiter` | ss_1v62_0c | 151 s | gmin stepping from the start, every node within 0.1 mV of the direct solution |

The whole 80-cycle `macro` run at sf with `rshunt=1e12` fell into gmin
stepping as well, and no committed deck carries a shunt.

The failed direct iterations cost about 2.4 s each against 0.75 s for a
gmin step. So the harness now sets `.option noopiter` for every whole-macro
deck: 47 s more where the direct solution succeeded, 4 minutes less where it
failed, and no run depends on whether Newton happens to converge. In run E
(`bash .ci/run` on commit 60c2564) all 16 whole-macro runs went through gmin
stepping to completion and none fell back to source stepping. Why the
direct iteration fails at some corners and not at others was not found; the
fix of that cause stays open.
