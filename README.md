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
transistors too.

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
`en` must be 0 from the cycle before `sleep` rises. After `sleep` falls the
macro ignores `en` until its `ready` flop is set, at the first falling edge of
`clk` after the periphery rail is good.

## Results

Every figure below is from the schematic with estimated wire loads. None is
from an extracted layout or from the model yet. Run A is `make test` (`signoff
run signoff/pukora.toml -j 6`) on a clean clone of commit 55b55c3, whose
sign-off ended in SIGNOFF FAIL only because the `macro` run at sf reached its
60 minute limit (see `doc/notes/macro-timeout-in-ci.md`). The limit is
now 120 minutes, and no whole run has been made with it yet.

| row | limit | result | where | run |
|---|---|---|---|---|
| `function_typical`, bit errors of the whole macro | 0 | 0 | tt_1v80_27c | A |
| `array_pattern`, bit errors of the whole macro | 0 | 0 at tt, ss, ff and fs; not measured at sf (time-out) | every corner | A |
| `access_time`, clock to `dout` | at most 8 ns | 4.90 ns | ss_1v62_0c | A |
| `rbl_margin`, RBL above the trip for 26 ns | at least 150 mV | 968 mV | ff_1v98_70c | A |
| `hold_snm` at 0.95 V, worst of 30 samples | at least 120 mV | 205.5 mV | fs_1v98_70c, sample 13 | A |
| `write_time`, worst of 30 samples | at most 5 ns | 0.270 ns | ss_1v62_0c, sample 11 | A |
| `standby`, `vdd` plus `vret` current in sleep | at most 80 nA | 14.3 nA | tt_1v80_27c, vret 1.05 V | A |
| `read_energy`, all 16 bitlines discharging | at most 4 pJ | 3.05 pJ | tt_1v80_27c | A |
| `model_agreement` | at most 15 % | not built | | |
| `bist_*` (five rows) | | not built | | |
| `standby_hot` (stretch) | at most 1000 nA | 899 nA | ff_1v98_70c, vret 1.05 V | A |
| `hold_snm_0v8` (stretch) | at least 80 mV | 114.9 mV | fs_1v98_70c, sample 13 | A |
| `wl_off_margin` | at least 0.3 ns | 0.459 ns | ff_1v98_70c, worst of five corners | A |
| `sense_margin` | at least 0 ns | 1.78 ns | ff_1v98_70c, worst of five corners | A |
| `dout_edges`, `dout` edges per bit and read | at most 1 | 1 | ss_1v62_0c | A |
| `retention`, errors after 1 us of sleep | 0 | 0 | tt, ss and ff | A |
| `wake_errors`, errors after a wake with `clk` high | 0 | 0 | tt, ss and ff | A |
| `wake_wordline`, highest wordline in the wake | at most 0.2 V | 0.061 V | ss_1v62_0c, worst of three | A |
| `wake_time`, `sleep` fall to `vddp` at 95 % | at most 100 ns | 1.04 ns | ss_1v62_0c, worst of three | A |

At ss the read splits as follows (run A, `access` bench, times after the clock
pin crosses half supply): `rd_en` 0.51 ns, RWL 0.75 ns, RBL at the trip
1.07 ns, `sout` 1.28 ns, `sae` 4.24 ns and `dout` 4.90 ns. `sae` is placed
for the slowest bitline of a mismatched array, so the `sae` chain, not the
bitline, sets the access time. The waveforms of one read at ss are in
`doc/access_ss.png` (made by `python3 doc/plot_access.py` from the `access`
data of a `signoff sim` run at ss on the same circuit).

The planted fault `tests/faults/cell_pullup_gate.patch` turns `hold_snm` into a
failing row (run A, check `faults`).

The whole sign-off of run A took 79 minutes of wall time on 8 cores (4,712 s
for the specification rows, 43 s for the planted fault), which misses the
30 minute aim by about 50 minutes. Twenty whole-macro runs are needed, each
spends about five minutes and 3 GB of memory on ngspice's expansion of the
kit's device subcircuits before its first time step, so at most six run side by
side, and the five 96-cycle `macro` runs take 48 to over 60 minutes each in
that company.

## Set-up

