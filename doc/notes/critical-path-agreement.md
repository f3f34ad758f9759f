# Critical path against the whole macro

`access`, `energy` and `wake` hold the critical path (`benches/path.sp`). The
first release's whole-macro `access` deck is kept as `access_whole`, with the
same read sequence, and `make access-whole CORNER=...` runs it outside CI.
Every figure below must agree within 2 %, and the comparison is made again
whenever `control`, `decoder`, `io` or the column change.

## On the decoupled array rail (commit 6f51505)

Commit 695b998 gave `header` the array rail's 1 pF of decoupling, which both
netlists take. The whole-macro figures below are `make access-whole`'s deck
(`signoff sim signoff/pukora.toml access_whole --corner ...`, five side by
side, about 12 CPU-minutes a run) on a clone of commit 6f51505, and the
critical-path figures are run O's `access`. Each cell gives the whole macro,
then the critical path, then the difference in percent of the whole macro's
figure; times are after the clock pin crosses half supply.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | sf_1v62_0c | fs_1v98_70c |
|---|---|---|---|---|---|
| `access_ns` | 3.5598 / 3.5598 (+0.00 %) | 5.0744 / 5.0744 (+0.00 %) | 2.8541 / 2.8541 (+0.00 %) | 4.4846 / 4.4846 (+0.00 %) | 3.2728 / 3.2728 (+0.00 %) |
| `dout_edges_max` | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| `t_rd_en_ns` | 0.3256 / 0.3256 (+0.00 %) | 0.4822 / 0.4822 (+0.00 %) | 0.2577 / 0.2577 (+0.00 %) | 0.4136 / 0.4136 (+0.00 %) | 0.2887 / 0.2887 (+0.00 %) |
| `t_rwl_ns` | 0.5041 / 0.5048 (+0.14 %) | 0.7450 / 0.7459 (+0.13 %) | 0.3963 / 0.3969 (+0.17 %) | 0.6473 / 0.6483 (+0.15 %) | 0.4368 / 0.4374 (+0.14 %) |
| `t_sae_ns` | 3.0951 / 3.0951 (+0.00 %) | 4.3993 / 4.3994 (+0.00 %) | 2.4995 / 2.4995 (+0.00 %) | 3.8898 / 3.8899 (+0.00 %) | 2.8737 / 2.8737 (+0.00 %) |
| `t_rbl_trip_ns` | 0.7441 / 0.7450 (+0.11 %) | 1.1366 / 1.1381 (+0.13 %) | 0.5684 / 0.5690 (+0.11 %) | 0.9058 / 0.9070 (+0.13 %) | 0.6769 / 0.6777 (+0.11 %) |
| `t_sout_ns` | 0.8790 / 0.8799 (+0.11 %) | 1.3781 / 1.3797 (+0.12 %) | 0.6586 / 0.6592 (+0.10 %) | 1.0670 / 1.0682 (+0.11 %) | 0.8003 / 0.8010 (+0.10 %) |
| `wl_off_margin_ns` | 0.6499 / 0.6494 (-0.06 %) | 1.0305 / 1.0302 (-0.03 %) | 0.4489 / 0.4488 (-0.03 %) | 0.9201 / 0.9199 (-0.02 %) | 0.5525 / 0.5524 (-0.02 %) |
| `sense_margin_ns` | 2.1103 / 2.1093 (-0.05 %) | 2.8711 / 2.8691 (-0.07 %) | 1.7587 / 1.7582 (-0.03 %) | 2.7250 / 2.7237 (-0.05 %) | 1.9563 / 1.9554 (-0.05 %) |
| `sense_trip_v` | 0.9016 / 0.9016 (+0.00 %) | 0.7901 / 0.7901 (+0.00 %) | 1.0059 / 1.0059 (+0.00 %) | 0.6909 / 0.6909 (+0.00 %) | 1.1208 / 1.1208 (+0.00 %) |

The `energy` and `wake` decks with the whole macro in place of the critical
path (made as in the next section, on the same clone, through a scratch
configuration that differs from `signoff/pukora.toml` only in those two deck
paths and their time limits), against run O:

| figure | whole macro | critical path | difference |
|---|---|---|---|
| `read_energy_pj`, tt_1v80_27c | 3.95414 pJ | 3.95489 pJ | +0.02 % |
| `read_energy_repeat_pj`, tt_1v80_27c | 2.84337 pJ | 2.84349 pJ | +0.00 % |
| `wl_wake_max_v`, ss_1v62_0c | 0.113083 V | 0.113947 V | +0.76 % |
| `wake_ns`, ss_1v62_0c | 1.13562 ns | 1.12731 ns | -0.73 % |

The largest difference is 0.76 % (`wl_wake_max_v` at ss), and 0.17 % among
the access figures (`t_rwl_ns` at ff), as before the decoupling.

## Access, second release's `control`

