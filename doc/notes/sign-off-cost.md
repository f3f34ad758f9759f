# Sign-off over its time budget

The first whole sign-off took 79 minutes and about 366 CPU-minutes on
8 cores, and a second run of it on a busier machine reached the 120 minute
bench limit. The sign-off must stay within 40 minutes and 200 CPU-minutes.

Each lever was measured on one bench at one corner before it was kept:

| lever | measured effect |
|---|---|
| KLU for every transient | the same time points and waveforms, the matrix solve about ten times faster, the whole run about three times faster where the solve dominated |
| `access` carries the timing margins, `wake` the retention read-back | 16 whole-macro runs in place of 20, each saving 3 to 5 minutes before its first time point |
| `macro` on 2 ns steps with `reltol=3e-3` | transient time of eight cycles at ss from 142 s to 84 s |
| `standby` on 2 ns steps with charge meters | the figure converged (0.14 % against 1 ns) at about 7 minutes a run |
| `macro` reads its starting words from `.ic` in place of writing and reading a third pattern (80 cycles, not 96) | 5,523 time points at ss against 6,617 |
| `reltol=1e-2` in `macro` | 4,110 time points at ss against 5,523 and 943 CPU-seconds against 1,209, but three wrong bits at sf, not taken (`doc/notes/macro-reltol.md`) |
| every whole-macro operating point straight to gmin stepping (`noopiter`) | 164 s of analysis at sf against 403 s, 151 s at ss against 104 s (`doc/notes/operating-point-gmin.md`) |
| `access` paced at 0.1 ns for 1.1 ns around each clock edge | 4 % more time points, bought for step convergence at ff |
| `wake` on 2 ns steps with only its wake paced at 0.5 ns | 19 % fewer time points, but `wl_wake_max_v` 2.1 % low, not taken |
| `reltol=3e-3` in `wake` | `wl_wake_max_v` 0.039 V against 0.116 V at ss, not taken |

The whole run B (`bash .ci/run` on commit 3ed4aee) took 75 minutes and
346 CPU-minutes, and run C (the same on commit 6ca7e1d, on a quieter machine)
58 minutes and 282 CPU-minutes. The work the sign-off does grew at the same
time: the column is simulated from its extraction in every whole-macro deck,
`access` resolves its edges on 50 ps steps at all five corners, and `read`
adds 60 mismatch samples.

Run E (the same on commit 60c2564, with the 80-cycle `macro`, `noopiter` and
the paced `access`) took 55 minutes and 274 CPU-minutes. Of its 270
run-minutes, `macro` took 112.5 (five runs of 21 to 23 minutes), `wake` 60.2
and `access` 50.6. Before its first time point each whole-macro run spends
about 1.5 minutes reading the netlist and 2.5 minutes on gmin stepping, which
no deck option shortened, and the rest is the transient at 15 to 20
CPU-seconds a cycle, three quarters of it in the kit's device evaluation for
3,258 transistors. The budget would be met only with fewer cycles or corners
of `macro` and `wake`, or a shorter sleep in `wake`, which would drop or
weaken checks of `array_pattern` and `retention`. Run F (the same decks on
commit cbdaf31, on a quieter machine) took 51 minutes and 251 CPU-minutes,
and run G (on commit 30bedf5) 48 minutes and 242 CPU-minutes, the best
measured figure. Moving `wake` ahead of `access` in the
configuration did not change the order in which signoff started the runs.

Run H (the same on commit d31adfd) is the first with the `model`, `bist` and
`bist_flow` benches and the fault on `word_errors`. It took 64 minutes and
305 CPU-minutes: `model` added 28.9 run-minutes at five corners (5.3 to 6.7
minutes each), `bist_flow` 3.7, and the planted faults 339 s of wall time at
the end, most of it `model` at ss and ff for the `sae` fault. The transistor
decks took what they took in run G. The three `wake` runs started 31 to 39
minutes into the run, after every run that a locked row needs, and ended
last, so the wall time grew by more than the added work spread over six
cores.

