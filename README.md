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
with the supply. Every device is `nfet_01v8` or `pfet_01v8`. The logic that
runs the macro (clock gating, the `ready` flop, enables, latches) is
transistors too. The read column (16 cells, precharge, keeper, sense inverter
and write driver) is drawn in Magic, and every whole-macro testbench simulates
its extracted netlist.

```
             addr din en we                         clk sleep
                  |                                   |    |
          +-------v--------+   lat_open, olat  +------v----v-----+
          |      io        |<------------------|     control     |
          | input latches  |   en_l we_l       | clkd, sae chain |
          | output latches |------------------>| ready flop (vdd)|
          +---+--------^---+                   +--+-----------+--+
          a   |  d     | sout           rd_en wr_en|  wen pre_b|
          +---v----+   |                   +-------v--+        |
          |decoder |-->| 16 RWL, 16 WWL -->|  16 x column      |
          |4 to 16 |   |                   |  16 cells, read   |<--+
          +--------+   +-------------------|  path, write drv  |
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
| `clk` | input | clock, inputs captured at the rising edge |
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
cycle at every corner. `en` must be 0 from the cycle before `sleep` rises.
After `sleep` falls the macro ignores `en` until its `ready` flop is set, at
the first falling edge of `clk` after the periphery rail is good.

## Results

Run E is `bash .ci/run` (which runs `make test`) with an empty `HOME` on a
clean clone of commit 60c2564, with a copy of the shared folder beside it, on
this 8-core machine. It drew and extracted the column, passed the 171 unit
tests and the deck regeneration check, ended `signoff run
signoff/column.toml` in SIGNOFF PASS and `signoff run signoff/pukora.toml -j 6`
in SIGNOFF OPEN, with only the model and the March C- controller's rows
failing, all of them listed in `signoff/pending`. The column is simulated from
its extraction (capacitance only) in every testbench that holds it. The
decoder, header, control and io are simulated from their schematics with
estimated wire loads, and `snm` and `write` hold the schematic bit cell.
Runs B (commit 3ed4aee) and C (commit 6ca7e1d), on the 96-cycle `macro` deck
and the `access` deck without step pacing, ended the same way with the same
figures, but for the access time (4.98 ns). Run F, the same command on a
clean clone of commit cbdaf31 (which only moves `wake` ahead of `access` in
`signoff/pukora.toml` and edits notes), printed the same table as run E.

| row | limit | result | where | view | run |
|---|---|---|---|---|---|
| `function_typical`, bit errors of the whole macro | 0 | 0 | tt_1v80_27c | extracted column | E |
| `array_pattern`, bit errors of the whole macro, with every other cycle at the 3 ns setup and 0.5 ns hold | 0 | 0 at all five corners | every corner | extracted column | E |
| `access_time`, clock to `dout` | at most 8 ns | 4.99 ns | ss_1v62_0c | extracted column | E |
| `rbl_margin`, RBL above the trip for 26 ns | at least 150 mV | 963 mV | ff_1v98_70c | extracted column | E |
| `column_rbl_margin`, the same in the column's own configuration | at least 150 mV | 962 mV | ff_1v98_70c | extracted column | E |
| `hold_snm` at 0.95 V, worst of 30 samples | at least 120 mV | 205.5 mV | fs_1v98_70c, sample 13 | schematic | E |
| `write_time`, worst of 30 samples | at most 5 ns | 0.270 ns | ss_1v62_0c, sample 11 | schematic | E |
| `standby`, `vdd` plus `vret` current in sleep | at most 80 nA | 9.33 nA | tt_1v80_27c, vret 1.05 V | extracted column | E |
| `read_energy`, all 16 bitlines discharging | at most 4 pJ | 3.29 pJ | tt_1v80_27c | extracted column | E |
| `model_agreement` | at most 15 % | not built | | | |
| `bist_*` (five rows) | | not built | | | |
| `standby_hot` (stretch) | at most 1000 nA | 900 nA | ff_1v98_70c, vret 1.05 V | extracted column | E |
| `hold_snm_0v8` (stretch) | at least 80 mV | 114.9 mV | fs_1v98_70c, sample 13 | schematic | E |
| `wl_off_margin` | at least 0.3 ns | 0.413 ns | ff_1v98_70c, worst of five corners | extracted column | E |
| `sense_margin` | at least 0 ns | 1.69 ns | ff_1v98_70c, worst of five corners | extracted column | E |
| `dout_edges`, `dout` edges per bit and read | at most 1 | 1 | ss_1v62_0c | extracted column | E |
| `read_discharge`, RWL to the sense trip, worst of 30 samples | at most 1.5 ns | 0.417 ns | ss_1v62_0c, sample 6 | extracted column | E |
| `read_droop`, RBL above the trip for 26 ns with 15 leaking cells, worst of 30 samples | at least 150 mV | 888 mV | ff_1v98_70c, sample 12 | extracted column | E |
| `retention`, errors after entering sleep from a read, 1 us of sleep and a wake | 0 | 0 | tt, ss and ff | extracted column | E |
| `wake_errors`, errors after a wake with `clk` high | 0 | 0 | tt, ss and ff | extracted column | E |
| `wake_wordline`, highest wordline in the wake | at most 0.2 V | 0.116 V | ss_1v62_0c, worst of three | extracted column | E |
| `wake_time`, `sleep` fall to `vddp` at 95 % | at most 100 ns | 1.16 ns | ss_1v62_0c, worst of three | extracted column | E |

signoff's status lines call every row "met on the schematic", because the
periphery of the macro has no layout. Its notes list the blocks simulated
from their netlists (the kit cells, header, control, io and decoder), and the
column is the extracted one.

At ss the read splits as follows (run E, `access` at ss, times after the clock
pin crosses half supply): `rd_en` 0.51 ns, RWL 0.77 ns, RBL at the trip
1.17 ns, `sout` 1.41 ns, `sae` 4.35 ns and `dout` 4.99 ns. `sae` is placed
for the slowest bitline of a mismatched array, so the `sae` chain, not the
bitline, sets the access time. The sense trip is 0.79 V at ss, 0.90 V at tt
and 1.01 V at ff. The waveforms of that read are in `doc/access_ss.png` (made
by `python3 doc/plot_access.py` from the `access` data of run E at ss).

![one read at ss](doc/access_ss.png)

The planted faults are caught: `tests/faults/cell_pullup_gate.patch` turns
`hold_snm` into a failing row, and `tests/faults/cell_q_mcon.patch` fails the
column's LVS (run E, check `faults` of each configuration).

### Sign-off cost

Run F took 51 minutes of wall time (3,063 s) and 251 CPU-minutes (15,076 s
of user and system time), and run E, on the same decks, 55 minutes and
274 CPU-minutes, against the 40 minutes and 200 CPU-minutes the sign-off must
stay within. Both are unmet. Run G, the same command on commit 30bedf5 (the
same decks, with this README), took 48 minutes (2,889 s) and 242 CPU-minutes
(14,519 s) with the same table, and stands as the best measured figure (run
C: 58 minutes and 282 CPU-minutes; run B: 75 minutes and 346). Runs E, F and
G simulate the same decks, and differ in the load of the machine. In run F
the whole-macro runs took 219 of the 246 run-minutes, each run on a core of
its own, six side by side:

| bench | runs | run-minutes in run F |
|---|---|---|
| `macro` | 5 | 97.7 |
| `wake` | 3 | 58.3 |
| `access` | 5 | 47.9 |
| `read` | 60 | 16.2 |
| `standby` | 2 | 10.8 |
| `snm` | 300 | 7.8 |
| `energy` | 1 | 4.4 |
| `write` | 30 | 3.0 |
| `rbl_hold` | 1 | 0.3 |

Each whole-macro run spends about 1.5 minutes reading the netlist and
2.5 minutes on its operating point before the first time point (about
64 CPU-minutes for 16 runs), and the transient costs 15 to 20 CPU-seconds a
cycle of 3,258 devices, three quarters of it in device evaluation, which no
solver option reaches. Every lever that keeps every check was measured on one
bench at one corner and taken: KLU (the same time points and waveforms three
times faster), 16 whole-macro runs in place of 20, 2 ns steps and
`reltol=3e-3` for `macro` (41 % less transient time at ss), `macro`'s
starting words read from `.ic` in place of a third written pattern (80 cycles
in place of 96, 17 % fewer time points), every whole-macro operating point
straight to gmin stepping (the failed direct solutions had cost 4 minutes
each in 5 of the 16 runs of run C), and a `standby` deck of its own on
2 ns steps. Three levers were measured and not taken, because each moved a
check: `reltol=1e-2` in `macro` read three wrong bits at sf, and 2 ns steps
with a paced wake or `reltol=3e-3` in `wake` moved `wl_wake_max_v` by 2.1 %
and by two thirds (`doc/notes/sign-off-cost.md`). What is left is 16 runs of
the whole macro at about 4 minutes each before the first time point, and the
80 cycles of `macro` at five corners and the 2 us of `wake` on 0.5 ns steps at three.
signoff starts the five `macro` runs and `access` at ss first, whatever the
order of the benches in the configuration, so the `wake` runs start only as
the `macro` runs end and finish last. At run G's 242 CPU-minutes a 2-core
machine would take about 125 minutes for the same sign-off, over the
120 minute CI limit.

## Model

`model/pukora_model.py` estimates the access time, the word-error probability
and the standby current at one corner. Every parameter comes from block
simulations that `model/bench.py` runs at that corner through the sign-off
header and netlist (the drawn column from its extraction), and nothing is
typed in from an earlier run. The same command then simulates one read on a
critical path of the macro's own blocks and prints the model's error against
it (`access_error_pct`, row `model_agreement`).

The read bitline discharges from `vdd` to the sense trip through the selected
cell against the keeper and the 15 unselected stacks, and the output latch
opens at `sae`:

    t_access = max(t_en + t_wl + t_bl + t_sense, t_sae) + t_out
    t_bl     = C_RBL (vdd - V_trip) / (I_read - I_keeper - 15 I_leak)

A bit read as a discharge fails when its net current misses the charge
C_RBL (vdd - V_trip) in the window before `sae`, and a bit held at the
precharged value fails when 16 leaking stacks (the 15 unselected and the
selected one) pull its bitline through the trip within a 26.04 ns cycle:

    window  = t_sae - t_en - t_wl - t_sense
    z_read  = (mean(I_read) - 15 mean(I_leak) - I_keeper - C_RBL (vdd - V_trip) / window)
              / sqrt(sigma(I_read)^2 + 15 sigma(I_leak)^2)
    z_hold  = (I_keeper + C_RBL (vdd - V_trip) / 26.04 ns - 16 mean(I_leak)) / (4 sigma(I_leak))
    p_bit   = Q(z_read) + Q(z_hold)
    P_word  = 1 - (1 - p_bit)^16

where Q is the upper tail of the standard normal distribution. In sleep the
array sits on `vret` and the periphery is off:

    I_standby = 256 mean(I_cell) + I_vdd

| symbol | meaning | deck of `model/bench.py` |
|---|---|---|
| I_read | read stack current, RWL and q high, 30 cells with mismatch | `cells`, DC sweep of RBL |
| I_leak | unselected stack current, RWL low and q high, 30 cells with mismatch | `cells` |
| I_keeper | keeper current into RBL, precharge off | `readpath`, DC sweep of RBL |
| V_trip | RBL where `sout` passes half supply | `readpath` |
| C_RBL | RBL capacitance of the extracted column, from its admittance at 0.2 to 1 GHz through a bias tee | `rbl_ac` |
| t_sense | RBL at the trip to `sout` at half supply, RBL ramped at the mean discharge slope | `sense` |
| t_en, t_wl, t_sae, t_out | clock to `rd_en`, `rd_en` to RWL, clock to `olat`, `olat` to `dout`, worst of two reads | `lumped`: header, control, decoder and io with the array as gate loads and its extracted wiring, `sout` driven by sources |
| I_cell | one cell's current from `vret` at 1.05 V, wordlines and bitlines low, 30 cells with mismatch | `cells_sleep` |
| I_vdd | `vdd` and `vret` current of the header and periphery in sleep, `clk` running | `sleep`, as `standby` without the array |

Currents are taken at mid-swing, (vdd + V_trip) / 2, as the average over the
discharge. The signoff header runs the kit without mismatch unless a row has
samples, so the `cells` and `cells_sleep` decks switch it on themselves after
the header (`.param MC_MM_SWITCH=1`, with the header's fixed seed), and the
model refuses a parameter file in which any spread is zero. The spreads are
taken as Gaussian, which the leakage, close to log-normal at ff, is not in its
far tail.

The transistor read (`rowpair` deck) holds the decoder, control, io and header
of `cells/pukora.sp` as they stand, column 0 as extracted, and in the other 15
columns the two rows that are read as cells, with the read path, the other 14
read stacks of each bitline as one off pair, the extracted bitline and
wordline wiring and the gate loads of the cells on the other rows. It reads
word 5 (0x0000), word 10 (0xFFFF) and word 5 again on the `access` bench's
harness, steps and pacing, and takes its access time as `access` does.

`make model CORNER=ss_1v62_0c` runs the bench at that corner and prints the
model's three figures from its parameter file. The row `word_errors` holds the
model's word-error probability to at most 1e-9, so that the 16 words of one
macro read wrong together in at most 1.6e-8 of dies. It is judged at ss, where
the read current is lowest, and at ff, where the leakage is highest, and the
bench prints the probability at every corner.

## Set-up

The project needs the machine's `signoff` sign-off command, ngspice, Magic,
netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. Only a run of
`signoff run` that ends in SIGNOFF PASS is signed off. Every figure still
unmet, and every part not built yet, is listed in `signoff/pending`.

On a fresh machine:

    make typical    # checkerboard, inverse and a different word in each row at tt, 1.8 V, 27 C, then access time and read energy
    make test       # column drawing and extraction, unit tests, deck regeneration check, both sign-off runs

| target | what it runs |
|---|---|
| `make typical` | `macro`, `access` and `energy` at `tt_1v80_27c` |
| `make corners` | `macro` at the other four corners, `snm` with 30 mismatch samples at every corner, `write` with 30 samples at ss |
| `make column` | draws the column (`layout/column.tcl`) and runs `signoff run signoff/column.toml`: DRC, LVS, extraction and `rbl_hold` on the extracted column |
| `make sim BENCH=b CORNER=c` | one testbench at one corner |
| `make test` | what CI runs (`.ci/run` installs the packages first) |
| `make decks` | regenerates the whole-macro decks and their harness from `benches/stimulus.py` |

A corner name that is not one of the sign-off corners stops `make` with the list
of known ones. `make test` runs `signoff run` with `-j` set to the smaller of
the core count and the number of 3.5 GB whole-macro runs that fit in the free
memory.

## Testbenches

Stimulus enters through kit buffers (`sky130_fd_sc_hd__buf_2`) on a supply of
their own with 100 ps edges, and each `dout` is loaded by a kit
`sky130_fd_sc_hd__inv_1` and 5 fF. The whole-macro decks share
`benches/harness.sp` (supplies, pin buffers, the macro, its loads and two
supply charge meters) and are generated with it by `benches/stimulus.py`,
which also holds the cycle sequences that `benches/measure.py` checks against.
Inputs change 0.5 ns after the rising edge, except in the late cycles of
`macro`. Every figure is printed by `benches/measure.py` or
`benches/readport.py` from the data the deck writes. Every transient runs on
KLU.

| bench | holds | what it does | figures | corners | one run in run E |
|---|---|---|---|---|---|
| `macro` | whole macro, a different word in every row set by `.ic` | reads all 16 starting words, writes checkerboard, reads it, writes the inverse and reads it (80 cycles), every other cycle at the 3 ns setup and 0.5 ns hold, `dout` sampled 0.3 ns before the next edge; a read or a write that lands on the wrong row shows as an error | `bit_errors` | all five | 21 min |
| `access` | whole macro, array set by `.ic` | writes 0x0000 to word 5 and 0xFFFF to word 10 over their inverses, then four reads alternating the two, on 50 ps steps, paced at 0.1 ns through the first nanosecond after each clock edge | `access_ns`, `dout_edges_max`, `wl_off_margin_ns`, `sense_margin_ns`, `sense_trip_v`, the path crossings `t_rd_en_ns` to `t_sout_ns` | all five | 12 min |
| `energy` | whole macro, array set by `.ic` | four reads of word 10, supply charge over the last three | `read_energy_pj` | tt | 6 min |
| `standby` | whole macro asleep, array set by `.ic` | 1 us of sleep with `clk` running, supply charge over the whole clock periods in the last 200 ns | `standby_na` | tt and ff at `vret` 1.05 V | 6 min |
| `wake` | whole macro, `vddp` from 0 | `sleep` falls with `clk` held high for 55 ns, the `en` and `we` latches set and every input asserted, all 16 words are read, then sleep is entered from an idle cycle for 1 us with `clk` running, and all 16 words are read again | `wake_errors`, `wake_ns`, `wl_wake_max_v`, `retention_errors` | tt, ss, ff | 20 min |
| `snm` | bit cell | butterfly of one instance in hold, q and qb forced in turn through 1 mohm | `hold_snm_mv` | all five, 30 samples, at 0.95 V and 0.8 V | 1 to 3 s a sample |
| `write` | bit cell, 15 loading cells, write driver, WWL driver | writes a 1, then a 0, against the stored value | `write_ns` | ss, 30 samples | 6 to 8 s a sample |
| `rbl_hold` | column, decoder-sized RWL driver loaded by the other 15 columns | cell 0 holds 0, the other 15 hold 1, RWL high for 26 ns, then a DC sweep of the same sense inverter | `rbl_margin_mv` | ff | 27 s (ff) |
| `read` | column, as `rbl_hold` | one cell discharges RBL to its own sense trip, then 15 leaking cells hold RBL for 26 ns against the keeper, then the trip sweep | `read_discharge_ns`, `read_droop_margin_mv` | ss and ff, 30 samples | 10 to 24 s a sample |

The times are those of the run at ss, or at the bench's only corner, in run E,
each run on a core of its own with five more beside it.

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

Each whole-macro deck that prints a time, a charge or a glitch was checked
against a run with its step halved (`python3 benches/convergence.py BENCH
CORNER`, recorded in `doc/notes/step-convergence.md`). `access` runs on 50 ps
steps, paced at 0.1 ns from just before each rising edge of `clk` to 1 ns
after it by a PWL source whose corners force time points. Halving both moves
every figure it prints by at most 0.75 % at ss and 1.77 % at ff (the RWL
crossing after the clock). Without the pacing the `rd_en` and RWL crossings at
ff had moved by 2.0 % and 2.45 %. `energy` (0.5 ns) and `standby` (2 ns) move by
0.16 % and 0.14 %, and `wake` (0.5 ns) does not move in six digits. The
`read` bench's discharge and droop moved by under 0.02 % and 1.1 mV with its
steps halved (sample 7 at ss and ff). `macro` reads logic levels only, 0.3 ns
before each edge, and runs on 2 ns steps with `reltol=3e-3`; `reltol=1e-2`
read three wrong bits at sf (`doc/notes/macro-reltol.md`). `snm` is a DC
sweep, and `write` and `rbl_hold` were not rerun with halved steps.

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
`$PYTHON_EXE doc/plot_column.py` from the GDS. The other blocks (decoder,
header, control, io) are not drawn and are simulated from their schematics.

## Crossed corners

Each block's shortest testbench ran once, outside CI, at the crossings the
specification's ranges allow (slow and cold at 1.98 V, slow and hot at 1.62 V,
fast and hot at 1.62 V, fast and cold at 1.98 V, the skewed processes at both
temperatures, the passives crossed against the transistors), through
`doc/crossed.sh`. Every block works there and every row it bears on is met.
The table, with the commands, is in `doc/crossed.md`. The slowest access is
5.12 ns at ss, 1.62 V, 70 C, and the lowest hold SNM 205.5 mV at fs, 1.62 V,
70 C.
