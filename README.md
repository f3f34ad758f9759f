# pukora

pukora is a 16-word by 16-bit SRAM macro on SKY130 built from 8T cells. It holds
the digital predistortion table of a polar NB-IoT transmitter: each word is one
table entry, 9 bits of AM-AM (bits 8:0) and 7 bits of AM-PM correction (bits
15:9), written once after calibration and read on every cycle of a 38.4 MHz
clock during a burst. In power-save sleep the periphery is switched off and the
array moves to a 1.0 V retention rail.

The cell's two-transistor read stack (a read transistor gated by RWL in series
with a pull-down gated by the stored node) decouples the read from the storage
latch, so a read never disturbs the cell and the read margin does not shrink
with the supply. The read is self-timed: a replica column beside column 15
discharges its own bitline through two cells that always read, and its
detector opens the output latch, so the sense time follows the read current
across process, supply and temperature. Every device is `nfet_01v8` or
`pfet_01v8`, the array rail's decoupling included, which is gate capacitance.
The logic that runs the macro (clock gating, the `ready` flop, enables,
latches) is transistors too. The read column (16 cells, precharge, keeper,
sense inverter and write driver) and the replica column are drawn in Magic,
and every testbench that holds them simulates their extracted netlists.

```
             addr din en we                         clk sleep
                  |                                   |    |
          +-------v--------+   lat_open, olat  +------v----v-----+
          |      io        |<------------------|     control     |
          | input latches  |   en_l we_l       | clkd chain, sae |
          | output latches |------------------>| ready flop (vdd)|
          +---+--------^---+                   +--+--------+--+--+
          a   |  d     | sout           rd_en wr_en|  wen pre_b  ^ det
          +---v----+   |                   +-------v--+--------+ |
          |decoder |-->| 16 RWL, 16 WWL -->|  16 x column      | |
          |4 to 16 |   |                   |  16 cells, read   | |
          |        |---+----- rwlr ------->|  path, write drv, | |
          +--------+   +-------------------|  replica column --+-+
                                           +---------+---------+
                 +------------------------+          | vdda
         vdd --->|        header          |----------+
        vret --->| vddp switch, array     |--- vddp to io, decoder, control, columns
                 | rail break-before-make |
                 +------------------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| `clk` | input | clock, inputs captured at the rising edge, 40 to 60 % duty |
| `en` | input | access enable |
| `we` | input | 1 writes, 0 reads |
| `addr[3:0]` | input | word address |
| `din[15:0]` | input | write data |
| `dout[15:0]` | output | read data, held through write and idle cycles, low in sleep |
| `sleep` | input | 1 selects retention |
| `vdd` | supply | 1.62 to 1.98 V, stays on in sleep |
| `vret` | supply | 0.95 to 1.05 V, array in sleep |
| `vss` | ground | |

Inputs must be stable 3 ns before and 0.5 ns after the rising edge of `clk`.
The `macro` testbench holds the macro to exactly that window in every other
cycle at every corner, with the clock at both ends of its duty range. `en`
must be 0 from the cycle before `sleep` rises.
After `sleep` falls the macro ignores `en` until its `ready` flop is set, at
the first falling edge of `clk` that follows the fall of `sleep` and the
periphery rail being good, whatever `clk` and the rail were at the wake, so
`clk` may be high, low or stopped during the wake. The behavioural model
(`rtl/pukora.sv`) makes an access before `ready` unknown, so a controller
must not rely on the first edge after a wake.

## Self-timed read

A read opens at the rising edge of `clk`: `rd_en` rises, the decoder raises the
selected RWL, and every cell that holds a 1 discharges its read bitline until
the sense inverter's output `sout` rises. The output latch passes `sout` to
`dout` while `olat` is high, which is from `sae` to the fall of `clk` on read
cycles. `sae` is the AND of the clock and `det`, the replica column's detector.

The replica column stands beside column 15 at the far end of the wordlines. It
is drawn from the column's own cell, read path and write driver
(`cells/replica.sp`, `layout/replica.tcl`):

| part | size | reason |
|---|---|---|
| replica cells | 2, rows 0 and 1, read pull-down gate on `vdda` | they read on every cycle; two in parallel halve the relative variance of one cell's read current |
| held-off cells | 14, both wordlines on `vss` | load `rblr` as the unselected cells load a real bitline |
| `rblr` capacitor | `nfet_01v8` gate, 2 um by 1 um, about 17 fF | with the two cells, `rblr` falls at the rate of a nominal real bitline, so the replica follows the read current |
| detector | the column's read path (precharge, keeper, sense inverter), then two inverters at l = 0.4 um | the sense trip is the real one; the inverters give the fixed 0.2 ns of margin at ff and drive `det` across the array |
| `rwlr` driver | a copy of a row's RWL driver in the decoder, its select tied high | `rwlr` rises with the selected RWL on every read |
| `rwlr` load | 16 read gates of 0.42 um and 11.3 fF of wire | a full row's load, so `rwlr` is never earlier than a real RWL |

`det` stays high until `rblr` is precharged, which starts only at the fall of
`clkd`, so `clki` in the `sae` gate closes the output latch at the fall of
`clk`, before the real bitlines rise and their `sout` falls. The real RWL keeps
falling at the fall of `clk`. A bit whose `sout` rises after `sae` still reaches
`dout`, late and with a second edge, before the latch closes.

The sizes come from the `read` bench's margin and from the worst read's energy
(`doc/notes/replica-sizing.md`, `doc/notes/read-energy-replica-levers.md`).

## Results

Run P is `bash .ci/run` (which runs `make test`) with an empty `HOME` and
`CI=true` on a clean clone of commit 8691a08, with a copy of the shared folder
beside it, on this 8-core machine, after `python3 -m pip uninstall -y
matplotlib pillow pytest`, so that `.ci/run` installed them itself. It drew
and extracted the column and the replica column, passed the unit tests and
the deck regeneration check, and ended `signoff run signoff/column.toml` and
`signoff run signoff/replica.toml` in SIGNOFF PASS. `signoff run
signoff/pukora.toml -j 6` met all 27 rows and both stretch rows at every
corner they name, caught all three of its planted faults, and ended in
SIGNOFF PASS. The sign-off took 342 CPU-minutes, over its budget of 200, which
`signoff/pending` lists (section Sign-off cost). The column and the replica
are simulated from their extractions (capacitance only) in every testbench
that holds them. The decoder, header, control and io are simulated from their
schematics with estimated wire loads, and `snm` and `write` hold the schematic
bit cell. `doc/datasheet.md` is generated from run P by `make datasheet
RUN=build/runP COLUMN_RUN=build/runP_column`, two copies of its
`build/signoff/pukora` and `build/signoff/column`. Run O is the second
release's run, with the `sae` delay chain.

| row | limit | result | run O | where | view |
|---|---|---|---|---|---|
| `function_typical`, bit errors of the whole macro | 0 | 0 | 0 | tt_1v80_27c | extracted column and replica |
| `array_pattern`, bit errors of the whole macro, with every other cycle at the 3 ns setup and 0.5 ns hold and the clock at 40 % and 60 % duty | 0 | 0 at all five corners | 0 | every corner | extracted column and replica |
| `access_time`, clock to `dout` | at most 8 ns | 2.92 ns | 5.07 ns | ss_1v62_0c | extracted column and replica, critical path |
| `rbl_margin`, RBL above the trip for 26 ns | at least 150 mV | 963 mV | 963 mV | ff_1v98_70c | extracted column |
| `column_rbl_margin`, the same in the column's own configuration | at least 150 mV | 962 mV | 962 mV | ff_1v98_70c | extracted column |
| `replica_fire`, `rwlr` to the replica's detector, in the replica's own configuration | at most 1.5 ns | 1.21 ns | | ss_1v62_0c, worst of three | extracted replica |
| `hold_snm` at 0.95 V, worst of 30 samples | at least 120 mV | 205.5 mV | 205.5 mV | fs_1v98_70c, sample 13 | schematic |
| `write_time`, worst of 30 samples | at most 5 ns | 0.270 ns | 0.270 ns | ss_1v62_0c, sample 11 | schematic |
| `standby`, `vdd` plus `vret` current in sleep | at most 80 nA | 9.49 nA | 9.36 nA | tt_1v80_27c, vret 1.05 V | extracted column and replica |
| `read_energy`, the worst read: 0xFFFF at word 10 after 0x0000 at word 5 | at most 4 pJ | 3.900 pJ | 3.955 pJ | tt_1v80_27c | extracted column and replica, critical path |
| `model_agreement`, model against the critical-path read | at most 15 % | 2.23 % | 0.56 % | fs_1v98_70c, worst of five corners | model |
| `bitline_model`, the model's bitline path against the critical-path read's slowest `sout` | at most 15 % | 4.91 % | | sf_1v62_0c, worst of five corners | model |
| `bist_bench`, failures of the March C- bench | 0 | 0 | 0 | | logic |
| `bist_reset`, unknown outputs after reset | 0 | 0 | 0 | | logic |
| `bist_routing`, detailed routing violations | 0 | 0 | 0 | | logic |
| `bist_setup_slack`, slow and fast corners, 5 % derate | at least 0 ns | 5.70 ns | 5.70 ns | slow corner | logic |
| `bist_hold_slack`, slow and fast corners, 5 % derate | at least 0 ns | 0.225 ns | 0.225 ns | fast corner | logic |
| `standby_hot` (stretch) | at most 1000 nA | 896 nA | 887 nA | ff_1v98_70c, vret 1.05 V | extracted column and replica |
| `hold_snm_0v8` (stretch) | at least 80 mV | 114.9 mV | 114.9 mV | fs_1v98_70c, sample 13 | schematic |
| `retention`, errors after a sleep that ends with `vdda` on `vret` and `vddp` still up, and a wake with `clk` low over a write that must be ignored | 0 | 0 at all five corners | 0 | every corner | extracted column and replica |
| `wake_errors`, errors after a wake from a collapsed `vddp` with `clk` high and the `en` and `we` latches set | 0 | 0 at all five corners | 0 | every corner | extracted column and replica |
| `wake_wordline`, highest wordline in the wake | at most 0.2 V | 0.114 V | 0.114 V | ss_1v62_0c, worst of three | extracted column and replica, critical path |
| `wake_time`, `sleep` fall to `vddp` at 95 % | at most 100 ns | 1.12 ns | 1.13 ns | ss_1v62_0c, worst of three | extracted column and replica, critical path |
| `wl_off_margin` | at least 0.3 ns | 0.365 ns | 0.449 ns | ff_1v98_70c, worst of five corners | extracted column and replica, critical path |
| `sense_margin`, `sae` after the slowest `sout` of every read | at least 0 ns | 0.385 ns | | ff_1v98_70c, worst of five corners | extracted column and replica, critical path |
| `dout_edges`, `dout` edges per bit and read, a repeated read included | at most 1 | 1 | 1 | ss_1v62_0c | extracted column and replica, critical path |
| `read_discharge`, RWL to the sense trip, worst of 30 samples | at most 1.5 ns | 0.471 ns | 0.417 ns | ss_1v62_0c, sample 27 | extracted column |
| `replica_margin`, the replica's detector after the real `sout`, worst of 30 samples | at least 0.2 ns | 0.296 ns at ff, 0.506 ns at ss | | ff_1v98_70c and ss_1v62_0c, sample 27 | extracted column and replica |
| `read_droop`, RBL above the trip for 26 ns with 15 leaking cells, worst of 30 samples | at least 150 mV | 922 mV | 888 mV | ff_1v98_70c, sample 29 | extracted column |
| `word_errors`, the model's word-error probability on the 8 ns rule | at most 1e-9 | 6.3e-14 | 2.3e-13 (rule of `sae`) | ss_1v62_0c, worst of ss and ff | model |
| `access_tail`, the access time that all but 1e-9 of words meet | at most 8 ns | 3.10 ns | | ss_1v62_0c | model |

signoff's status lines call every row "met on the schematic", because the
periphery of the macro has no layout. Its notes list the blocks simulated
from their netlists (the kit cells, header, control, io and decoder), and the
column and the replica are the extracted ones. `sense_margin` took `sae` less
RWL and twice the slowest discharge in run O, a rule for a delay chain; with
the replica the mismatch margin is `replica_margin`, and `sense_margin` holds
the nominal read of all 16 bits. `read_discharge` now starts from an RWL
driven as in the decoder through a nand from `rd_en`, where run O's bench
drove it through an inverter alone. The repeated read of word 10 takes
2.81 pJ (`read_energy_repeat_pj`, 2.84 pJ in run O).

At ss the read splits as follows (run P, `access` at ss, times after the clock
pin crosses half supply): `rd_en` 0.35 ns, RWL 0.66 ns, RBL at the trip
1.05 ns, `sout` 1.29 ns, `sae` 2.11 ns and `dout` 2.92 ns (run O: `sae`
4.40 ns, `dout` 5.07 ns). `sae` now follows the replica, 0.82 ns after the
slowest nominal `sout`, and the output latch and the smaller `dout` driver take
0.81 ns after it. The sense trip is 0.79 V at ss, 0.90 V at tt and 1.01 V at
ff. The waveforms of that read are in `doc/access_ss.png`, made by `python3
doc/plot_access.py` from the `access` data of run P at ss.

![one read at ss](doc/access_ss.png)

The four planted faults are caught in run P (check `faults` of each
configuration; the replica's configuration has none):

| fault | slip | caught by |
|---|---|---|
| `tests/faults/cell_pullup_gate.patch` | the gate of the bit cell's q-side pull-up on q | `hold_snm` |
| `tests/faults/cell_q_mcon.patch` | the contact from q to the other inverter's gates left out of the drawn column | the column's LVS |
| `tests/faults/replica_driver_enable.patch` | the replica wordline's nand enabled by `wr_en`, not `rd_en` | `word_errors` (probability 1 at ss and ff) |
| `tests/faults/march_element_direction.patch` | March C- element 3 counting up | `bist_bench` |

With the replica's driver on `wr_en`, `rwlr` never rises on a read, so `det`,
`sae` and `olat` stay low and every read leaves `dout` as it was. The model's
`lumped` deck finds no `olat` rise in a read, so `t_sae` is infinite and the
word-error probability is 1. The critical-path read then finds no `dout` edge,
and the bench leaves `access_error_pct` unprinted, so `model_agreement` would
fail as not measured in a normal run.

### Sign-off cost

Run P took 62 minutes 14 s of wall time and 342.4 CPU-minutes (338.3 user
and 4.1 system, of `bash .ci/run` and everything it started, from the shell's
`time`), against the 200 CPU-minutes the whole sign-off must stay within and
the 30 minutes of wall time it aims at on 8 cores. It is over both, and
`signoff/pending` lists the budget. It ends within the 75 minutes on 8 cores
that hold in their place. The machine is a KVM guest with 8 cores of an Intel
Xeon at 2.0 GHz and 24 GB, and `make test` ran `signoff run` with `-j 6`, the
number of 3.5 GB whole-macro runs that fit in its free memory; nothing else
ran beside it. Spread over 2 cores, run P's 342 CPU-minutes come to at least
171 minutes, an estimate, so the same work on a 2-core machine takes longer
than CI's 120 minutes (a clean clone of run O pinned to 2 cores took 2 h
52 min).

The attempts since the sign-off first passed, each measured on this machine:

| attempt | what changed | CPU-minutes | wall time |
|---|---|---|---|
| run N, commit 695b998 | `macro` on 0.5 ns steps, so that no corner flips cells | 361.2 | 66 min 13 s |
| levers after run N, single `signoff sim` runs | `access` and `model` on longer steps, the `sae` fault aimed at `dout_edges`, `macro` at `trtol=14` | see `doc/notes/sign-off-cost.md`; only the last kept | |
| run O, commit 6f51505 | `macro` at `trtol=14`: 18 % fewer time points, every count unchanged at all five corners | 325.4 | 60 min 11 s |
| device bypass in the `read` deck, a paired `signoff sim` of three samples at ss | 80.8 against 105.2 CPU-seconds (23 % less), every figure within 0.15 % | kept | |
| run P, commit 8691a08 | `macro` back at the default `trtol`, the replica in every deck that holds the read, the replica's own configuration, bypass in `read` | 342.4 | 62 min 14 s |

The change adds 17 CPU-minutes over run O, and the lever it brings (bypass in
`read`, about 8 run-minutes) pays for part of it. `macro` at the default
`trtol` took 13,238 to 13,547 time points a corner against run O's 10,809 to
11,043, and 180.5 run-minutes against 165.0; the `interrupted_sleep` deck
showed `trtol=14` reading wrong bits, so that setting is not a lever
(`doc/notes/interrupted-sleep.md`). The replica doubles the devices of the
`read` deck, which still took 27.1 run-minutes against 21.8 with the bypass.

Why it stays over. `macro` runs the whole macro, 151 devices more with the
replica column and its driver, at all five corners, which `array_pattern` names, for 90 cycles on
steps of at most 0.5 ns; 2 ns or 1 ns steps, `reltol=3e-3` or `trtol=14`
flipped cells at one corner or another, on one stimulus or another. Its five
runs took 180.5 run-minutes in run P, and the other benches 141.3. And this
machine runs run M's own decks 1.3 to 2.3 times as long as it did for run M
(184.9 CPU-minutes on commit 282c6b6, `macro` on 1 ns steps).

The run-minutes of each bench in run P, from the first to the last file of
each run's folder, each run on a core of its own:

| bench | runs | tt | ss | ff | sf | fs | run-minutes | run O |
|---|---|---|---|---|---|---|---|---|
| `macro` | 5 | 35.2 | 36.8 | 35.3 | 37.6 | 35.5 | 180.5 | 165.0 |
| `model` | 5 | 8.1 | 8.3 | 8.0 | 8.2 | 8.2 | 40.8 | 39.5 |
| `access` | 5 | 7.9 | 7.5 | 7.9 | 8.6 | 7.7 | 39.5 | 39.3 |
| `read` | 60 | | 13.6 | 13.5 | | | 27.1 | 21.8 |
| `standby` | 2 | 5.4 | | 5.3 | | | 10.7 | 12.5 |
| `snm` | 300 | 1.6 | 1.7 | 1.5 | 1.6 | 1.6 | 7.9 | 9.2 |
| `wake` | 3 | 2.0 | 1.9 | 1.9 | | | 5.9 | 6.2 |
| `bist_flow` | 1 | | | | | | 3.3 | 3.7 |
| `energy` | 1 | 3.0 | | | | | 3.0 | 3.3 |
| `write` | 30 | | 2.7 | | | | 2.7 | 3.1 |
| `rbl_hold` | 1 | | | 0.4 | | | 0.4 | 0.4 |
| `bist` | 1 | | | | | | under 0.1 | under 0.1 |
| all | 414 | | | | | | 321.8 | 304.0 |

The planted faults took 403 s of wall time at the end, most of it `model` at
ss and ff for the replica's fault. The replica's own configuration took about
a minute.

The whole-macro runs are the five of `macro` and the two of `standby`; timing,
energy and the wake's wordline glitch come from the critical path, whose
access figures read within 0.2 % of the whole macro at every corner, and
energy and wake within 0.8 %, on commit 6f51505
(`doc/notes/critical-path-agreement.md`); that comparison was not run again
with the replica, which the critical path holds whole. The levers measured and
taken or refused, and the history of runs B to O, are in
`doc/notes/sign-off-cost.md`.

## Model

`model/pukora_model.py` estimates the access time, the word-error probability
and the standby current at one corner. Every parameter comes from block
simulations that `model/bench.py` runs at that corner through the sign-off
header and netlist (the drawn column from its extraction), and nothing is
typed in from an earlier run. The same command then simulates one read on a
critical path of the macro's own blocks and prints the model's error against
it (`access_error_pct`, row `model_agreement`).

The read bitline discharges from `vdd` to the sense trip through the selected
cell against the keeper, helped by the leakage of the 15 unselected stacks, as
the wordline rises. The replica bitline does the same through k cells on
`rwlr`, with 16 - k held off, and its detector opens the output latch:

    t_access = max(t_en + t_wl + t_bl + t_sense, t_sae) + t_out
    t_bl     = integral from vdd to V_trip of C_RBL dV / (I_read(V, RWL(t)) - I_keeper(V) + 15 I_leak(V))
    t_sae    = t_en + t_wlr + t_rblr + t_det + t_and
    t_rblr   = integral from vdd to V_trip of C_rblr dV / (k I_read(V, rwlr(t)) - I_keeper(V) + (16 - k) I_leak(V))

t_bl starts where the wordline crosses half supply and follows the
wordline's own rise, because a cell conducts only once its RWL is well above
threshold (`doc/notes/model-bitline-term.md`). A bit is wrong when its `dout`
has not settled 8 ns after the clock, the access time that the specification
promises, or when a held bit's bitline droops through the trip within a
26.04 ns cycle. A word is wrong when `sae` or any of its 16 bits is late, or a
held bit droops. A bit slower than `sae` but within 8 ns is not wrong: the
output latch is still open, and its `dout` moves a second time. The read
current of a bit is drawn with the spread sqrt(sigma(I_read)^2 + 15
sigma(I_leak)^2), and the replica's with sqrt(k) sigma(I_read):

    z_hold  = (I_keeper + C_RBL (vdd - V_trip) / 26.04 ns - 16 mean(I_leak)) / (4 sigma(I_leak))
    P_word  = 1 - P(sae and all 16 bits settle dout by 8 ns, and no held bit droops)

The model also prints the probability of a late bit (`late_bit_probability`,
a word with a bit whose `sout` rises after `sae`) and the access time that all
but 1e-9 of words meet (`access_tail_ns`, row `access_tail`, at most 8 ns at
ss). A read whose output latch does not open within the clock's high phase in
the `lumped` deck gives an infinite `t_sae`, and the model then counts every
word as wrong (probability 1). In sleep the array sits on `vret` and the
periphery is off:

    I_standby = 256 mean(I_cell) + I_vdd

| symbol | meaning | deck of `model/bench.py` |
|---|---|---|
| I_read(V, RWL) | read stack current against RBL and the wordline, q high, 30 cells with mismatch | `cells_gate`, nested DC sweep |
| I_leak | unselected stack current, RWL low and q high, 30 cells with mismatch | `cells` |
| I_keeper | keeper current into RBL, precharge off | `readpath`, DC sweep of RBL |
| V_trip | RBL where `sout` passes half supply | `readpath` |
| C_RBL | RBL capacitance of the extracted column, from its admittance at 0.2 to 1 GHz through a bias tee | `rbl_ac` |
| t_sense | RBL at the trip to `sout` at half supply, RBL ramped at the mean discharge slope | `sense` |
| C_rblr | `rblr` capacitance of the extracted replica, the same way | `rblr_ac` |
| k | replica cells, counted in `cells/replica.sp` | |
| t_det | the replica's detector on its own slope, loaded by the `sae` gate and the `det` wire | `sense_replica` |
| t_en, t_wl, t_wlr, t_and, t_out, RWL(t), rwlr(t) | clock to `rd_en`, `rd_en` to RWL and to `rwlr`, `det` to `olat`, `olat` to `dout`, the wordline waveforms, worst of two reads | `lumped`: header, control, decoder, io and the replica with the array as gate loads and its extracted wiring, `sout` driven by sources |
| I_cell | one cell's current from `vret` at 1.05 V, wordlines and bitlines low, 30 cells with mismatch | `cells_sleep` |
| I_vdd | `vdd` and `vret` current of the header and periphery in sleep, `clk` running | `sleep`, as `standby` without the array |

The signoff header runs the kit without mismatch unless a row has
samples, so the `cells` and `cells_sleep` decks switch it on themselves after
the header (`.param MC_MM_SWITCH=1`, with the header's fixed seed), and the
model refuses a parameter file in which any spread is zero. The spreads are
taken as Gaussian, which the leakage, close to log-normal at ff, is not in its
far tail.

The transistor read (`path` deck) includes the critical path that the
`access`, `energy` and `wake` benches hold (`benches/path.sp`, see
Testbenches). It reads word 5 (0x0000), word 10 (0xFFFF) and word 5 again on
the `access` bench's harness, steps and pacing, and takes its access time as
`access` does.

In run P the model and the transistor read agree within 2.3 % at every
corner, the model's bitline path within 4.9 %, and the model's transistor read
agrees with the `access` bench, which holds the same critical path and reads
two words more, within 0.3 %:

| corner | model access | critical-path read | `access` bench | `access_error_pct` | `bitline_error_pct` | read margin | word-error probability | late-bit probability | access tail | model standby |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 1.831 ns | 1.867 ns | 1.868 ns | 1.91 % | 3.28 % | 10.4 sigma | 1.7e-24 | 4.3e-17 | 1.93 ns | 9.68 nA |
| ss_1v62_0c | 2.871 ns | 2.925 ns | 2.924 ns | 1.85 % | 4.31 % | 7.8 sigma | 6.3e-14 | 3.3e-10 | 3.10 ns | 1.03 nA |
| ff_1v98_70c | 1.352 ns | 1.377 ns | 1.377 ns | 1.78 % | 2.46 % | 13.1 sigma | 1.4e-38 | 1.4e-26 | 1.40 ns | 908 nA |
| sf_1v62_0c | 2.423 ns | 2.470 ns | 2.476 ns | 1.90 % | 4.91 % | 10.3 sigma | 5.1e-24 | 5.1e-19 | 2.53 ns | 1.10 nA |
| fs_1v98_70c | 1.609 ns | 1.645 ns | 1.645 ns | 2.23 % | 2.86 % | 10.5 sigma | 5.8e-25 | 9.5e-16 | 1.70 ns | 843 nA |

The model's standby of 9.68 nA at tt and 908 nA at ff stands beside 9.49 nA
and 896 nA from the whole-macro `standby` bench. At ss the read margin is set
by the keeper more than by the time to the 8 ns deadline
(`doc/notes/model-fault-candidate.md`), and one word in 3e9 has a bit later
than `sae`, whose `dout` then moves twice.

`make model CORNER=ss_1v62_0c` runs the bench at that corner and prints the
model's three figures from its parameter file. The row `word_errors` holds the
model's word-error probability to at most 1e-9, so that the 16 words of one
macro read wrong together in at most 1.6e-8 of dies. It is judged at ss, where
the read current is lowest, and at ff, where the leakage is highest, and the
bench prints the probability at every corner.

### Supply floor

`make floor` runs the `model` bench at ss, 0 C for `vdd` from 1.62 V down to
1.1 V and prints the model's figures at each supply (outside CI, six runs,
two at a time). Run F of it, on the cells of commit 11f868a
(`python3 model/floor.py`, two runs side by side):

| vdd | model access | access tail | read margin | word-error probability | late-bit probability |
|---|---|---|---|---|---|
| 1.62 V | 2.871 ns | 3.103 ns | 7.77 sigma | 6.3e-14 | 3.3e-10 |
| 1.50 V | 3.606 ns | 5.214 ns | 6.70 sigma | 1.6e-10 | 5.4e-8 |
| 1.40 V | 4.585 ns | none | 5.72 sigma | 8.7e-8 | 2.7e-6 |
| 1.30 V | 6.258 ns | none | 4.66 sigma | 2.6e-5 | 9.3e-5 |
| 1.20 V | 9.560 ns | none | 3.41 sigma | 1 | 2.1e-3 |
| 1.10 V | failed | | | | |

The read floor for a word-error probability of 1e-9 lies between 1.5 V and
1.4 V, as the plan estimated for the present read stack. Below 1.5 V the
slowest words of the 1e-9 tail have a read current under the keeper's, so no
access time covers them ("none"). At 1.2 V the nominal access (9.56 ns) is past
the specification's 8 ns, which the model holds as its deadline at every
supply, so every word counts as late. At 1.1 V the `sense` deck stopped with
"Timestep too small" at its stop time, and the run gave no figures. A lower
floor needs a larger read stack, with the keeper and the replica sized again.
The critical-path read agreed with the model within 1.3 % to 1.9 % at every
supply from 1.2 V to 1.62 V.

## March C- controller

`rtl/march_cminus.sv` tests the macro in place with March C-: w0, up (r0, w1),
up (r1, w0), down (r0, w1), down (r1, w0), r0, over the 16 words, first with a
solid background (0x0000 and its inverse) and then with a checkerboard
(0x5555 and 0xAAAA on alternate words, so that neighbouring cells differ along
a word and along a column). It stops at the first mismatch and reports it.

| port | direction | function |
|---|---|---|
| `clk` | input | the macro's clock |
| `rst_n` | input | asynchronous reset, active low |
| `start` | input | a rising level starts one test |
| `mem_en`, `mem_we`, `mem_addr[3:0]`, `mem_din[15:0]` | output | to the macro's `en`, `we`, `addr`, `din` |
| `mem_dout[15:0]` | input | from the macro's `dout` |
| `busy` | output | a test is running |
| `done` | output | the test has ended |
| `pass` | output | with `done`: every read matched |
| `fail_addr[3:0]` | output | with `done` and not `pass`: the first failing address |

It launches every signal toward the macro on the falling edge of `clk` and
compares `dout` at the rising edge after the one that captured the read, so
the macro's 3 ns setup and 0.5 ns hold are met with half a period to spare. A
good memory takes 320 operations and `done` rises 322 cycles after `start`.

`rtl/pukora.sv` is the macro's behavioural model. A capture with an input
changing inside the setup and hold window stores an unknown and is counted,
`dout` is unknown from 1 to 8 ns after a read's edge and then holds the word
through write and idle cycles, `dout` is low in sleep, and `en` is ignored
after a wake until `ready` rises at the first falling edge of `clk` once the
rail is good.

`benches/bist_tb.sv`, run by `benches/bist.py` in Icarus (`bist` bench), resets
the controller and counts every output that is unknown from reset on
(`unknown_outputs`). It then runs the controller on a good memory, with a
pulse and with a level on `start`, and on nine memories with a planted fault,
each of which must be reported at its exact first failing address:
stuck-at at words 0 and 15, transitions at words 7 and 8, couplings at words
12, 2 and 4, a coupling inside word 10 that only the checkerboard finds, and
a cell at word 6 disturbed by both column neighbours. Every wrong verdict or
address, a run that does not end within its cycle count, and every capture
that the macro model flags counts in `failures`.

`flow/bist_flow.py` (`bist_flow` bench) runs the stock OpenROAD flow scripts
under `FLOW_HOME` on `sky130_fd_sc_hd` at 38.4 MHz with both the slow
(ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) library, and then times
the routed design at each corner on its own, with parasitics extracted by the
kit's rules and a 5 % early and late derate on cells and nets. Its SDC
(`flow/march_cminus.sdc`) states the macro's setup and hold as output delays
on the `mem_*` outputs (3 ns and -0.5 ns) and `dout` at 1 to 8 ns as input
delays. The script prints the detailed router's violation count and the worst
setup and hold slack of the two corners.

## Set-up

The project needs the machine's `signoff` sign-off command, ngspice, Magic,
netgen, KLayout, Icarus Verilog, Yosys (with its built-in `read_slang`),
OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, and the SKY130 PDK
under `PDK_ROOT`. Python 3 runs the measurements, the model and the
generators, with pytest for the unit tests and matplotlib (which brings
Pillow) for the plots and the datasheet. `.ci/run` installs both into the
`python3` that runs the tests and stops if a module the project imports is
missing; the `klayout` module, which `doc/plot_column.py` uses, comes with the
machine's `$PYTHON_EXE`. The last line of `signoff run` is its verdict, and
only a run that ends in SIGNOFF PASS is signed off. Every figure still unmet
is listed in `signoff/pending`.

On a fresh machine:

    make typical    # checkerboard, inverse and a different word in each row at tt, 1.8 V, 27 C, then access time and read energy
    make test       # column and replica drawing and extraction, unit tests, deck regeneration check, the three sign-off runs

| target | what it runs |
|---|---|
| `make typical` | `macro`, `access` and `energy` at `tt_1v80_27c` |
| `make corners` | `macro`, `access` and `energy` at the other four corners, `snm` with 30 mismatch samples at every corner, `write` with 30 samples at ss |
| `make column` | draws the column (`layout/column.tcl`) and runs `signoff run signoff/column.toml`: DRC, LVS, extraction and `rbl_hold` on the extracted column |
| `make replica` | draws the replica column (`layout/replica.tcl`) and runs `signoff run signoff/replica.toml`: DRC, LVS, extraction and `replica_fire` on the extracted replica |
| `make sim BENCH=b CORNER=c` | one testbench at one corner |
| `make test` | what CI runs (`.ci/run` installs the packages first) |
| `make decks` | regenerates the critical path, the decks and their harnesses from `benches/stimulus.py` (the drawn column's extraction first) |
| `make interrupted-sleep CORNER=c`, `make interrupted-sleep-half CORNER=c` | the whole-macro interrupted-sleep deck on `macro`'s settings, and on half its largest step, outside CI |
| `make floor` | the `model` bench at ss, 0 C from 1.62 V to 1.1 V in 0.1 V steps, outside CI, and the table of its figures |
| `make access-whole CORNER=c` | the first release's whole-macro `access` deck at one corner, outside CI, to set beside the critical path (`doc/notes/critical-path-agreement.md`) |
| `make model CORNER=c` | the `model` bench at one corner, then the model's access time, word-error probability and standby current from its parameter file |
| `make bist` | the March C- controller's Icarus bench (pass or the first failing address on a good memory, `failures`, `unknown_outputs`), then its OpenROAD flow |
| `make datasheet RUN=dir COLUMN_RUN=dir` | `doc/datasheet.md` from the sign-off run in `RUN` (default `build/signoff/pukora`) and the column's run in `COLUMN_RUN` (default `build/signoff/column`) |

A corner name that is not one of the sign-off corners stops `make` with the list
of known ones. `make test` runs `signoff run` with `-j` set to the smaller of
the core count and the number of 3.5 GB whole-macro runs that fit in the free
memory.

## Testbenches

Stimulus enters through kit buffers (`sky130_fd_sc_hd__buf_2`) on a supply of
their own with 100 ps edges, and each `dout` is loaded by a kit
`sky130_fd_sc_hd__inv_1` and 5 fF. The whole-macro decks share
`benches/harness.sp` (supplies, pin buffers, the macro, its loads and two
supply charge meters), and the critical-path decks share
`benches/path_harness.sp`, the same harness around `pukora_path`. Both are
generated with the decks by `benches/stimulus.py`, which also holds the cycle
sequences that `benches/measure.py` checks against.

`pukora_path` (`benches/path.sp`, written by the same command through
`benches/critical_path.py`) is `cells/pukora.sp` with its `control`,
`decoder`, `io`, `header` and periphery wiring as they stand, column 0 as the
drawn `column`, and columns 1 to 15 reduced. Each reduced column holds the
cells of rows 5 and 10 (the rows that the decks read), its read path and its
write driver. Of the other 14 rows it keeps every read and write transistor
on its own wordline and on the column's bitlines, and the rows that hold the
same bit share one latch of seven copies. Those rows hold the checkerboard of
the access array, so the even and odd columns are two subcircuits. The
transistor sizes come from `cells/bitcell.sp`. The drain junctions of the
kept transistors make up what the drawn column carries on each bitline, and
the wiring is every capacitor of the drawn column's extraction
(`build/extracted/column.spice`, whose checksum the file names), the other
rows' storage nets on their shared latch and the nets of the left-out
devices on `vss`. The generator stops when a file, cell or device it reads is
missing or garbled. The replica column, its driver and its row load stay
whole, since `sae` comes from them. The critical path held 2,362 devices
against 3,262 in the whole macro before the replica, which adds 151 to each,
and its `access`, `energy` and `wake` agreed with the whole macro within 0.8 %
on the second release (`doc/notes/critical-path-agreement.md`).

Inputs change 0.5 ns after the rising edge, except in the late cycles of
`macro`. Every figure is printed by `benches/measure.py` or
`benches/readport.py` from the data the deck writes, or by the command
benches `model/bench.py`, `benches/bist.py` and `flow/bist_flow.py`. Every transient runs on
KLU.

| bench | holds | what it does | figures | corners | one run in run P |
|---|---|---|---|---|---|
| `macro` | whole macro asleep with `vddp` at 0, a different word in every row set by `.ic` on `vret` | wakes with `clk` held high and every input asserted, reads all 16 starting words, writes checkerboard, reads it and writes the inverse, reads back and clears word 3, sleeps for 123 ns with `clk` running, wakes with `clk` low under a write of ones to word 3 that must be ignored, and reads the inverse back (90 cycles); every other cycle at the 3 ns setup and 0.5 ns hold, cycles in pairs at 40 % and 60 % duty, `dout` sampled 0.3 ns before the next edge; a read or a write that lands on the wrong row shows as an error | `bit_errors` (every read), `wake_errors` (the 16 reads after the first wake), `retention_errors` (the 16 after the second), `sleep_end_vdda_v`, `sleep_end_vddp_v` | all five | 37 min |
| `access` | critical path, array set by `.ic` | writes 0x0000 to word 5 and 0xFFFF to word 10 over their inverses, then reads words 5, 10, 10, 5 and 10, on 50 ps steps, paced at 0.1 ns through the first nanosecond after each clock edge; `dout` edges are counted on every bit of every read, one where the value changes and none where it repeats | `access_ns`, `dout_edges_max`, `wl_off_margin_ns`, `sense_margin_ns`, `sense_trip_v`, the path crossings `t_rd_en_ns` to `t_sout_ns` | all five | 7.5 min |
| `access_whole` (`make access-whole`, outside CI) | whole macro, array set by `.ic` | the same as `access` | the same as `access` | all five | 7.6 min |
| `energy` | critical path, array set by `.ic` | reads words 5, 10, 5, 10, 10 and 10; supply charge of each read of word 10 from its rising edge to the next | `read_energy_pj` (the worst read of word 10 right after word 5), `read_energy_repeat_pj` (word 10 between two reads of word 10) | tt | 3.0 min |
| `standby` | whole macro asleep, array set by `.ic` | 1 us of sleep with `clk` running, supply charge over the whole clock periods in the last 200 ns | `standby_na` | tt and ff at `vret` 1.05 V | 5.4 min |
| `wake` | critical path, `vddp` from 0 | `sleep` falls with `clk` held high for 55 ns, the `en` and `we` latches set and every input asserted, up to the first access | `wake_ns`, `wl_wake_max_v` | tt, ss, ff | 1.9 min |
| `snm` | bit cell | butterfly of one instance in hold, q and qb forced in turn through 1 mohm | `hold_snm_mv` | all five, 30 samples, at 0.95 V and 0.8 V | 1.6 s a sample |
| `write` | bit cell, 15 loading cells, write driver, WWL driver | writes a 1, then a 0, against the stored value | `write_ns` | ss, 30 samples | 5.4 s a sample |
| `rbl_hold` | column, decoder-sized RWL driver loaded by the other 15 columns | cell 0 holds 0, the other 15 hold 1, RWL high for 26 ns, then a DC sweep of the same sense inverter | `rbl_margin_mv` | ff | 24 s |
| `read` | column and the drawn replica column beside it, each on its own copy of the decoder's RWL driver from one `rd_en`, `rwl0` loaded by the other 15 columns and `rwlr` by a full row, `sout` and `det` loaded as in the macro, every replica cell an instance of its own | one cell discharges RBL to its own sense trip while the replica fires, then 15 leaking cells hold RBL for 26 ns against the keeper, then the trip sweep; device bypass on | `read_discharge_ns`, `replica_margin_ns` (the real `sout` to `det`, both at half supply), `read_droop_margin_mv` | ss and ff, 30 samples | 27 s a sample |
| `replica_fire` (`signoff/replica.toml`) | the drawn replica alone, `rwlr` from a copy of the decoder's RWL driver loaded by a full row | precharge released, then one read enable | `replica_ns`, `rwlr` at half supply to `sout` at half supply | tt, ss, ff | 5 s |
| `interrupted_sleep` (`make interrupted-sleep`, outside CI) | whole macro | a different word written to and read from every row, `sleep` raised 2 ns after the edge of a write with `en` high, a write in sleep, 12 cycles asleep, a wake with `clk` low, 16 reads; on `macro`'s settings, and as `interrupted_sleep_half` on 0.25 ns steps | `bit_errors` (the interrupted word not judged), `judged_words`, `wake_vddp_v` | all five | 27 CPU-minutes at tt |
| `model` | command: cell, read path, column, replica and sense decks, the periphery with the array as loads and the replica whole, its sleep leakage, then the critical-path read (see Model) | block simulations at the corner, the model, one transistor read | `access_error_pct`, `bitline_error_pct`, `model_access_ns`, `path_access_ns`, `word_error_probability`, `late_bit_probability`, `access_tail_ns`, `model_standby_na`, every parameter and term | all five | 8.3 min |
| `bist` | command: Icarus | the self-checking March C- bench around the macro's model | `failures`, `unknown_outputs` | none | under 0.1 min |
| `bist_flow` | command: OpenROAD flow scripts, two threads | the stock flow on the controller, then timing of the routed design at the slow and fast corners | `route_violations`, `setup_slack_ns`, `hold_slack_ns` | none (both libraries in one run) | 3.3 min |

The times are those of the run at ss, or at the bench's first corner, in run
P, each run on a core of its own with five more beside it, on a machine that
runs run M's decks 1.3 to 2.3 times as long as in run M (section Sign-off
cost); that of `access_whole` is one `signoff sim` run of commit 00bb3a4, and
that of `interrupted_sleep` one at tt before the replica.
`macro`, at the default tolerances on steps of at most 0.5 ns, printed in run P:

| corner | `bit_errors` | `wake_errors` | `retention_errors` | `sleep_end_vdda_v` | `sleep_end_vddp_v` | time points |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0 | 0 | 0 | 1.00001 | 1.77606 | 13,239 |
| ss_1v62_0c | 0 | 0 | 0 | 0.950453 | 1.59793 | 13,238 |
| ff_1v98_70c | 0 | 0 | 0 | 1.04932 | 1.70807 | 13,268 |
| sf_1v62_0c | 0 | 0 | 0 | 0.951823 | 1.59882 | 13,547 |
| fs_1v98_70c | 0 | 0 | 0 | 1.04891 | 1.81728 | 13,352 |

The same deck on steps of at most 0.25 ns (a copy made by
`benches/convergence.py`'s step halving, run at the five corners side by side
on commit 9cb7626) read the same counts at every corner, 0 wrong bits in every
group, with both sleep-end rails within 0.1 mV, in 16,625 to 17,230 time
points, so these counts stand. The `interrupted_sleep` deck
(`make interrupted-sleep`, outside CI), on the same settings and the cells of
run P, read every judged word right at all five corners, and so did the same
deck on half the largest step (`make interrupted-sleep-half`, 11,207 to
11,602 time points), so these counts stand:

| corner | `bit_errors` | `judged_words` | `wake_vddp_v` | time points |
|---|---|---|---|---|
| tt_1v80_27c | 0 | 31 | 0.471 V | 8,664 |
| ss_1v62_0c | 0 | 31 | 0.611 V | 8,628 |
| ff_1v98_70c | 0 | 31 | 0.335 V | 8,658 |
| sf_1v62_0c | 0 | 31 | 0.643 V | 8,839 |
| fs_1v98_70c | 0 | 31 | 0.102 V | 8,709 |

The second sleep ends when `vdda` is within 5 mV of `vret`, while `vddp` is
still above 0.8 of `vdd`, and the run fails when either figure is outside
(`doc/notes/macro-sleep-length.md`).

The supply charge of `energy` and `standby` is read from a meter in the
harness, a current-controlled source that mirrors the supply current into a
1 pF capacitor, so the simulator integrates it with the circuit's own
integration. Integrating the sampled `i(vdd)` instead gave 14.5 nA and
12.8 nA of standby at 2 ns and 1 ns steps, against 9.33 nA and 9.34 nA from
the meter (`doc/notes/standby-charge-sampling.md`).

The sense inverter keeps its trip near half supply (`sense_trip_v`, printed by
`access` at every corner). A pull-up twice as wide, or a pull-down of 0.5 to
1 um length, moves the trip up by only 11 to 25 mV at ss, 1.62 V, 0 C, where
both devices are close to threshold, and the access time is set by the `sae`
chain, not by the bitline, so the 1.26 um over 0.42 um inverter is kept.

## Step convergence

Each deck that prints a time, a charge or a glitch was checked against a run
with its step halved (`python3 benches/convergence.py BENCH CORNER`, recorded
in `doc/notes/step-convergence.md`). `access` runs on 50 ps steps, paced at
0.05 ns from just before each rising edge of `clk` to 1 ns after it by a PWL
source whose corners force time points. With the replica-timed read, halving
both moves every figure it prints by at most 0.38 % at ss and 0.97 % at ff; on
the 0.1 ns grid of the second release the `rd_en` and RWL crossings at ff had
moved by 3.65 % and 2.56 %. `read` moves by at most 0.48 % (two samples at ss
and ff, `replica_margin_ns` by 0.03 %), and `energy` (0.5 ns) by 0.89 %.
`standby` (2 ns) moved by 0.14 % on the first release, and `wake` (0.5 ns and
the default tolerance) does not move in six digits at ss with the replica. The
`model` bench's timing decks (`model/bench.py --half-steps`) pace their edges
at 0.05 ns as the `access` deck does. `snm` is a DC sweep, and `write` and
`rbl_hold` were not rerun with halved steps.

`macro` reads logic levels only, 0.3 ns before each edge, on steps of at most
0.5 ns by gear at the default tolerances. A looser `reltol=3e-3` flipped cells
within one step with no wordline on their rows, by the trapezoidal rule at tt
and by gear at fs in run K, steps of 2 ns and 1 ns at the default tolerance
did so at ff in runs L and M, `reltol=1e-2` read three wrong bits at sf, and
twice the default truncation-error tolerance (`trtol=14`, run O) read seven
wrong bits on the interrupted-sleep deck at tt
(`doc/notes/macro-integration-method.md`, `doc/notes/macro-reltol.md`,
`doc/notes/macro-ff-second-wake.md`, `doc/notes/interrupted-sleep.md`). The
flips are second solutions of a step's equations, not the circuit: they came
with the same step under Sparse 1.3 as under KLU, and a tighter step control
removed them. A whole-macro error count is believed only once the same deck
on half the largest step agrees.

## Layout

![drawn column](doc/column.png)

The read column is drawn by `layout/column.tcl`, a Magic Tcl script that
paints one bit cell and repeats it 16 times, mirrored between neighbouring
rows so that the vss, bitline and `vdda` contacts are shared, with the read
path (precharge, keeper, sense inverter) above the last row and the write
driver below the first. Both inverters of the cell are drawn alike. Wordlines
run across the column in metal so that abutted columns connect, and the
bitlines run along it. The cells sit in an n-well on `vdda`, the read path and
write driver in wells of their own on `vddp`.

| figure | value |
|---|---|
| column, 16 cells with read path and write driver | 4.40 um by 38.19 um, 168.04 um2 (`column.area_um2`) |
| area per bit, periphery of the column included | 10.5 um2 |
| cell pitch | 4.40 um by 1.905 um, 8.38 um2 |
| extracted wiring of the column (`column.wiring_fF`) | 95.5 fF |
| read bitline wire, extracted | about 7.5 fF |

`make column` draws it into `build/layout/` and runs `signoff run
signoff/column.toml`: zero DRC errors in the kit's KLayout deck and in Magic's
full rules, an LVS match of its 142 devices, a capacitance extraction and the
locked row `column_rbl_margin` on the extracted netlist, whose `rbl_hold` deck
loads the read wordline driver with the gates and wire of the other 15
columns. The planted layout fault `tests/faults/cell_q_mcon.patch` leaves out
the metal1 contact that ties `q` to the gates of the other inverter and the
read pull-down, and LVS fails. `doc/column.png` is made by
`$PYTHON_EXE doc/plot_column.py` from the GDS.

The replica column is drawn by `layout/replica.tcl`, which sources the
column's procedures (cell, read path, write driver) and changes only what
differs. In the two replica cells the read pull-down's gate is cut from `q` and
tied to `vdda` in li. The replica rows' `rwl` lines join a metal2 strap, the
pin `rwlr`, and every other wordline, `d` and `wen` go to `vss` inside the
column, so the replica keeps the column's 4.40 um width and abuts column 15
with its wordlines stopped 0.14 um short of the shared edge. The `rblr`
capacitor (fingers of at most 2.98 um) and the two detector inverters sit above
the read path. Each row labels its storage nodes, because the held-off cells
are interchangeable in the schematic and their nodes would otherwise keep
Magic's names in the extraction (`doc/notes/replica-layout.md`).

| figure | column | replica |
|---|---|---|
| area (`area_um2`) | 168.04 um2 | 190.96 um2 |
| extracted wiring (`wiring_fF`) | 95.5 fF | 89.25 fF |
| read bitline wire, extracted | about 7.5 fF | 8.2 fF |

`make replica` draws it and runs `signoff run signoff/replica.toml` (DRC in
both rule sets, LVS, extraction and the row `replica_fire`, `rwlr` at half
supply to the detector at half supply, at most 1.5 ns at tt, ss and ff on the
extracted replica). Placed flat beside a column, the two show 20 n-implant
spacing errors on the seam, as two abutted columns do, because Magic grows
each cell's implants apart; the array's implants must be drawn as one piece
when the macro is drawn. The other blocks (decoder, header, control, io) are
not drawn and are simulated from their schematics.

## Crossed corners

Each block's shortest testbench ran once, outside CI, at the crossings the
specification's ranges allow (slow and cold at 1.98 V, slow and hot at 1.62 V,
fast and hot at 1.62 V, fast and cold at 1.98 V, the skewed processes at both
temperatures, the passives crossed against the transistors), through
`doc/crossed.sh`. Every block works there and every row it bears on is met.
The table, with the commands, is in `doc/crossed.md`. The slowest access is
5.12 ns at ss, 1.62 V, 70 C, and the lowest hold SNM 205.5 mV at fs, 1.62 V,
70 C. These runs hold the first release's `control`, whole-macro `access` and
ready flop; the crossings were not run again after the read timing chains,
the replica bitline and the ready flop changed.