Run I (commit 06d339d) moved the four wake rows ahead of the other project
rows in `signoff/pukora.toml`. The wake runs then started 27 minutes into the
run, after the runs of the locked rows, and the run took 52 minutes and
285 CPU-minutes with the same values as run H. The CPU time fell with the
machine's load (no other work ran beside it), not with the decks.

Run J (commit 87d2a99, the same decks) took 50 minutes and 279 CPU-minutes
with the same values, the best measured figure.

The run-minutes of each bench in runs H and I, each run on a core of its own,
six side by side:

| bench | runs | run-minutes in run H | in run I |
|---|---|---|---|
| `macro` | 5 | 95.4 | 95.8 |
| `wake` | 3 | 58.8 | 55.3 |
| `access` | 5 | 56.4 | 48.3 |
| `model` | 5 | 28.9 | 25.1 |
| `read` | 60 | 14.0 | 15.4 |
| `standby` | 2 | 13.6 | 11.1 |
| `snm` | 300 | 8.4 | 7.4 |
| `energy` | 1 | 5.4 | 5.1 |
| `bist_flow` | 1 | 3.7 | 2.8 |
| `write` | 30 | 2.5 | 2.6 |
| `rbl_hold` | 1 | 0.4 | 0.3 |
| `bist` | 1 | under 0.1 | under 0.1 |

The planted faults took 339 s (run H) and 312 s (run I) more at the end, most
of it `model` at ss and ff for the `sae` fault. On a 2-core machine the
sign-off of run J would take about 140 minutes, over CI's 120, and the same
work on another 8-core machine took 64 minutes and 355 CPU-minutes.

## Second release

The second release changes what holds each figure rather than the decks'
settings. Timing, energy and the wake's wordline glitch moved to a critical
path of 2,362 devices that reads within 0.5 % of the whole macro
(`doc/notes/critical-path-agreement.md`), and the separate whole-macro `wake`
deck went into `macro`, which now starts asleep, wakes twice and sleeps
between, so 7 whole-macro runs are left of 16 (five of `macro`, two of
`standby`).

Levers of the critical-path decks and `standby`, measured on one bench at one
corner:

| lever | measured effect | kept |
|---|---|---|
| `access`, `energy` and `wake` on the critical path | `access` 4.4 to 4.8 CPU-minutes a corner against 5.9 to 7.6 on the whole macro, `wake` 1.5 against 19 | yes |
| `standby` from its operating point in sleep, three clock periods | about 2 CPU-minutes a run less, but the figure moved by -9 % at tt and +15 % at ff (`doc/notes/standby-settled-start.md`) | no |

## macro with the wake and retention read-backs

`macro` now starts asleep, wakes twice and carries `wake_errors` and
`retention_errors` at all five corners, which the whole-macro `wake` deck
carried at three. Its levers were measured on single `signoff sim` runs:

| lever | measured effect |
|---|---|
| the inverse pattern is read back after the sleep, so those reads are also the retention reads | 16 cycles fewer than reading the pattern and the retention words apart |
| the sleep ends once `vdda` is within 5 mV of `vret` with `vddp` still up, 123 ns, in place of 1 us | under 5 periods asleep in place of 38, at about 1 CPU-second a sleeping cycle |
| word 3 read back and cleared before the sleep, so `dout` is low and `vddp` stays up | 3 cycles more, about 30 CPU-seconds a run |
| a start from `.ic` alone (`uic`) | 31 CPU-seconds less a run at ss, but a false start, not taken (`doc/notes/macro-start-without-operating-point.md`) |
| gear integration in place of trapezoidal | 35 % more time points at tt, taken because the trapezoidal run flipped 25 cells (`doc/notes/macro-integration-method.md`) |

The deck runs 90 cycles. Its five runs took 84.6 CPU-minutes (16.1 to
18.5 minutes each, three of them side by side with other work on the
machine), against 95.4 run-minutes of `macro` and 58.8 of `wake` in run H.

