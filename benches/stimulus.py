#!/usr/bin/env python3
"""Cycle sequences of the macro's testbenches, and the decks made from them.

`python3 benches/stimulus.py` rewrites the shared harnesses, the critical path
(benches/path.sp, through benches/critical_path.py) and every generated deck
in benches/. The measurement (benches/measure.py) reads the same
sequences, so a deck and its expected data cannot drift apart.
"""

import math
import re
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import critical_path
from macro_array import (ACCESS_ARRAY, BITS, ONES_WORD, PATH_ROWS, PATH_TOP, WHOLE_TOP, WORDS, ZERO_WORD,
                         checkerboard)

PERIOD_NS = 26.04
EDGE_NS = 0.1
HOLD_NS = 0.5
SETUP_NS = 3.0

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Cycle:
    """One clock cycle at the pins: op is 'read', 'write' or 'idle'.

    A late cycle's inputs arrive SETUP_NS before its own rising edge, so the
    cycle before it holds its inputs until then; any other cycle's inputs
    change HOLD_NS after the edge before it. clk is high for duty of the
    period from the cycle's rising edge. An ignored write is a write at the
    pins that reaches the macro before ready rises, so it must leave the
    array as it was.
    """
    op: str
    addr: int = 0
    data: int = 0
    late: bool = False
    duty: float = 0.5
    ignored: bool = False


def unique(word):
    """A different value in every word, with every bit toggling somewhere."""
    nibbles = [word, 15 - word, (5 * word + 3) % 16, (7 * word + 9) % 16]
    return sum(n << (4 * i) for i, n in enumerate(nibbles))


# a different word in every row: macro starts from it, and wake and standby keep it in sleep
UNIQUE_ARRAY = [unique(w) for w in range(WORDS)]


def write_then_read(values, late_phase):
    """Writes of every word, then reads of every word; every other cycle is late.

    A late cycle sees exactly the 3 ns setup and, since the cycle after it is
    not late, the 0.5 ns hold. late_phase picks which half of the cycles is
    late, so two passes of opposite phase write and read every word in a late
    cycle.
    """
    ops = ([("write", w, v) for w, v in enumerate(values)]
           + [("read", w, 0) for w in range(WORDS)])
    return [Cycle(op, addr, data, late=(k % 2 == late_phase)) for k, (op, addr, data) in enumerate(ops)]


def macro_cycles(sleep_cycles):
    """The macro bench's cycles and the index of the write that must be ignored.

    Reads of the starting words, then checkerboard written and read and its
    inverse written. IGNORED_WORD is read back and cleared before the sleep,
    en is low for the cycle before sleep rises and for sleep_cycles more, the
    write at the first edge after the wake must be ignored, and the inverse is
    then read back. The starting words differ from row to row and from the
    checkerboard, so a read that lands on the wrong row, or a write that does
    and so leaves a starting word in place, shows as an error. Cycles run in
    pairs at MACRO_DUTIES.
    """
    inverse = write_then_read([checkerboard(w, inverse=True) for w in range(WORDS)], 0)
    cycles = [Cycle("read", w, late=(w % 2 == 0)) for w in range(WORDS)]
    cycles += write_then_read([checkerboard(w) for w in range(WORDS)], 1)
    cycles += inverse[:WORDS]
    # dout must be low as sleep rises: a 1 on dout holds its driver on against the sleep clamp,
    # which drains vddp to about a threshold within 10 ns
    cycles += [Cycle("read", IGNORED_WORD), Cycle("write", IGNORED_WORD, 0x0000), Cycle("read", IGNORED_WORD)]
    cycles += idle(2 + sleep_cycles)
    ignored = len(cycles)
    cycles += [Cycle("write", IGNORED_WORD, 0xFFFF, ignored=True)] + inverse[WORDS:]
    duties = MACRO_DUTIES * math.ceil(len(cycles) / len(MACRO_DUTIES))
    return [replace(cycle, duty=duty) for cycle, duty in zip(cycles, duties)], ignored