Runs on commit e9cb2fa (the second release's `control`, before the array
rail's decoupling of commit 695b998, which both netlists take from the same
`header`; run again on it above), each `signoff sim` in one clone, three or
four at a time. Each cell gives the whole macro, then the critical path,
then the difference in percent of the whole macro's figure. Times are after
the clock pin crosses half supply.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | sf_1v62_0c | fs_1v98_70c |
|---|---|---|---|---|---|
| `access_ns` | 3.5598 / 3.5598 (+0.00 %) | 5.0743 / 5.0743 (+0.00 %) | 2.8541 / 2.8541 (+0.00 %) | 4.4846 / 4.4846 (+0.00 %) | 3.2728 / 3.2728 (+0.00 %) |
| `dout_edges_max` | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| `t_rd_en_ns` | 0.3256 / 0.3256 (+0.00 %) | 0.4822 / 0.4822 (+0.00 %) | 0.2577 / 0.2577 (-0.00 %) | 0.4136 / 0.4136 (+0.00 %) | 0.2887 / 0.2887 (+0.00 %) |
| `t_rwl_ns` | 0.5040 / 0.5048 (+0.15 %) | 0.7449 / 0.7459 (+0.14 %) | 0.3962 / 0.3969 (+0.18 %) | 0.6473 / 0.6483 (+0.16 %) | 0.4367 / 0.4374 (+0.15 %) |
| `t_sae_ns` | 3.0951 / 3.0951 (+0.00 %) | 4.3993 / 4.3994 (+0.00 %) | 2.4995 / 2.4995 (+0.00 %) | 3.8897 / 3.8898 (+0.00 %) | 2.8737 / 2.8737 (+0.00 %) |
| `t_rbl_trip_ns` | 0.7440 / 0.7449 (+0.11 %) | 1.1366 / 1.1383 (+0.15 %) | 0.5682 / 0.5688 (+0.10 %) | 0.9057 / 0.9068 (+0.12 %) | 0.6768 / 0.6776 (+0.12 %) |
| `t_sout_ns` | 0.8791 / 0.8801 (+0.11 %) | 1.3789 / 1.3809 (+0.15 %) | 0.6585 / 0.6591 (+0.10 %) | 1.0673 / 1.0684 (+0.11 %) | 0.8003 / 0.8011 (+0.10 %) |
| `wl_off_margin_ns` | 0.6500 / 0.6496 (-0.07 %) | 1.0308 / 1.0304 (-0.04 %) | 0.4491 / 0.4489 (-0.03 %) | 0.9203 / 0.9201 (-0.03 %) | 0.5527 / 0.5525 (-0.03 %) |
| `sense_margin_ns` | 2.1104 / 2.1094 (-0.05 %) | 2.8709 / 2.8685 (-0.08 %) | 1.7590 / 1.7585 (-0.03 %) | 2.7248 / 2.7236 (-0.04 %) | 1.9566 / 1.9556 (-0.05 %) |
| `sense_trip_v` | 0.9016 / 0.9016 (+0.00 %) | 0.7901 / 0.7901 (+0.00 %) | 1.0059 / 1.0059 (+0.00 %) | 0.6909 / 0.6909 (+0.00 %) | 1.1208 / 1.1208 (+0.00 %) |

The largest difference is 0.18 % (`t_rwl_ns` at ff). As on the first
release's `control`, the critical path reads its wordline 0.14 to 0.18 %
later and its bitline and sense crossings up to 0.15 % later, while `sae`,
which sets the access time, agrees to four digits.

| runs | folders | CPU time |
|---|---|---|
| whole macro, `make access-whole CORNER=...` | `build/access_whole/<corner>` | 29.7 CPU-minutes for tt, ss and ff side by side, about 10 a run |
| critical path, `signoff sim signoff/pukora.toml access --corner ...` | `build/access/<corner>` | |

## Energy and wake, second release's `control`

The same commit, the whole-macro figures from the `energy` and `wake` decks
generated with the whole macro in place of the critical path
(`stimulus.deck` of each bench with its top set to `pukora`, through a
scratch configuration that differs from `signoff/pukora.toml` only in those
two deck paths), the critical-path ones from the committed decks:

| figure | whole macro | critical path | difference |
|---|---|---|---|
| `read_energy_pj`, tt_1v80_27c | 3.9481 pJ | 3.9488 pJ | +0.02 % |
| `read_energy_repeat_pj`, tt_1v80_27c | 2.8437 pJ | 2.8439 pJ | +0.01 % |
| `wl_wake_max_v`, ss_1v62_0c | 0.1174 V | 0.11827 V | +0.74 % |
| `wake_ns`, ss_1v62_0c | 1.1344 ns | 1.1265 ns | -0.70 % |

Every figure agrees within 2 % at every corner it was run at.

## First release's `control`

The comparison as first made, on the first release's `control`:

### Access

