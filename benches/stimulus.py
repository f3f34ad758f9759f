#!/usr/bin/env python3
"""Cycle sequences of the whole-macro testbenches, and the decks made from them.

`python3 benches/stimulus.py` rewrites every generated deck in benches/. The
measurement (benches/measure.py) reads the same sequences, so a deck and its
expected data cannot drift apart.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 26.04
EDGE_NS = 0.1
HOLD_NS = 0.5
WORDS = 16
BITS = 16

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Cycle:
    """One clock cycle at the pins: op is 'read', 'write' or 'idle'."""
    op: str
    addr: int = 0
    data: int = 0


def checkerboard(word, inverse=False):
    value = 0x5555 if word % 2 == 0 else 0xAAAA
    return value ^ 0xFFFF if inverse else value


def unique(word):
    """A different value in every word, with every bit toggling somewhere."""
    nibbles = [word, 15 - word, (5 * word + 3) % 16, (7 * word + 9) % 16]
    return sum(n << (4 * i) for i, n in enumerate(nibbles))


def write_then_read(values):
    return ([Cycle("write", w, v) for w, v in enumerate(values)]
            + [Cycle("read", w) for w in range(WORDS)])


def macro_cycles():
    cycles = []
    cycles += write_then_read([checkerboard(w) for w in range(WORDS)])
    cycles += write_then_read([checkerboard(w, inverse=True) for w in range(WORDS)])
    cycles += write_then_read([unique(w) for w in range(WORDS)])
    return cycles


# access and energy: two words at complementary addresses, every address bit toggles
ZERO_WORD = 5
ONES_WORD = 10
ACCESS_ARRAY = [0x0000 if w == ZERO_WORD else 0xFFFF if w == ONES_WORD else checkerboard(w)
                for w in range(WORDS)]
RETENTION_ARRAY = [unique(w) for w in range(WORDS)]


def access_cycles():
    return [Cycle("read", ZERO_WORD), Cycle("read", ONES_WORD)] * 3


def energy_cycles():
    return [Cycle("read", ONES_WORD)] * 4


def timing_cycles():
    return [Cycle("write", ZERO_WORD, 0x0000), Cycle("write", ONES_WORD, 0xFFFF),
            Cycle("read", ZERO_WORD), Cycle("read", ONES_WORD),
            Cycle("write", ONES_WORD, 0xFFFF), Cycle("read", ONES_WORD)]


def read_all():
    return [Cycle("read", w) for w in range(WORDS)]


def expected_reads(cycles, array):
    """The word each read cycle must return, in order."""
    memory = list(array)
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.addr] = cycle.data
        elif cycle.op == "read":
            reads.append((index, memory[cycle.addr]))
    return reads


@dataclass
class Bench:
    """Timing of a whole-macro bench: cycle k has its rising edge at start_ns + k * PERIOD_NS."""
    name: str
    cycles: list
    array: list
    start_ns: float
    sleep_ns: tuple = ()       # (rise, fall) of the sleep pin, rise below 0 for asleep at time 0
    hold_clock_high: tuple = ()  # (from, to): clk held high, as in a wake with a stopped clock
    stop_ns: float = 0.0
    hostile_until_ns: float = 0.0

    def edge(self, k):
        return self.start_ns + k * PERIOD_NS


# one cycle ahead of the first access: its falling edge sets ready
RUN_START_NS = PERIOD_NS + 2.0


def benches():
    macro = macro_cycles()
    return {
        "macro": Bench("macro", macro, [0] * WORDS, RUN_START_NS,
                       stop_ns=RUN_START_NS + len(macro) * PERIOD_NS + 1),
        "access": Bench("access", access_cycles(), ACCESS_ARRAY, RUN_START_NS,
                        stop_ns=RUN_START_NS + 6 * PERIOD_NS + 1),
        "energy": Bench("energy", energy_cycles(), ACCESS_ARRAY, RUN_START_NS,
                        stop_ns=RUN_START_NS + 4 * PERIOD_NS + 1),
        "timing": Bench("timing", timing_cycles(), ACCESS_ARRAY, RUN_START_NS,
                        stop_ns=RUN_START_NS + 6 * PERIOD_NS + 1),
        # sleep from 1 ns to 1001 ns with clk running; reads start two edges after the wake
        "retention": Bench("retention", read_all(), RETENTION_ARRAY, 1001 + 2 * PERIOD_NS,
                           sleep_ns=(1.0, 1001.0),
                           stop_ns=1001 + 18 * PERIOD_NS + 1),
        # asleep at time 0 with vddp collapsed, sleep falls at 5 ns with clk held high to 60 ns
        "wake": Bench("wake", read_all(), RETENTION_ARRAY, 60 + 0.5 * PERIOD_NS,
                      sleep_ns=(-1.0, 5.0), hold_clock_high=(0.0, 60.0),
                      stop_ns=60 + 16.5 * PERIOD_NS + 1, hostile_until_ns=60.5),
        "standby": Bench("standby", [], RETENTION_ARRAY, 2.0,
                         sleep_ns=(-1.0, math.inf), stop_ns=1000.0),
    }


def clock_points(bench):
    """Clock levels: rising edges on the grid of the first access, from time 0 on."""
    half = PERIOD_NS / 2
    if bench.hold_clock_high:
        high_to = bench.hold_clock_high[1]
        points = [(0.0, 1), (high_to, 0)]
        rise = high_to + half
    else:
        points = [(0.0, 0)]
        rise = bench.start_ns % PERIOD_NS
    while rise < bench.stop_ns + half:
        points += [(rise, 1), (rise + half, 0)]
        rise += PERIOD_NS
    return points


def pin_points(bench):
    """Per pin, (time, level) steps: each cycle's level from HOLD_NS after the edge before it."""
    levels = {"en": [], "we": []}
    levels.update({f"addr{i}": [] for i in range(4)})
    levels.update({f"din{i}": [] for i in range(BITS)})
    for cycle in bench.cycles:
        levels["en"].append(int(cycle.op != "idle"))
        levels["we"].append(int(cycle.op == "write"))
        for i in range(4):
            levels[f"addr{i}"].append((cycle.addr >> i) & 1)
        for i in range(BITS):
            levels[f"din{i}"].append((cycle.data >> i) & 1)

    # a wake starts with every input asserted: a write of ones to word 3
    hostile = {"en": 1, "we": 1, "addr0": 1, "addr1": 1}
    hostile.update({f"din{i}": 1 for i in range(BITS)})

    points = {}
    for pin, values in levels.items():
        if bench.hostile_until_ns:
            steps = [(0.0, hostile.get(pin, 0)), (bench.hostile_until_ns, values[0])]
        else:
            steps = [(0.0, 0)] + ([(bench.edge(-1) + HOLD_NS, values[0])] if values else [])
        steps += [(bench.edge(k - 1) + HOLD_NS, v) for k, v in enumerate(values) if k]
        if values:
            steps.append((bench.edge(len(values) - 1) + HOLD_NS, 0))
        points[pin] = steps
    return points