def access_array():
    """Words 5 and 10 start inverted, so the two writes of the access bench flip every cell."""
    return [value ^ 0xFFFF if w in (ZERO_WORD, ONES_WORD) else value
            for w, value in enumerate(ACCESS_ARRAY)]


def access_cycles():
    """Reads that flip every bit, with word 10 read twice in a row, so a pulse on a repeated read shows."""
    return [Cycle("write", ZERO_WORD, 0x0000), Cycle("write", ONES_WORD, 0xFFFF),
            Cycle("read", ZERO_WORD), Cycle("read", ONES_WORD), Cycle("read", ONES_WORD),
            Cycle("read", ZERO_WORD), Cycle("read", ONES_WORD)]


def energy_cycles():
    """Word 10 read after word 5 twice, then word 10 twice more.

    The read before the last is the first release's measured read, word 10
    after word 10 with the pins held through its cycle; the pins fall after
    the last read.
    """
    return [Cycle("read", ZERO_WORD), Cycle("read", ONES_WORD), Cycle("read", ZERO_WORD),
            Cycle("read", ONES_WORD), Cycle("read", ONES_WORD), Cycle("read", ONES_WORD)]


def read_all():
    return [Cycle("read", w) for w in range(WORDS)]


def idle(count):
    return [Cycle("idle")] * count


def expected_reads(cycles, array):
    """The word each read cycle must return, in order, as (cycle index, word)."""
    memory = list(array)
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write" and not cycle.ignored:
            memory[cycle.addr] = cycle.data
        elif cycle.op == "read":
            reads.append((index, memory[cycle.addr]))
    return reads


@dataclass
class Bench:
    """Timing of a testbench: cycle k has its rising edge at start_ns + k * PERIOD_NS.

    sleep_ns lists (rise, fall) intervals of the sleep pin, a rise below 0 for
    asleep at time 0. hold_clock_high is a (from, to) interval in which clk is
    held high from time 0, as in a wake with a stopped clock, and the clock then
    runs on the grid of the first access. Until hostile_until_ns every input is
    asserted. top is the subcircuit under test, WHOLE_TOP or PATH_TOP.
    """
    name: str
    cycles: list
    array: list
    start_ns: float
    stop_ns: float
    sleep_ns: list = field(default_factory=list)
    hold_clock_high: tuple = ()
    hostile_until_ns: float = 0.0
    max_step_ns: float = 0.5
    paced: list = field(default_factory=list)
    options: str = ""
    groups: dict = field(default_factory=dict)
    top: str = WHOLE_TOP

    def edge(self, k):
        return self.start_ns + k * PERIOD_NS

    def asleep_at_start(self):
        return bool(self.sleep_ns) and self.sleep_ns[0][0] < 0


# one cycle ahead of the first access: its falling edge sets ready
RUN_START_NS = PERIOD_NS + 2.0

# the wake deck: asleep at time 0 with vddp collapsed, sleep falls at 5 ns with clk
# held high to 60 ns and every input asserted, and the run ends just after the first access
WAKE_SLEEP_FALL_NS = 5.0
WAKE_CLOCK_HIGH_TO_NS = 60.0

# macro: asleep at time 0 with vddp collapsed, and woken as in the wake deck, with every input
# asserted until the first read's late setup
MACRO_SLEEP_FALL_NS = 5.0
MACRO_CLOCK_HIGH_TO_NS = 60.0
# pairs of cycles at each end of the pins' duty range, so every other cycle meets both the
# shortest high phase and the shortest low phase
MACRO_DUTIES = (0.4, 0.4, 0.6, 0.6)
# the second sleep: sleep rises 1 ns after the edge of the second idle cycle and falls with clk
# low, CLOCK_LOW_WAKE_NS before the edge of a write that must be ignored; it lasts until vdda is
# within VDDA_SETTLED_V of vret, and ends while vddp is above VDDP_KEPT_FRACTION of vdd, so the
# rail is good again within a gate delay of the wake
SLEEP_CYCLES = 4
CLOCK_LOW_WAKE_NS = 6.0
VDDA_SETTLED_V = 0.005
VDDP_KEPT_FRACTION = 0.8
# the ignored write puts ones over the cleared word, so every bit it lands shows
IGNORED_WORD = 3