Run K (`bash .ci/run` on a clean clone of commit f384613, the first whole run
of the second release) took 29 minutes 19 s and 155 CPU-minutes (153.1 user
and 1.9 system) with `-j 6`. Its `macro` runs took 15.0 to 16.0 minutes each
(77.6 in all), `access` 21.3, `model` 19.2, `read` 8.3, `standby` 6.8 and
`wake` 3.6, and the planted faults 230 s of wall time at the end. It ended in
SIGNOFF FAIL, because `macro` at fs read 33 wrong bits that its own cut did
not (`doc/notes/macro-integration-method.md`); `macro` then moved to the
default tolerance.

Run L (the same on commit e6566b3, `macro` at the default tolerance on 2 ns
steps) took 35 minutes 34 s and 184 CPU-minutes (182.0 user and 2.0 system),
with three single runs of `macro` beside it for its last 16 minutes. Its five
`macro` runs took 103.2 run-minutes against run K's 77.6, `model` 23.6 and
`access` 22.6, and the planted faults 272 s of wall time. It ended in SIGNOFF
FAIL, because `macro` at ff read 56 wrong bits after the second wake
(`doc/notes/macro-integration-method.md`); `macro` then moved to steps of at
most 1 ns.

Run M (the same on commit 282c6b6, `macro` on steps of at most 1 ns) took
35 minutes 30 s and 184.9 CPU-minutes (183.1 user and 1.8 system), with three
single `macro` runs beside it for its last 14 minutes. Its five `macro` runs
took 101.5 run-minutes, about as many as run L's, since the default tolerance
already held most steps under 1 ns. It is within the 200 CPU-minutes, and over
the 30 minutes of wall time aimed at. It ended in SIGNOFF FAIL on
`array_pattern` and `retention` at ff (`doc/notes/macro-ff-second-wake.md`),
which `signoff/pending` now lists.