The project needs the machine's `signoff` sign-off command, ngspice, and the
SKY130 PDK under `PDK_ROOT`. Only a run of `signoff run` that ends in
SIGNOFF PASS is signed off. Every figure still unmet, and every part not built
yet, is listed in `signoff/pending`.

On a fresh machine:

    make typical    # checkerboard, inverse and a different word in each row at tt, 1.8 V, 27 C, then access time and read energy
    make test       # unit tests, deck regeneration check, the whole sign-off run

| target | what it runs |
|---|---|
| `make typical` | `macro`, `access` and `energy` at `tt_1v80_27c` |
| `make corners` | `macro` at the other four corners, `snm` with 30 mismatch samples at every corner, `write` with 30 samples at ss |
| `make sim BENCH=b CORNER=c` | one testbench at one corner |
| `make test` | what CI runs (`.ci/run` installs the packages first) |
| `make decks` | regenerates the whole-macro decks from `benches/stimulus.py` |

A corner name that is not one of the sign-off corners stops `make` with the list
of known ones.

## Testbenches

Stimulus enters through kit buffers (`sky130_fd_sc_hd__buf_2`) on a supply of
their own with 100 ps edges, inputs change 0.5 ns after each rising edge, and
each `dout` is loaded by a kit `sky130_fd_sc_hd__inv_1` and 5 fF. The
whole-macro decks are generated by `benches/stimulus.py`, which also holds the
cycle sequences that `benches/measure.py` checks against. Every figure is
printed by `benches/measure.py` from the data the deck writes.

| bench | holds | what it does | figures | CPU at ss_1v62_0c |
|---|---|---|---|---|
| `macro` | whole macro | writes checkerboard, reads it, writes the inverse, reads it, writes a different word to every row and reads all 16 (96 cycles), `dout` sampled 0.3 ns before the next edge | `bit_errors` | 2,632 s |
| `access` | whole macro, array set by `.ic` | six reads alternating word 5 (0x0000) and word 10 (0xFFFF), the first not counted | `access_ns`, `dout_edges_max`, `t_rd_en_ns`, `t_rwl_ns`, `t_rbl_trip_ns`, `t_sout_ns`, `t_sae_ns` | 399 s |
| `energy` | whole macro, array set by `.ic` | four reads of word 10, supply charge over the last three | `read_energy_pj` | 259 s |
| `standby` | whole macro asleep, array set by `.ic` | 1 us of sleep with `clk` running, mean of the `vdd` and `vret` currents over the whole clock periods in the last 200 ns | `standby_na` | 584 s |
| `retention` | whole macro, array set by `.ic` | sleep from 1 ns to 1001 ns with `clk` running, wake, read all 16 words | `retention_errors` | 775 s |
| `wake` | whole macro, `vddp` from 0 | `sleep` falls with `clk` held high for 55 ns, the `en` and `we` latches set and every input asserted, then all 16 words are read | `wake_errors`, `wake_ns`, `wl_wake_max_v` | 702 s |
| `timing` | whole macro | two writes, two reads, a write and a read of words 5 and 10 | `wl_off_margin_ns`, `sense_margin_ns` | 403 s |
| `snm` | bitcell | butterfly of one instance in hold, q and qb forced in turn through 1 mohm | `hold_snm_mv` | 54 s for 30 samples at 0.95 V and 30 at 0.8 V |
| `write` | bitcell, 15 loading cells, write driver, WWL driver | writes a 1, then a 0, against the stored value | `write_ns` | 85 s for 30 samples |
| `rbl_hold` | column, decoder-sized RWL driver | cell 0 holds 0, the other 15 hold 1, RWL high for 26 ns, then a DC sweep of the same sense inverter | `rbl_margin_mv` | 8 s |

The CPU times were measured with `/usr/bin/time signoff sim signoff/pukora.toml
BENCH --corner ss_1v62_0c` on the circuit of run A, with five or six
whole-macro runs side by side on this 8-core machine, which shares its memory
bandwidth between them.
About five minutes of each whole-macro run is ngspice expanding the kit's
transistor subcircuits (see `doc/notes/device-expansion-cost.md`), and each
such run needs 3 GB of memory.

## Layout

The column is not drawn yet. Every figure above is from the schematic with
estimated wire loads.