# the access deck resolves its edges with this largest step, and with a step
# pacing of 0.05 ns from just before each rising edge of clk until the read
# wordline is up at ss: on a 0.1 ns grid, halving the steps and the grid moved
# the rd_en and RWL crossings at ff by 3.7 and 2.6 %
ACCESS_MAX_STEP_NS = 0.05
ACCESS_PACING_NS = (-0.1, 1.0, 0.05)

# macro reads logic levels only, so it takes longer steps between edges, and it
# integrates by gear at the default tolerances on steps of at most 0.5 ns: a looser
# reltol=3e-3 flipped cells in one step with no wordline on their rows, by
# trapezoidal steps at tt and by gear at fs and sf, and steps of 2 ns and 1 ns at
# the default tolerance did so at ff. Twice the default truncation-error tolerance
# (trtol=14) took 18 % fewer time points and left macro's own counts unchanged, but
# on an interrupted sleep like the one below it read 7 bits wrong at tt, flipped by
# the simulator alone, where the default trtol read every word right.
MACRO_MAX_STEP_NS = 0.5
MACRO_OPTIONS = "method=gear"

# interrupted_sleep holds macro's settings to a stimulus they were not chosen on: sleep rises
# INTERRUPT_AFTER_EDGE_NS after the edge of a write with en still high, the next edge is a write
# in sleep that must be ignored, and the wake comes with clk low after INTERRUPTED_SLEEP_CYCLES
# more, long enough for vddp to collapse. Its _half copy runs on half the largest step, and an
# error count of a whole-macro deck stands only once the two agree.
INTERRUPT_AFTER_EDGE_NS = 2.0
INTERRUPTED_WORD = 9
INTERRUPTED_SLEEP_CYCLES = 12

# the standby deck spends its whole run asleep, where only the clock gate moves
STANDBY_MAX_STEP_NS = 2.0
# the wake deck reads the peak of wordline glitches, which 2 ns steps moved by
# 14 % against 0.5 ns at ss, and pacing the wake alone at 0.5 ns by 2.1 %
WAKE_MAX_STEP_NS = 0.5


def wake_bench():
    start = WAKE_CLOCK_HIGH_TO_NS + 0.5 * PERIOD_NS
    return Bench("wake", [Cycle("read", 0)], UNIQUE_ARRAY, start, stop_ns=start + 1.0,
                 sleep_ns=[(-1.0, WAKE_SLEEP_FALL_NS)],
                 hold_clock_high=(0.0, WAKE_CLOCK_HIGH_TO_NS),
                 hostile_until_ns=WAKE_CLOCK_HIGH_TO_NS + HOLD_NS,
                 max_step_ns=WAKE_MAX_STEP_NS, top=PATH_TOP)


def macro_bench():
    cycles, ignored = macro_cycles(SLEEP_CYCLES)
    start = MACRO_CLOCK_HIGH_TO_NS + 0.5 * PERIOD_NS
    bench = Bench("macro", cycles, UNIQUE_ARRAY, start, stop_ns=start + len(cycles) * PERIOD_NS + 1,
                  hold_clock_high=(0.0, MACRO_CLOCK_HIGH_TO_NS), hostile_until_ns=start - SETUP_NS,
                  max_step_ns=MACRO_MAX_STEP_NS, options=MACRO_OPTIONS,
                  groups={"wake": range(WORDS), "retention": range(ignored + 1, ignored + 1 + WORDS)})
    sleep_rise = bench.edge(ignored - SLEEP_CYCLES - 1) + 1.0
    bench.sleep_ns = [(-1.0, MACRO_SLEEP_FALL_NS), (sleep_rise, bench.edge(ignored) - CLOCK_LOW_WAKE_NS)]
    return bench


