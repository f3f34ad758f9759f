# Length of the sleep in macro

The second sleep of `macro` must last until the array rail has settled on
`vret`, so that the read-back after it shows retention at the retention
voltage, and must end while `vddp` is still up, so that the wake after it is
the short sleep of design review finding R20, in which `vddp` is still good
as `sleep` falls. (The probes below ran on a `control` whose `vddp` detector
still followed `vddp` in sleep; the detector is now held low through the
sleep, and `vddp` is what the criterion holds.) Both ends are stated in
`benches/stimulus.py` (`VDDA_SETTLED_V`, `VDDP_KEPT_FRACTION`):

| quantity at the fall of `sleep` | criterion |
|---|---|
| `vdda` against `vret` (`sleep_end_vdda_v`) | within 5 mV |
| `vddp` (`sleep_end_vddp_v`) | above 0.8 of `vdd` |

`benches/measure.py` prints both figures with every run of `macro` and fails
the run when either is outside its criterion, because its `retention_errors`
would then not mean what the row says.

## Rails in sleep

A copy of the whole-macro deck that starts awake with `dout` low, enters
sleep from an idle cycle and sleeps for 2.2 us with `clk` running (2 ns
steps, `reltol=3e-3`) was run through `signoff sim` at the three corners
that bound the two rails: ss for the slowest array switch, and ff and fs for
the fastest decay of `vddp`. Times are after the rise of `sleep`.

| corner | `vdda` within 5 mV of `vret` from | `vdda` offset at 123 ns | `vddp` at 123 ns | `vddp` below 0.8 `vdd` at | `vg` falls at |
|---|---|---|---|---|---|
| ss_1v62_0c | 70.5 ns | +0.36 mV | 1.555 V (0.96 `vdd`) | not within 2.2 us | not within 2.2 us |
| ff_1v98_70c | 19.1 ns | -1.27 mV | 1.675 V (0.85 `vdd`) | 187 ns | 1,727 ns, `vddp` at 0.86 V |
| fs_1v98_70c | 18.7 ns | -2.04 mV | 1.783 V (0.90 `vdd`) | 357 ns | 2,049 ns, `vddp` at 0.93 V |

At ss the array rail settles with a time constant of about 18 ns. At ff and
fs it settles a millivolt or two under `vret`, the drop of the array's
leakage across the `vret` switch, and stays there. So the criterion on
`vdda` is set at 5 mV and not tighter.

The sleep is four idle cycles after the one in which `sleep` rises, 123.2 ns
from the rise of `sleep` to its fall (`SLEEP_CYCLES`). That is 53 ns more
than ss needs and 64 ns short of the point at which `vddp` falls under
0.8 `vdd` at ff. A sleeping cycle costs about 1 CPU-second, so the length is
set by these two rails and not by cost.

## `dout` must be low as sleep rises

The first cut of the deck entered sleep with 0xAAAA on `dout`, the last word
read. Its run at ss printed `vddp` at 0.663 V at the end of the sleep and
the run at tt 0.527 V. Each `dout` bit that holds a 1 keeps its driver's
pull-up on, from `vddp`, against the `dout` clamp that `sleep` turns on, so
`vddp` fell from 1.60 V to 0.91 V within 5 ns of the rise of `sleep` at ss
and then decayed slowly near a threshold voltage. `dout` itself was under
0.11 V within 2 ns. The circuit meets its pin table in this, but a wake from
such a sleep starts with the `vddp` detector low, which is not the case that
R20 is about.

So `macro` reads word 3 back, clears it and reads it again before the sleep,
and `dout` holds 0x0000 as `sleep` rises. The write that must be ignored
after the wake puts 0xFFFF on the cleared word, so every bit it lands shows
in `retention_errors`. The three cycles cost about 30 CPU-seconds a run.

## The second wake before the ready flop was fixed

On the first release's ready flop, the wake with `clk` low set `ready`
without an edge of `clk`, as R20 describes, and the ignored write landed:

| run (`signoff sim`, ss_1v62_0c) | `vddp` at the wake | `retention_errors` |
|---|---|---|
| first cut of `macro`, 2 ns steps, `reltol=3e-3` | 0.663 V | 16 |
| the same deck, 0.5 ns steps, default tolerance | 0.663 V | 16 |
| the sleep and second wake alone, from an awake start with `dout` low | 1.555 V | 16 |

In the last run `ready` crossed half supply 1.0 ns after the fall of `sleep`,
with `clk` still low, and the write wordline of word 3 rose at the next edge.

The first cut at tt, with `vddp` at 0.527 V at the wake, read no error, so a
sleep that lets `vddp` fall does not show the fault at every corner. The
sleep and second wake of the committed deck alone (from an awake start, the
array at the inverse with word 3 cleared, gear integration as in `macro`) on
the first release's flop showed it at the other four corners:

| corner | `vddp` 1 ns before the wake | `ready` at half supply after the fall of `sleep` | `retention_errors` |
|---|---|---|---|
| tt_1v80_27c | 1.76 V | 0.60 ns | 16 |
| ff_1v98_70c | 1.70 V | 0.45 ns | 16 |
| sf_1v62_0c | 1.57 V | 0.75 ns | 16 |
| fs_1v98_70c | 1.80 V | 0.55 ns | 16 |

On the
ready flop clocked by `clk` gated low in sleep, `macro` reads every word
right after the second wake at all five corners:

| corner | `sleep_end_vdda_v` less `vret` | `sleep_end_vddp_v` | `retention_errors` |
|---|---|---|---|
| tt_1v80_27c | +0.1 mV | 1.7569 V (0.98 `vdd`) | 0 |
| ss_1v62_0c | +0.8 mV | 1.5725 V (0.97 `vdd`) | 0 |
| ff_1v98_70c | -1.3 mV | 1.6954 V (0.86 `vdd`) | 0 |
| sf_1v62_0c | +2.4 mV | 1.5745 V (0.97 `vdd`) | 0 |
| fs_1v98_70c | -2.0 mV | 1.8059 V (0.91 `vdd`) | 0 |

sf, which the rails runs above did not cover, ends closest to the criterion on
`vdda`, 2.6 mV inside it, and ff closest to the one on `vddp`.
