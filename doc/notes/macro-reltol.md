# A looser tolerance read wrong bits in macro at sf

`reltol=1e-2` in `macro` took 26 % fewer time points than `reltol=3e-3` at
ss (4,110 against 5,523 on the 80-cycle deck), with every sampled `dout`
level within 4.3 mV of the tighter run and no bit errors. In the whole run D
(`bash .ci/run` on commit 2713732, stopped once this was seen) `macro` at
sf_1v62_0c then printed `bit_errors = 3`: the sixteenth read, of row 15
(0x2E0F), put the right word on `dout` 5.3 ns after its clock edge, and
then bits 11, 14 and 15 moved again 17.6 ns after the edge, 4.6 ns after the
clock fell, so that 0xE60F was sampled. The same deck with `reltol=3e-3`
(and a 1 Tohm shunt on every node, which the committed deck does not carry)
read all 48 words right at sf, as the 96-cycle deck did at every corner in
runs B and C.

Cause: not found in the circuit. The deck saves only `clk` and `dout`, and the
only difference between the failing run and the passing ones is the
tolerance, so the second move of `dout` is taken to be an error of the
integration on 2 ns steps, not a race in the read path; the timing margins
of `access` (wordline off before `clkd`, `sae` after the slowest bitline)
are met at sf on 50 ps steps.

Fix: `macro` stays at `reltol=3e-3`.