def interrupted_sleep_bench(name="interrupted_sleep", max_step_ns=MACRO_MAX_STEP_NS):
    """A different word written to every row and read back, a write burst that sleep interrupts,
    the sleep, and every word read again.

    The interrupted write may land in part, so no read of its word after it is
    judged. The edge after the wake comes before ready and carries no access.
    """
    burst = [Cycle("write", w, unique(w) ^ 0xFFFF) for w in range(INTERRUPTED_WORD - 2, INTERRUPTED_WORD + 1)]
    cycles = ([Cycle("write", w, value) for w, value in enumerate(UNIQUE_ARRAY)] + read_all() + burst)
    interrupted = len(cycles) - 1
    asleep = INTERRUPTED_WORD + 1
    cycles += [Cycle("write", asleep, unique(asleep) ^ 0xFFFF, ignored=True)]
    cycles += idle(INTERRUPTED_SLEEP_CYCLES)
    wake = len(cycles)
    cycles += idle(1) + read_all()
    judged = tuple(index for index, cycle in enumerate(cycles) if cycle.op == "read"
                   and not (index > interrupted and cycle.addr == INTERRUPTED_WORD))
    bench = Bench(name, cycles, [checkerboard(w) for w in range(WORDS)], RUN_START_NS,
                  stop_ns=RUN_START_NS + len(cycles) * PERIOD_NS + 1, max_step_ns=max_step_ns,
                  options=MACRO_OPTIONS, groups={"judged": judged})
    bench.sleep_ns = [(bench.edge(interrupted) + INTERRUPT_AFTER_EDGE_NS, bench.edge(wake) - CLOCK_LOW_WAKE_NS)]
    return bench


def edge_pacing(bench, grid_scale=1.0):
    """The access pacing windows around every rising edge of the bench, the grid scaled by grid_scale."""
    before, after, grid = ACCESS_PACING_NS
    return [(bench.edge(k) + before, bench.edge(k) + after, grid * grid_scale) for k in range(len(bench.cycles))]


def access_bench(name="access", top=PATH_TOP):
    cycles = access_cycles()
    bench = Bench(name, cycles, access_array(), RUN_START_NS,
                  stop_ns=RUN_START_NS + len(cycles) * PERIOD_NS + 1, max_step_ns=ACCESS_MAX_STEP_NS,
                  top=top)
    bench.paced = edge_pacing(bench)
    return bench


def benches():
    energy = energy_cycles()
    return {
        "macro": macro_bench(),
        "access": access_bench(),
        "access_whole": access_bench("access_whole", WHOLE_TOP),
        "energy": Bench("energy", energy, ACCESS_ARRAY, RUN_START_NS,
                        stop_ns=RUN_START_NS + len(energy) * PERIOD_NS + 1, top=PATH_TOP),
        "standby": Bench("standby", [], UNIQUE_ARRAY, 2.0, stop_ns=1000.0,
                         sleep_ns=[(-1.0, math.inf)], max_step_ns=STANDBY_MAX_STEP_NS),
        "wake": wake_bench(),
        "interrupted_sleep": interrupted_sleep_bench(),
        "interrupted_sleep_half": interrupted_sleep_bench("interrupted_sleep_half", MACRO_MAX_STEP_NS / 2),
    }


def clock_points(bench):
    """Clock levels: rising edges on the grid of the first access, from time 0 on.

    Each cycle of the bench is high for its own duty, any edge outside them for half the period.
    """
    half = PERIOD_NS / 2
    if bench.hold_clock_high:
        high_to = bench.hold_clock_high[1]
        points = [(0.0, 1), (high_to, 0)]
        rise = high_to + half
    else:
        points = [(0.0, 0)]
        rise = bench.start_ns % PERIOD_NS
    while rise < bench.stop_ns + half:
        index = round((rise - bench.start_ns) / PERIOD_NS)
        high = bench.cycles[index].duty * PERIOD_NS if 0 <= index < len(bench.cycles) else half
        points += [(rise, 1), (rise + high, 0)]
        rise += PERIOD_NS
    return points