Run N (the same on commit 695b998, `macro` on steps of at most 0.5 ns and
the array rail decoupled, `-j 6` with nothing beside it) took 66 minutes 13 s
and 361.2 CPU-minutes (356.9 user and 4.3 system), and ended both
configurations in SIGNOFF PASS. Its five `macro` runs took 200.7 run-minutes
(37.6 to 42.3 each, so the bench's time limit went from 40 to 60 minutes),
`model` 40.4 and `access` 40.3. The benches whose decks had not changed since
run M took 1.9 to 2.3 times their run-M times (`snm`, `read`, `write`,
`bist_flow`), so the machine ran about twice as slow as in run M, and the
0.5 ns steps of `macro` added 14 % time points on top. The budget is listed
in `signoff/pending` with these figures.

## After run N: levers measured on the same machine

Run M's own critical-path `wake` deck (commit e9cb2fa) at tt took 2.1
CPU-minutes alone on the machine after run N and again before these
measurements, and 2.05 to 2.2 each with six copies side by side, against
1.6 in run M. Runs side by side do not slow each other here; the machine
itself is slower than in run M. The `access` deck of commit f03c158 at ss took
8.4 CPU-minutes alone, against 7.2 run-minutes in run N, so the machine ran
as it did for run N.

Each lever below was run through `signoff sim` on a clone of f03c158 with
only that change, against the run-N figures of the same deck:

| lever | measured effect | kept |
|---|---|---|
| `access` with a largest step of 0.1 ns in place of 50 ps, the pacing after each rising edge as it is | 2,526 time points against 4,551 at ss, 5.7 CPU-minutes against 8.4; at ff `wl_off_margin_ns` moved by -1.86 % and `t_rd_en_ns` by -1.52 % | no: the same step in `model` moved `t_out_ns` at ff by -2.59 % (6.5 CPU-minutes against 8.5 at ss) |
| `access` with a largest step of 0.5 ns and `trtol=1` | 1,842 time points, 5.6 CPU-minutes at ss; every figure within 1.8 % at ss and ff | no: the same saving as 0.1 ns steps, with a tighter tolerance that the step-halving check would have to follow |
| `access` with a largest step of 0.5 ns alone | 1,117 time points, 4.0 CPU-minutes at ss; `access_ns` at ff 11.5 % short | no |
| the `sae` fault aimed at `dout_edges` (`access` at ss, one run) in place of `word_errors` (`model` at ss and ff) | the patched `access` at ss read `dout_edges_max` = 2 and `sense_margin_ns` = -1.18 ns, 8.1 CPU-minutes against about 17 | no: it is the fault that shows the model's word-error row catching a slip |
| `macro` at `trtol=14`, twice the default truncation-error tolerance | 10,809 to 11,043 time points against 13,132 to 13,544 (18 % fewer), 32 to 36 CPU-minutes a run with five side by side; `bit_errors`, `wake_errors` and `retention_errors` 0 at all five corners, `sleep_end_vdda_v` unchanged and `sleep_end_vddp_v` within 3 mV | yes |

The critical path's fixed cost was measured on the `access` deck at ss: ngspice
spent 86 s expanding its 2,362 kit devices into 484,921 lines (each device a
subcircuit that carries the kit's model bins) and 9 s more on the operating
point, so each of its 16 runs a sign-off (`access`, `model`'s transistor read,
`wake`, `energy` and the `sae` fault's two `model` runs) starts with about
1.6 CPU-minutes before its first time point.

Run O (`bash .ci/run` on a clean clone of commit 6f51505, with `macro` at
`trtol=14`, matplotlib, Pillow and pytest uninstalled first, `-j 6` with
nothing beside it) took 60 minutes 11 s and 325.4 CPU-minutes (320.4 user
and 5.0 system), and ended both configurations in SIGNOFF PASS with every
figure as in run N but `macro`'s `sleep_end_vddp_v` (within 3 mV). Its five
`macro` runs took 165.0 run-minutes (31.3 to 35.2 each) against run N's
200.7, and all its benches 304.0 against 339.7; the planted faults took 481 s
of wall time at the end.

Why the budget stays open: `macro` must run whole at all five corners
(`array_pattern` names every corner, and `wake_errors` and `retention_errors`
follow it), and its 3,258 devices cost about 0.15 CPU-seconds a time point
here. 90 cycles at 0.5 ns steps need at least 4,835 time points, and the
pins' edges and the circuit's own about 6,000 more; the looser settings that
would take fewer (2 ns or 1 ns steps, `reltol=3e-3`) flipped cells at one
corner or another. In run O the five runs took 165 CPU-minutes and the other
benches 139, on a machine on which run M's own decks run 1.3 to 2.3 times as
long as in run M.

## Run P, the replica-timed read

Run P (`bash .ci/run` on a clean clone of commit 8691a08, matplotlib,
Pillow and pytest uninstalled first, `-j 6` with nothing beside it) took
62 minutes 14 s and 342.4 CPU-minutes (338.3 user and 4.1 system), and ended
the three configurations (column, replica, pukora) in SIGNOFF PASS. Against
run O it adds 17 CPU-minutes:

| cause | run-minutes, run O | run P |
|---|---|---|
| `macro` at the default `trtol` (13,238 to 13,547 time points against 10,809 to 11,043), 151 devices more | 165.0 | 180.5 |
| `read` with the drawn replica beside the column, device bypass on | 21.8 | 27.1 |
| the critical-path benches (`access`, `model`, `wake`, `energy`) with the replica whole | 88.3 | 89.2 |
| the replica's own configuration (DRC, LVS, extraction, `replica_fire` at three corners) | | about 1 minute of wall time |

`trtol=14` cannot be kept: on the interrupted-sleep deck it read 7 wrong
bits at tt that the default `trtol` reads right (Design review of the pukora
plan, R37). The lever measured on one bench at one corner is device bypass in
the `read` deck: a paired `signoff sim` of three samples at ss took 80.8
CPU-seconds against 105.2 (23 % less) and moved every figure by at most
0.15 %. It is kept in `read` alone, where it saved about 8 run-minutes, short
of the 17 that the release adds. Bypass in `macro` was not tried, because a
count there must be checked at every corner and on half the largest step
before it is believed. The budget of 200 CPU-minutes stays open in
`signoff/pending` with run O's 325 CPU-minutes as its best figure, and run P
ends within the 75 minutes that hold in its place.
