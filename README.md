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

RESULTS_TABLE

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

CPU_TABLE

## Layout

The column is not drawn yet. Every figure above is from the schematic with
estimated wire loads.