def pwl(points):
    """PWL text of (time_ns, level) steps with EDGE_NS edges, levels scaled to vdd."""
    words = [f"0 {{{points[0][1]}*vdd}}"]
    last = points[0][1]
    for time, level in points[1:]:
        if level != last:
            words.append(f"{time:.3f}n {{{last}*vdd}} {time + EDGE_NS:.3f}n {{{level}*vdd}}")
            last = level
    return "pwl(" + " ".join(words) + ")"


def sleep_points(bench):
    if not bench.sleep_ns:
        return [(0.0, 0)]
    rise, fall = bench.sleep_ns
    points = [(0.0, 1)] if rise < 0 else [(0.0, 0), (rise, 1)]
    return points + ([(fall, 0)] if math.isfinite(fall) else [])


def cell_ic(array, supply):
    lines = []
    for word, value in enumerate(array):
        for bit in range(BITS):
            one = (value >> bit) & 1
            q, qb = (supply, "0") if one else ("0", supply)
            node = f"xdut.xcol{bit}.xcell{word}"
            lines.append(f".ic v({node}.q)={q} v({node}.qb)={qb}")
    return lines


def latch_ic(bench, level):
    """Stored nodes of the io latches at level (dout low), the ready flop cleared."""
    stored = [f"xla{i}" for i in range(4)] + [f"xld{i}" for i in range(BITS)] + [f"xlo{i}" for i in range(BITS)]
    lines = [f".ic v(xdut.xio.{latch}.s)={level}" for latch in stored]
    if bench.name == "wake":
        lines.append("* en and we latches come up set, the case the ready flop must hold off")
        lines.append(".ic v(xdut.xio.xlen.s)=0 v(xdut.xio.xlwe.s)=0")
    else:
        lines.append(f".ic v(xdut.xio.xlen.s)={level} v(xdut.xio.xlwe.s)={level}")
    lines.append(".ic v(xdut.xctl.rdy)=0 v(xdut.xctl.m)=0 v(xdut.xctl.mb)={vdd} v(xdut.xctl.sb)={vdd}")
    return lines