def pin_points(bench):
    """Per pin, (time, level) steps: a late cycle's level SETUP_NS before its edge,
    any other cycle's level HOLD_NS after the edge before it."""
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

    def change(k):
        return bench.edge(k) - SETUP_NS if bench.cycles[k].late else bench.edge(k - 1) + HOLD_NS

    # a wake starts with every input asserted: a write of ones to word 3
    hostile = {"en": 1, "we": 1, "addr0": 1, "addr1": 1}
    hostile.update({f"din{i}": 1 for i in range(BITS)})

    points = {}
    for pin, values in levels.items():
        if bench.hostile_until_ns:
            steps = [(0.0, hostile.get(pin, 0)), (bench.hostile_until_ns, values[0])]
        else:
            steps = [(0.0, 0)] + ([(change(0), values[0])] if values else [])
        steps += [(change(k), v) for k, v in enumerate(values) if k]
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


def pacing_times(windows):
    """Corner times (ns) of the pacing source: every grid_ns across each (start, stop, grid_ns)."""
    times = set()
    for start, stop, grid in windows:
        count = math.floor((stop - start) / grid + 1e-9)
        times.update(round(start + k * grid, 3) for k in range(count + 1))
    return sorted(times)


def pacing(windows):
    """A source on a node of its own with a corner every grid step inside each window.

    ngspice takes a time point at every corner of a PWL source and starts the
    step after it at a tenth of the last one, so no step inside a window is
    longer than its grid, while the largest step of the tran line holds
    elsewhere.
    """
    words = ["0 0"] + [f"{t:.3f}n 0" for t in pacing_times(windows) if t > 0]
    lines = ["* step pacing: a corner every " + ", ".join(f"{g:g} ns from {a:g} to {b:g} ns" for a, b, g in windows)]
    lines.append("vpace pace 0 pwl(" + words[0])
    for k in range(1, len(words), 12):
        lines.append("+ " + " ".join(words[k:k + 12]))
    lines[-1] += ")"
    return lines


def sleep_points(bench):
    points = [(0.0, 1 if bench.asleep_at_start() else 0)]
    for rise, fall in bench.sleep_ns:
        if rise >= 0:
            points.append((rise, 1))
        if math.isfinite(fall):
            points.append((fall, 0))
    return points


PINS = (["clk", "sleep", "en", "we"] + [f"addr{i}" for i in range(4)]
        + [f"din{i}" for i in range(BITS)])


def cell_drawn(name):
    """True when the macro's configuration simulates the cell name from its layout."""
    with open(HERE.parent / "signoff" / "pukora.toml", "rb") as config:
        cells = tomllib.load(config).get("cell", [])
    return any(cell.get("name") == name and cell.get("layout") for cell in cells)


def column_drawn():
    return cell_drawn("column")


def column_cell_node(column, word, node, drawn):
    """A storage node of a cell of the column instance named column, as the netlist of the run names it.

    The extracted column is flat, so its cells' nodes are xcellW_q there.
    """
    return f"{column}.xcell{word}{'_' if drawn else '.'}{node}"


def cell_node(bit, word, node, drawn=None):
    drawn = column_drawn() if drawn is None else drawn
    return column_cell_node(f"xdut.xcol{bit}", word, node, drawn)


def cell_ic(array, supply, top=WHOLE_TOP):
    """Storage nodes of every cell that the subcircuit top holds: on the critical path, column 0
    and the rows PATH_ROWS of the other columns, which are schematic cells. Both tops hold the
    replica column whole, once cells/pukora.sp instantiates it."""
    drawn = column_drawn()
    lines = []
    for word, value in enumerate(array):
        for bit in range(BITS):
            if top == PATH_TOP and bit and word not in PATH_ROWS:
                continue
            flat = drawn and (bit == 0 or top == WHOLE_TOP)
            one = (value >> bit) & 1
            q, qb = (supply, "0") if one else ("0", supply)
            lines.append(f".ic v({cell_node(bit, word, 'q', flat)})={q} v({cell_node(bit, word, 'qb', flat)})={qb}")
    return lines + replica_ic(supply)


REPLICA = "xrep"