Each cell gives the whole macro, then the critical path, then the difference
in percent of the whole macro's figure. Times are after the clock pin crosses
half supply.

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | sf_1v62_0c | fs_1v98_70c |
|---|---|---|---|---|---|
| `access_ns` | 3.5050 / 3.5050 (+0.00 %) | 4.9894 / 4.9894 (+0.00 %) | 2.8016 / 2.8016 (+0.00 %) | 4.6504 / 4.6504 (+0.00 %) | 3.1044 / 3.1044 (+0.00 %) |
| `t_rd_en_ns` | 0.3437 / 0.3437 (+0.00 %) | 0.5059 / 0.5059 (+0.00 %) | 0.2713 / 0.2713 (+0.00 %) | 0.4257 / 0.4257 (+0.00 %) | 0.3101 / 0.3101 (+0.00 %) |
| `t_rwl_ns` | 0.5206 / 0.5214 (+0.14 %) | 0.7718 / 0.7728 (+0.13 %) | 0.4119 / 0.4125 (+0.14 %) | 0.6629 / 0.6640 (+0.16 %) | 0.4600 / 0.4607 (+0.14 %) |
| `t_rbl_trip_ns` | 0.7615 / 0.7623 (+0.11 %) | 1.1655 / 1.1672 (+0.15 %) | 0.5836 / 0.5841 (+0.08 %) | 0.9229 / 0.9240 (+0.12 %) | 0.7010 / 0.7018 (+0.11 %) |
| `t_sout_ns` | 0.8972 / 0.8981 (+0.10 %) | 1.4077 / 1.4097 (+0.15 %) | 0.6751 / 0.6756 (+0.08 %) | 1.0852 / 1.0863 (+0.11 %) | 0.8254 / 0.8263 (+0.11 %) |
| `t_sae_ns` | 3.0547 / 3.0547 (-0.00 %) | 4.3477 / 4.3476 (-0.00 %) | 2.4447 / 2.4447 (-0.00 %) | 4.0841 / 4.0841 (-0.00 %) | 2.7069 / 2.7069 (-0.00 %) |
| `wl_off_margin_ns` | 0.5547 / 0.5542 (-0.10 %) | 0.8690 / 0.8687 (-0.03 %) | 0.4134 / 0.4132 (-0.06 %) | 0.6883 / 0.6880 (-0.04 %) | 0.5078 / 0.5067 (-0.22 %) |
| `sense_margin_ns` | 2.0513 / 2.0503 (-0.05 %) | 2.7885 / 2.7861 (-0.09 %) | 1.6891 / 1.6887 (-0.03 %) | 2.9008 / 2.8997 (-0.04 %) | 1.7645 / 1.7636 (-0.05 %) |
| `sense_trip_v` | 0.9016 / 0.9016 (+0.00 %) | 0.7901 / 0.7901 (+0.00 %) | 1.0059 / 1.0059 (+0.00 %) | 0.6909 / 0.6909 (+0.00 %) | 1.1208 / 1.1208 (+0.00 %) |
| `dout_edges_max` | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |

The largest difference is 0.22 % (`wl_off_margin_ns` at fs). The critical path
reads its wordline 0.13 to 0.16 % later at every corner and its bitline and
sense crossings up to 0.15 % later, while `sae`, which sets the access time,
agrees to five digits.

| runs | commit | folders | CPU time of one run |
|---|---|---|---|
| whole macro, `signoff sim signoff/pukora.toml access_whole` | 00bb3a4 | `build/sim/access_whole_<corner>` | 5.9 to 7.6 min |
| critical path, `signoff sim signoff/pukora.toml access` | 1c2880f | `build/sim/final_access_<corner>` | 4.4 to 4.8 min |

The whole-macro runs were made from the working copy that became commit
00bb3a4, with `benches/access_whole.sp`, the cells and the extraction checked
against it by checksum.

### Energy and wake

| figure | whole macro | critical path | difference |
|---|---|---|---|
| `read_energy_pj`, tt_1v80_27c | 4.23921 pJ | 4.23929 pJ | +0.00 % |
| `read_energy_repeat_pj`, tt_1v80_27c | 3.20427 pJ | 3.20465 pJ | +0.01 % |
| `wl_wake_max_v`, ss_1v62_0c | 0.115836 V | 0.116273 V | +0.38 % |
| `wake_ns`, ss_1v62_0c | 1.16088 ns | 1.15569 ns | -0.45 % |

The whole-macro figures come from the `energy` and `wake` decks of commit
1c2880f with the harness on `pukora` (scratch copies under `build/scratch/`,
the wake's also saving `vdda`), in `build/sim/final_energy_whole_tt_1v80_27c`
(3.5 CPU-minutes) and `build/sim/wake_whole_ss_1v62_0c` (2.9 CPU-minutes).
The critical-path figures are those of `build/sim/final_energy_tt_1v80_27c`
(2.3 CPU-minutes) and `build/sim/final_wake_ss_1v62_0c` (1.5 CPU-minutes).
The short whole-macro wake reads what the first release's 2 us `wake` deck
read at ss on the same 0.5 ns steps, to six digits.
