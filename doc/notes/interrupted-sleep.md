# Interrupted sleep

The `interrupted_sleep` testbench holds the whole macro to a stimulus that
`macro`'s integration settings were not chosen on. It starts awake with
checkerboard in the array, writes a different word to every row and reads
them back, and then breaks the pins' protocol: `sleep` rises during a write
burst, 2 ns after the rising edge of a write with `en` still high, and the
next edge carries a write in sleep with `en` high. After 12 more cycles
asleep with `clk` running, `vddp` has collapsed, and the macro wakes with
`clk` low, as in `macro`'s second wake, and reads every word again.
`benches/stimulus.py` generates the deck, and the testbench is run outside
CI.

| cycles | access | pins |
|---|---|---|
| 0 to 15 | write of a different word to each row | |
| 16 to 31 | read of every word | |
| 32 to 34 | writes of the inverse words to rows 7, 8 and 9 | `sleep` rises 2 ns after the edge of cycle 34 |
| 35 | write of the inverse word to row 10, which must be ignored | asleep, `en` high |
| 36 to 47 | idle | asleep, `clk` running |
| 48 | idle | `sleep` falls 6 ns before the edge, with `clk` low, and the edge comes before `ready` |
| 49 to 64 | read of every word | |

The interrupted write to row 9 may land in part, so its word is not judged
after the interruption. Every other read is judged, 31 words in all.

| figure | meaning |
|---|---|
| `bit_errors` | wrong bits in the judged reads, a bit between the logic levels counting as wrong |
| `judged_words` | reads judged (31) |
| `wake_vddp_v` | `vddp` at the fall of `sleep` |

## Integration settings

The deck runs on `macro`'s settings: gear at the default tolerances, with
steps of at most 0.5 ns. `interrupted_sleep_half` is the same deck on steps
of at most 0.25 ns.

A whole-macro deck can read wrong bits that the circuit does not produce. A
step that the step control accepts can move many storage nodes at once with
no wordline on their rows, a second solution of the step's implicit
equations (see Wrong words after the second wake at ff). Such an error count
depends on the stimulus as well as on the settings, so settings that leave
`macro`'s own counts unchanged can still fail elsewhere. With twice the
default truncation-error tolerance (`trtol=14`), which `macro` used in the
second release, a deck of the same kind on commit b96c60e read 7 wrong bits
at tt in words 0, 5 and 10, none of them the interrupted word, and every
word right on steps of 0.25 ns or at the default `trtol` (Design review of
the pukora plan, section R37). `macro` therefore runs at the default
`trtol`.

An error count of `macro` or of any other whole-macro deck is believed only
once the same deck on half the largest step agrees with it.

## Runs

Both decks were run at tt_1v80_27c through `signoff sim`, on the netlist
of commit b96c60e with the array rail's decoupling as `nfet_01v8` gate
capacitance and without the replica column, with up to eight runs side by
side on 8 cores.

| deck | largest step | time points | CPU-minutes | `bit_errors` | `judged_words` | `wake_vddp_v` |
|---|---|---|---|---|---|---|
| `interrupted_sleep` | 0.5 ns | 8,710 | 27 | 0 | 31 | 0.442 V |
| `interrupted_sleep_half` | 0.25 ns | 11,575 | 32 | 0 | 31 | 0.442 V |

The two agree, so the count of 0 stands at tt. The interrupted write landed
whole there (word 9 read back as 0x7F96 after the wake), and the write in
sleep was ignored. The deck at `trtol=14` was stopped by the machine's
out-of-memory killer while other whole-macro runs loaded, so it has not shown
whether this deck catches the settings that the earlier deck caught.

With the replica column, on the cells of commit 11f868a (the replica drawn and
extracted, the column too), the deck on `macro`'s settings read every judged
word right at all five corners, each run through `signoff sim` with up to
eight runs side by side:

| corner | time points | wall minutes | `bit_errors` | `judged_words` | `wake_vddp_v` |
|---|---|---|---|---|---|
| tt_1v80_27c | 8,664 | 31 | 0 | 31 | 0.471 V |
| ss_1v62_0c | 8,628 | 33 | 0 | 31 | 0.611 V |
| ff_1v98_70c | 8,658 | 23 | 0 | 31 | 0.335 V |
| sf_1v62_0c | 8,839 | 38 | 0 | 31 | 0.643 V |
| fs_1v98_70c | 8,709 | 30 | 0 | 31 | 0.102 V |

`interrupted_sleep_half`, the same deck on steps of at most 0.25 ns, then
ran at the five corners side by side on the same cells (commit 9cb7626) and
agreed everywhere, so the count of 0 stands at every corner:

| corner | time points | wall minutes | `bit_errors` | `judged_words` | `wake_vddp_v` |
|---|---|---|---|---|---|
| tt_1v80_27c | 11,515 | 25 | 0 | 31 | 0.472 V |
| ss_1v62_0c | 11,207 | 26 | 0 | 31 | 0.611 V |
| ff_1v98_70c | 11,602 | 24 | 0 | 31 | 0.335 V |
| sf_1v62_0c | 11,512 | 28 | 0 | 31 | 0.643 V |
| fs_1v98_70c | 11,574 | 24 | 0 | 31 | 0.102 V |

## Running

`make interrupted-sleep CORNER=tt_1v80_27c` runs the deck at one corner into
`build/interrupted_sleep/CORNER`, and `make interrupted-sleep-half` runs the
half-step deck into `build/interrupted_sleep_half/CORNER`. A run of either
takes about 30 CPU-minutes at tt and holds 3 GB.