def replica_rows():
    """Rows of the replica column's cells, none while cells/pukora.sp does not instantiate it."""
    cells = critical_path.library()
    held = [words[0] for words in critical_path.subcircuit(cells, WHOLE_TOP)["elements"]
            if words[0].lower().startswith("x") and critical_path.instance(words)[1] == "replica"]
    if not held:
        return []
    if held != [REPLICA]:
        raise critical_path.PathError(f"cells/pukora.sp: the replica column must be one instance {REPLICA}, "
                                      f"found {', '.join(held)}")
    rows = []
    for words in critical_path.subcircuit(cells, "replica")["elements"]:
        match = re.fullmatch(r"xcell(\d+)", words[0])
        if match:
            rows.append(int(match.group(1)))
    if not rows:
        raise critical_path.PathError("the replica subcircuit holds no cells xcell0 and up")
    return sorted(rows)


def replica_ic(supply):
    """Every replica cell starts with q low."""
    drawn = cell_drawn("replica")
    lines = []
    for row in replica_rows():
        q = column_cell_node(f"xdut.{REPLICA}", row, "q", drawn)
        qb = column_cell_node(f"xdut.{REPLICA}", row, "qb", drawn)
        lines.append(f".ic v({q})=0 v({qb})={supply}")
    return lines


def latch_ic(bench, level):
    """Stored nodes of the io latches at level (dout low), the ready flop cleared."""
    stored = [f"xla{i}" for i in range(4)] + [f"xld{i}" for i in range(BITS)] + [f"xlo{i}" for i in range(BITS)]
    lines = [".ic " + " ".join(f"v(xdut.xio.{latch}.s)={level}" for latch in stored[k:k + 6])
             for k in range(0, len(stored), 6)]
    if bench.hostile_until_ns:
        lines.append("* en and we latches come up set, the case the ready flop must hold off")
        lines.append(".ic v(xdut.xio.xlen.s)=0 v(xdut.xio.xlwe.s)=0")
    else:
        lines.append(f".ic v(xdut.xio.xlen.s)={level} v(xdut.xio.xlwe.s)={level}")
    lines.append(".ic v(xdut.xctl.rdy)=0 v(xdut.xctl.m)=0 v(xdut.xctl.mb)={vdd} v(xdut.xctl.sb)={vdd}")
    return lines


DOUTS = " ".join(f"v(dout{i})" for i in range(BITS))

SAVES = {
    "macro": "v(clk) " + DOUTS + " v(xdut.vdda) v(xdut.vddp)",
    "access": ("v(clk) v(xdut.vddp) v(xdut.rd_en) v(xdut.rwlr) v(xdut.det) v(xdut.xctl.clkd) v(xdut.xctl.sae) "
               + " ".join(f"v(xdut.rwl{i}) v(xdut.wwl{i})" for i in (ZERO_WORD, ONES_WORD)) + " "
               + " ".join(f"v(xdut.xcol{i}.rbl) v(xdut.sout{i})" for i in range(BITS)) + " " + DOUTS
               + " v(trip_rbl) v(trip_sout)"),
    "energy": "v(clk) v(q_vdd) v(q_vret)",
    "standby": "v(clk) v(q_vdd) v(q_vret)",
    "wake": ("v(clk) v(sleep) v(xdut.vddp) "
             + " ".join(f"v(xdut.rwl{i}) v(xdut.wwl{i})" for i in range(WORDS))),
}
SAVES["access_whole"] = SAVES["access"]
SAVES["interrupted_sleep"] = SAVES["interrupted_sleep_half"] = SAVES["macro"]


HARNESS = {WHOLE_TOP: "harness.sp", PATH_TOP: "path_harness.sp"}