DOUTS = " ".join(f"v(dout{i})" for i in range(BITS))

SAVES = {
    "macro": "v(clk) " + DOUTS,
    "access": ("v(clk) v(xdut.rd_en) v(xdut.rwl5) v(xdut.rwl10) v(xdut.xctl.sae) v(xdut.vddp) "
               + " ".join(f"v(xdut.xcol{i}.rbl) v(xdut.sout{i})" for i in range(BITS)) + " " + DOUTS
               + " v(trip_rbl) v(trip_sout)"),
    "energy": "v(clk) i(vdd) i(vret)",
    "timing": ("v(clk) v(xdut.vddp) v(xdut.xctl.clkd) v(xdut.xctl.sae) v(xdut.rd_en) "
               + " ".join(f"v(xdut.rwl{i}) v(xdut.wwl{i})" for i in (ZERO_WORD, ONES_WORD)) + " "
               + " ".join(f"v(xdut.xcol{i}.rbl) v(xdut.sout{i})" for i in range(BITS))
               + " v(trip_rbl) v(trip_sout)"),
    "retention": "v(clk) v(sleep) " + DOUTS,
    "wake": ("v(clk) v(sleep) v(xdut.vddp) v(xdut.ready) "
             + " ".join(f"v(xdut.rwl{i}) v(xdut.wwl{i})" for i in range(WORDS)) + " " + DOUTS),
    "standby": "v(clk) i(vdd) i(vret)",
}


def deck(bench):
    lines = [f"pukora {bench.name} testbench (generated by python3 benches/stimulus.py)",
             ".include $ROOT/cells/pukora.sp",
             "",
             "* supplies, the drivers on their own",
             "vdd vdd 0 {vdd}",
             "vret vret 0 {vret}",
             "vdrv vdrv 0 {vdd}",
             "vss vss 0 0",
             "",
             "* pins through kit buffers"]
    sources = {"clk": clock_points(bench), "sleep": sleep_points(bench)}
    sources.update(pin_points(bench))
    for pin, points in sources.items():
        lines.append(f"vs_{pin} s_{pin} 0 {pwl(points)}")
        lines.append(f"xb_{pin} s_{pin} vss vss vdrv vdrv {pin} sky130_fd_sc_hd__buf_2")
    lines += ["",
              "xdut clk en we sleep " + " ".join(f"addr{i}" for i in range(4)) + " "
              + " ".join(f"din{i}" for i in range(BITS)) + " "
              + " ".join(f"dout{i}" for i in range(BITS)) + " vdd vret vss pukora",
              "",
              "* each dout loaded by a kit inverter and 5 fF of wire"]
    for i in range(BITS):
        lines.append(f"xl_dout{i} dout{i} vss vss vdrv vdrv load{i} sky130_fd_sc_hd__inv_1")
        lines.append(f"cl_dout{i} dout{i} 0 5f")
    if bench.name in ("access", "timing"):
        lines += ["",
                  "* trip level: a copy of the read path under a slow ramp, read where its sout passes half supply",
                  "vtrip trip_rbl 0 pwl(0 {vdd} 150n 0)",
                  "xtrip trip_rbl vdd trip_sout vdd vss readpath",
                  "ctrip trip_sout vss 3f"]
    asleep_at_start = bench.sleep_ns and bench.sleep_ns[0] < 0
    lines += ["", "* array contents"]
    lines += cell_ic(bench.array, "{vret}" if asleep_at_start else "{vdd}")
    lines += ["", "* every latch and the ready flop set, or the operating point falls back to gmin stepping",
              "* for tens of minutes"]
    lines += latch_ic(bench, "0" if asleep_at_start else "{vdd}")
    if asleep_at_start:
        # vddp starts collapsed, the switch leakage into it then counts at its full vdd drop
        lines.append(".ic v(xdut.vddp)=0")
        lines.append(".nodeset v(xdut.vdda)={vret}")
    else:
        lines.append(".nodeset v(xdut.vddp)={vdd} v(xdut.vdda)={vdd}")
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"save {SAVES[bench.name]}",
              f"tran 0.5n {bench.stop_ns:.2f}n",
              f"wrdata {bench.name}.txt {SAVES[bench.name]}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    names = argv[1:] or list(benches())
    for name in names:
        bench = benches().get(name)
        if bench is None:
            sys.exit(f"stimulus: unknown bench '{name}', known: {', '.join(benches())}")
        (HERE / f"{name}.sp").write_text(deck(bench))


if __name__ == "__main__":
    main(sys.argv)