def harness(top=WHOLE_TOP):
    held = "whole-macro" if top == WHOLE_TOP else "critical-path"
    lines = [f"* {held} testbench harness (generated by python3 benches/stimulus.py)",
             "* each deck drives the s_<pin> nodes and sets the starting state",
             "",
             "* supplies, the drivers on their own",
             "vdd vdd 0 {vdd}",
             "vret vret 0 {vret}",
             "vdrv vdrv 0 {vdd}",
             "vss vss 0 0",
             "",
             "* pins through kit buffers"]
    lines += [f"xb_{pin} s_{pin} vss vss vdrv vdrv {pin} sky130_fd_sc_hd__buf_2" for pin in PINS]
    lines += ["",
              "xdut clk en we sleep " + " ".join(f"addr{i}" for i in range(4)) + " "
              + " ".join(f"din{i}" for i in range(BITS)) + " "
              + " ".join(f"dout{i}" for i in range(BITS)) + f" vdd vret vss {top}",
              "",
              "* each dout loaded by a kit inverter and 5 fF of wire"]
    for i in range(BITS):
        lines.append(f"xl_dout{i} dout{i} vss vss vdrv vdrv load{i} sky130_fd_sc_hd__inv_1")
        lines.append(f"cl_dout{i} dout{i} 0 5f")
    lines += ["",
              "* supply charge meters, 1 V a picocoulomb: each capacitor integrates its source's current",
              "* with the simulator's own integration, which sampling i(vdd) at the time points does not",
              "fq_vdd 0 q_vdd vdd 1",
              "cq_vdd q_vdd 0 1p",
              "fq_vret 0 q_vret vret 1",
              "cq_vret q_vret 0 1p",
              ".ic v(q_vdd)=0 v(q_vret)=0",
              "",
              "* the operating point goes straight to gmin stepping: the direct solution failed at",
              "* some corners and decks, and its 100 failed iterations cost 4 CPU-minutes at sf",
              "* against 47 s more for gmin stepping where the direct solution succeeds",
              ".option noopiter"]
    return "\n".join(lines) + "\n"


def deck(bench):
    netlist = "cells/pukora.sp" if bench.top == WHOLE_TOP else "benches/path.sp"
    lines = [f"pukora {bench.name} testbench (generated by python3 benches/stimulus.py)",
             f".include $ROOT/{netlist}",
             f".include $ROOT/benches/{HARNESS[bench.top]}",
             "",
             "* pin stimulus"]
    sources = {"clk": clock_points(bench), "sleep": sleep_points(bench)}
    sources.update(pin_points(bench))
    lines += [f"vs_{pin} s_{pin} 0 {pwl(sources[pin])}" for pin in PINS]
    if bench.name.startswith("access"):
        lines += ["",
                  "* trip level: a copy of the read path under a slow ramp, read where its sout passes half supply",
                  "vtrip trip_rbl 0 pwl(0 {vdd} 150n 0)",
                  "xtrip trip_rbl vdd trip_sout vdd vss readpath",
                  "ctrip trip_sout vss 3f"]
    if bench.paced:
        lines += ["", *pacing(bench.paced)]
    asleep = bench.asleep_at_start()
    lines += ["", "* array contents"]
    lines += cell_ic(bench.array, "{vret}" if asleep else "{vdd}", bench.top)
    lines += ["", "* every latch and the ready flop set, or the operating point falls back to gmin stepping"]
    lines += latch_ic(bench, "0" if asleep else "{vdd}")
    if asleep:
        # vddp starts collapsed, the switch leakage into it then counts at its full vdd drop
        lines.append(".ic v(xdut.vddp)=0")
        lines.append(".nodeset v(xdut.vdda)={vret}")
    else:
        lines.append(".nodeset v(xdut.vddp)={vdd} v(xdut.vdda)={vdd}")
    if bench.options:
        lines += ["", f".option {bench.options}"]
    step = f"{bench.max_step_ns:g}n"
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"save {SAVES[bench.name]}",
              f"tran {step} {bench.stop_ns:.2f}n 0 {step}",
              f"wrdata {bench.name}.txt {SAVES[bench.name]}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    try:
        (HERE / "path.sp").write_text(critical_path.netlist())
        known = benches()
        names = argv[1:] or list(known)
        for name in names:
            bench = known.get(name)
            if bench is None:
                sys.exit(f"stimulus: unknown bench '{name}', known: {', '.join(known)}")
            (HERE / f"{name}.sp").write_text(deck(bench))
    except critical_path.PathError as error:
        sys.exit(f"stimulus: {error}")
    for top, name in HARNESS.items():
        (HERE / name).write_text(harness(top))


if __name__ == "__main__":
    main(sys.argv)
