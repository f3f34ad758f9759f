#!/usr/bin/env python3
"""The model bench: block simulations at the corner, the model, and one transistor read.

signoff runs it as a command bench in $SIGNOFF_DIR with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. It writes parameters.json, which model/pukora_model.py reads,
and prints `name = value` lines. `--half-steps` halves every time step and
pacing grid of the timing decks, for the step convergence check.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import pukora_model  # noqa: E402
import stimulus  # noqa: E402

SAMPLES = 30
SWEEP_STEP_V = 0.01
# the read wordline's rise: a coarser grid of RBL, which moved the bitline term by 0.03 % at ss
GATE_STEPS = 16
GATE_SWEEP_STEP_V = 0.05
AC_FREQUENCIES_HZ = (2e8, 5e8, 1e9)
SENSE_STEP_NS = 0.002
SOUT_AFTER_EDGE_NS = 0.5
SLEEP_RUN_NS = 400.0
# the wordline waveforms handed to the model, around their half-supply crossing
RISE_BEFORE_NS = 0.6
RISE_AFTER_NS = 2.0
RISE_STEP_NS = 0.01


class BenchError(Exception):
    pass


# netlist

def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", word.lower())
    if not match:
        raise BenchError(f"not a number: {word}")
    prefixes = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * prefixes[match.group(2)]


def wire_capacitance_ff(netlist, nets):
    """Mean over nets of the capacitance extracted on each net of the column, to any node."""
    body = re.search(r"^\.subckt\s+column\s.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("the netlist of the run has no column")
    totals = dict.fromkeys(nets, 0.0)
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            for net in set(words[1:3]) & set(nets):
                totals[net] += spice_number(words[3]) * 1e15
    if not all(totals.values()):
        missing = [net for net, total in totals.items() if not total]
        raise BenchError(f"no extracted capacitance on {', '.join(missing)}")
    return sum(totals.values()) / len(nets)


def replica_size(text):
    """Replica cells (k) and the added load's gate w and l in um, from the replica subcircuit."""
    body = re.search(r"^\.subckt\s+replica\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("no subcircuit replica")
    lines = [line.split() for line in body.group(0).splitlines()[1:]]
    cells = sum(1 for words in lines if words and words[0][0] in "xX" and words[-1] == "replica_cell")
    loads = [words for words in lines if words and words[0].lower() == "xcap"]
    if not cells:
        raise BenchError("the replica holds no replica_cell")
    if len(loads) != 1:
        raise BenchError(f"the replica holds {len(loads)} load devices xcap, not one")
    size = dict(word.lower().split("=", 1) for word in loads[0] if "=" in word)
    try:
        return cells, spice_number(size["w"]), spice_number(size["l"])
    except KeyError as error:
        raise BenchError(f"the replica's load has no {error.args[0]}") from None


def detector_stages(text):
    """The replica's stages from its read path's output to its port sout, from the replica subcircuit,
    on one supply vdd. Returns the read path's output node and the stages' lines."""
    body = re.search(r"^\.subckt\s+replica\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("no subcircuit replica")
    lines = [line.split() for line in body.group(0).splitlines()[1:]]
    reads = [words for words in lines if words and words[0][0] in "xX" and words[-1] == "readpath"]
    if len(reads) != 1:
        raise BenchError(f"the replica holds {len(reads)} read paths, not one")
    start = node = reads[0][3]
    stages = []
    while node != "sout":
        driven = [words for words in lines if words and words[0][0] in "xX" and words[-1] != "readpath"
                  and len(words) > 2 and words[1] == node and "=" not in words[2]]
        if len(driven) != 1 or len(stages) > 8:
            raise BenchError(f"the replica's detector does not run from {start} to sout through one stage each")
        stages.append(driven[0])
        node = driven[0][2]
    return start, [" ".join("vdd" if word == "vddp" else word for word in words) for words in stages]


def net_capacitance_ff(text, name):
    """A capacitor named in the top level, in fF."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) < 4:
        raise BenchError(f"expected one capacitor {name} in the top level, found {len(found)}")
    return spice_number(found[0][3]) * 1e15


# decks

def head(title, mismatch=False, cells=False):
    lines = [f"pukora model: {title} (generated by model/bench.py)",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if cells:
        lines.append(f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if mismatch:
        lines += ["* every cell an instance of its own, with the kit's mismatch and the header's fixed seed",
                  ".param MC_MM_SWITCH=1"]
    return lines


def control(*commands):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            *commands, ".endc", ".end"]


def readpath_deck(vdd):
    return "\n".join(head("trip and keeper of the read path") + [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vpre pre_b 0 {vdd}",
        "vrbl rbl 0 {vdd}",
        "xread rbl pre_b sout vdd vss readpath",
        "xload sout vss vdd vdd dout vdd vss io_outlatch",
    ] + control(f"dc vrbl 0 {vdd:.4f} 2m", "wrdata readpath_dc.txt v(sout) i(vrbl)")) + "\n"


def cells_deck(vdd):
    lines = head("read current and stack leakage of the cell", mismatch=True)
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vrbl rbl 0 {vdd}",
              "* read cells: rwl high, q held at 1 through the write pair"]
    for i in range(SAMPLES):
        lines += [f"xr{i} vdd vdd vdd vss rbl_r{i} vdd vss bitcell", f"vr{i} rbl rbl_r{i} 0"]
    lines.append("* unselected cells: rwl low, q at 1, so the lower device of the stack is on")
    for i in range(SAMPLES):
        lines += [f"xl{i} vdd vss vdd vss rbl_l{i} vdd vss bitcell", f"vl{i} rbl rbl_l{i} 0"]
    probes = " ".join(f"i(vr{i})" for i in range(SAMPLES)) + " " + " ".join(f"i(vl{i})" for i in range(SAMPLES))
    return "\n".join(lines + control(f"dc vrbl 0 {vdd:.4f} {SWEEP_STEP_V}", f"wrdata cells_dc.txt {probes}")) + "\n"


def cells_gate_deck(vdd):
    lines = head("read current of the cell on a rising wordline", mismatch=True)
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vrbl rbl 0 {vdd}", "vrwl rwl 0 {vdd}",
              "* read cells: rwl swept, q held at 1 through the write pair"]
    for i in range(SAMPLES):
        lines += [f"xr{i} vdd rwl vdd vss rbl_r{i} vdd vss bitcell", f"vr{i} rbl rbl_r{i} 0"]
    probes = "v(rwl) " + " ".join(f"i(vr{i})" for i in range(SAMPLES))
    gate_step = vdd / GATE_STEPS
    rbl_step = vdd / round(vdd / GATE_SWEEP_STEP_V)
    sweep = (f"dc vrbl 0 {vdd + rbl_step / 4:.6f} {rbl_step:.6f}"
             f" vrwl 0 {vdd + gate_step / 4:.6f} {gate_step:.6f}")
    return "\n".join(lines + control(sweep, f"wrdata cells_gate.txt {probes}")) + "\n"


def sleep_cells_deck():
    lines = head("cell leakage on the retention rail", mismatch=True)
    lines += [f"vret vret 0 {pukora_model.STANDBY_VRET}", "vss vss 0 0",
              "* wordlines and bitlines low, as the collapsed periphery leaves them in sleep"]
    for i in range(SAMPLES):
        lines += [f"xs{i} vss vss vss vss vss cell{i} vss bitcell", f"vs{i} vret cell{i} 0"]
        q, qb = (pukora_model.STANDBY_VRET, 0) if i % 2 else (0, pukora_model.STANDBY_VRET)
        lines.append(f".nodeset v(xs{i}.q)={q} v(xs{i}.qb)={qb}")
    probes = " ".join(f"i(vs{i})" for i in range(SAMPLES))
    lines += ["* a source of its own to sweep, so the operating point is written as a table",
              "vstep step 0 0"]
    return "\n".join(lines + control("dc vstep 0 1 1", f"wrdata cells_sleep.txt {probes}")) + "\n"


def rbl_ac_deck(v_mid):
    low = " ".join(["lo"] * 32)
    lines = head("read bitline capacitance of the drawn column") + [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vlo lo 0 0",
        "vpre pre_b 0 {vdd}",
        f"x1 {low} pre_b lo lo sout vdd vdd vss column",
        "xload sout vss vdd vdd dout vdd vss io_outlatch",
        "* bias tee: the inductor holds the bitline at mid-swing and is open at the test frequencies",
        f"vbias bias 0 {v_mid:.4f}",
        "lbias bias x1.rbl 1",
        "iprobe 0 x1.rbl dc 0 ac 1",
        "* the selected cell holds 1, the other 15 hold 0, as in the slowest read",
    ]
    drawn = stimulus.column_drawn()
    for word in range(stimulus.WORDS):
        q, qb = ("{vdd}", "0") if word == 0 else ("0", "{vdd}")
        lines.append(f".nodeset v({stimulus.column_cell_node('x1', word, 'q', drawn)})={q}"
                     f" v({stimulus.column_cell_node('x1', word, 'qb', drawn)})={qb}")
    low_f, high_f = AC_FREQUENCIES_HZ[0], AC_FREQUENCIES_HZ[-1]
    return "\n".join(lines + control(
        f"ac lin {len(AC_FREQUENCIES_HZ)} {low_f:g} {high_f:g}",
        "let c_rbl = imag(1 / v(x1.rbl)) / (2 * pi * real(frequency))",
        "print c_rbl")) + "\n"


def rblr_ac_deck(v_mid):
    lines = head("replica bitline capacitance") + [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vpre pre_b 0 {vdd}",
        "* the replica cells read, as they do while rblr discharges",
        "xrep vdd pre_b det vdd vdd vss replica",
        "* bias tee: the inductor holds the bitline at mid-swing and is open at the test frequencies",
        f"vbias bias 0 {v_mid:.4f}",
        "lbias bias xrep.rblr 1",
        "iprobe 0 xrep.rblr dc 0 ac 1",
        "* every cell stores 0, as the unselected cells of the real column's deck",
    ]
    drawn = stimulus.cell_drawn("replica")
    lines += [f".nodeset v({stimulus.column_cell_node('xrep', row, 'q', drawn)})=0"
              f" v({stimulus.column_cell_node('xrep', row, 'qb', drawn)})={{vdd}}"
              for row in stimulus.replica_rows()]
    low_f, high_f = AC_FREQUENCIES_HZ[0], AC_FREQUENCIES_HZ[-1]
    return "\n".join(lines + control(
        f"ac lin {len(AC_FREQUENCIES_HZ)} {low_f:g} {high_f:g}",
        "let c_rbl = imag(1 / v(xrep.rblr)) / (2 * pi * real(frequency))",
        "print c_rbl")) + "\n"


def sense_deck(vdd, ramp_ns, step_ns, detector=None, name="sense"):
    """The real column's sense output drives an output latch. The replica's read path drives its detector
    stages (detector: the wire of det in fF, the read path's output and the stages), and det its wire and
    the sae gate."""
    start = 1.0
    read = "xread rbl pre_b sout vdd vss readpath"
    if detector is None:
        load = ["xload sout vss vdd vdd dout vdd vss io_outlatch", "csout sout vss 3f"]
    else:
        wire_ff, output, stages = detector
        read = f"xread rbl pre_b {output} vdd vss readpath"
        load = [*stages, "xsaen vdd sout saeb vdd vss nand2", f"cw_det sout vss {wire_ff:.4g}f"]
    return "\n".join(head("sense inverter on the bitline's own slope") + [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vpre pre_b 0 {vdd}",
        f"vrbl rbl 0 pwl(0 {{vdd}} {start}n {{vdd}} {start + ramp_ns:.4f}n 0)",
        read,
        *load,
    ] + control(f"tran {step_ns:g}n {start + 2 * ramp_ns + 2:.3f}n",
                f"wrdata {name}.txt v(rbl) v(sout)")) + "\n"


# periphery timing: pukora's own top level with the array as loads

# each read after the first flips every bit
READ_CYCLES = [stimulus.Cycle("read", stimulus.ZERO_WORD), stimulus.Cycle("read", stimulus.ONES_WORD),
               stimulus.Cycle("read", stimulus.ZERO_WORD)]


# the model's periphery stages are differences of two crossings 0.1 to 0.3 ns apart, so its
# timing decks pace the 1.1 ns around each of their three edges on the access deck's
# 0.05 ns grid: on a 0.1 ns grid the wordline stage at ff moved by 3.1 % when the steps
# and the grid were halved
PACING_SCALE = 1.0


def read_bench(step_scale):
    bench = stimulus.Bench("path", READ_CYCLES, stimulus.ACCESS_ARRAY, stimulus.RUN_START_NS,
                           stop_ns=stimulus.RUN_START_NS + len(READ_CYCLES) * stimulus.PERIOD_NS + 1,
                           max_step_ns=stimulus.ACCESS_MAX_STEP_NS * step_scale, top=stimulus.PATH_TOP)
    bench.paced = stimulus.edge_pacing(bench, PACING_SCALE * step_scale)
    return bench


def array_loads(columns, wire):
    """The cells of columns on every wordline, as one gate load and one wire each."""
    lines = [f"* the cells of {columns} columns on the wordlines, with their wiring from the drawn column"]
    for row in range(stimulus.WORDS):
        lines += [f"xg_rwl{row} rwl{row} vss gateload w={0.42 * columns:.2f}",
                  f"xg_wwl{row} wwl{row} vss gateload w={0.84 * columns:.2f}",
                  f"cw_rwl{row} rwl{row} vss {wire['rwl'] * columns:.3f}f",
                  f"cw_wwl{row} wwl{row} vss {wire['wwl'] * columns:.3f}f"]
    return lines


def sense_points(bench):
    """sout of an all-discharging word, early in its read, low again once precharge runs."""
    points = [(0.0, 0)]
    for k, cycle in enumerate(bench.cycles):
        if cycle.op == "read" and bench.array[cycle.addr]:
            points += [(bench.edge(k) + SOUT_AFTER_EDGE_NS, 1), (bench.edge(k) + stimulus.PERIOD_NS / 2 + 2.0, 0)]
    return points


def lumped_top(wire, bench):
    """cells/pukora.sp without its columns: gate loads on the array's lines and a source on each sout."""
    lines = []
    for line in (ROOT / "cells" / "pukora.sp").read_text().splitlines():
        if re.match(r"^xcol\d+\s", line):
            continue
        if line.startswith(".ends"):
            break
        lines.append(line)
    lines += array_loads(stimulus.BITS, wire)
    lines += ["* precharge gates and write driver enables",
              f"xg_pre pre_b vss gateload w={0.84 * stimulus.BITS:.2f}",
              f"xg_wen wen vss gateload w={4.2 * stimulus.BITS:.2f}",
              "* sense outputs"]
    sout = stimulus.pwl(sense_points(bench))
    lines += [f"vsout{bit} sout{bit} vss {sout}" for bit in range(stimulus.BITS)]
    return lines + [".ends"]


def pin_sources(bench):
    sources = {"clk": stimulus.clock_points(bench), "sleep": stimulus.sleep_points(bench)}
    sources.update(stimulus.pin_points(bench))
    return [f"vs_{pin} s_{pin} 0 {stimulus.pwl(sources[pin])}" for pin in stimulus.PINS]


def timing_deck(kind, bench, wire, saves):
    """'lumped' is the periphery with the array as loads; 'path' is one read on benches/path.sp,
    the critical path that the access, energy and wake benches hold."""
    lines = head("critical path read" if kind == "path" else "periphery timing", cells=True)
    if kind == "path":
        lines += [f".include {ROOT}/benches/path.sp", f".include {ROOT}/benches/{stimulus.HARNESS[bench.top]}"]
    else:
        lines += lumped_top(wire, bench) + [f".include {ROOT}/benches/harness.sp"]
    lines += ["", "* pin stimulus"] + pin_sources(bench)
    lines += ["", *stimulus.pacing(bench.paced)]
    if kind == "path":
        lines += ["", "* trip level, as in the access bench",
                  "vtrip trip_rbl 0 pwl(0 {vdd} 150n 0)",
                  "xtrip trip_rbl vdd trip_sout vdd vss readpath",
                  "ctrip trip_sout vss 3f",
                  "", "* array contents"]
        lines += stimulus.cell_ic(bench.array, "{vdd}", bench.top)
    else:
        lines += ["", "* replica cells", *stimulus.replica_ic("{vdd}")]
    lines += ["", *stimulus.latch_ic(bench, "{vdd}"), ".nodeset v(xdut.vddp)={vdd} v(xdut.vdda)={vdd}"]
    step = f"{bench.max_step_ns:g}n"
    return "\n".join(lines + control(f"save {saves}", f"tran {step} {bench.stop_ns:.2f}n 0 {step}",
                                     f"wrdata {kind}.txt {saves}")) + "\n"


def sleep_deck(wire):
    bench = stimulus.Bench("sleep", [], stimulus.ACCESS_ARRAY, 2.0, stop_ns=SLEEP_RUN_NS,
                           sleep_ns=[(-1.0, math.inf)], max_step_ns=stimulus.STANDBY_MAX_STEP_NS)
    lines = head("periphery and header leakage from vdd in sleep", cells=True)
    lines += lumped_top(wire, bench)
    lines += [f".include {ROOT}/benches/harness.sp", "", "* pin stimulus"] + pin_sources(bench)
    lines += ["", "* the standby row's retention rail", f".param vret={pukora_model.STANDBY_VRET}"]
    lines += ["", "* replica cells on the retention rail, each set so that none sits metastable",
              *stimulus.replica_ic(f"{pukora_model.STANDBY_VRET}")]
    lines += ["", *stimulus.latch_ic(bench, "0"), ".ic v(xdut.vddp)=0",
              f".nodeset v(xdut.vdda)={pukora_model.STANDBY_VRET}"]
    step = f"{bench.max_step_ns:g}n"
    saves = "v(clk) v(q_vdd) v(q_vret)"
    return "\n".join(lines + control(f"save {saves}",
                                     f"tran {step} {bench.stop_ns:.2f}n 0 {step}",
                                     f"wrdata sleep.txt {saves}")) + "\n"


# runs

def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*(error|fatal)", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {name}.sp (exit {code}); see {log}")
    return text


def readpath_parameters(table, vdd):
    """Trip (sout at half supply) and the keeper's current at mid-swing, from the rbl sweep."""
    sweep = measure.scale(table)
    sout = measure.column(table, "v(sout)")
    passing = measure.crossings(sweep, sout, vdd / 2)
    if len(passing) != 1:
        raise BenchError(f"the sense output passes half supply {len(passing)} times in the sweep")
    v_trip = passing[0]
    v_mid = (vdd + v_trip) / 2
    keeper = measure.value_at(sweep, measure.column(table, "i(vrbl)"), v_mid) * 1e6
    if keeper <= 0:
        raise BenchError(f"the keeper sources {keeper:.3g} uA at mid-swing; it must source current")
    return v_trip, v_mid, keeper


def within(sweep, v):
    """v held inside a sweep that ends within a step's rounding of it."""
    if not sweep[0] - 1e-3 <= v <= sweep[-1] + 1e-3:
        raise BenchError(f"{v:.4g} V is outside the sweep from {sweep[0]:.4g} to {sweep[-1]:.4g} V")
    return min(max(v, sweep[0]), sweep[-1])


def keeper_curve(table, grid):
    """The keeper's current into RBL (uA) at each voltage of grid."""
    sweep = measure.scale(table)
    current = measure.column(table, "i(vrbl)")
    return [measure.value_at(sweep, current, within(sweep, v)) * 1e6 for v in grid]


def gate_blocks(table, vdd):
    """The nested sweep of the cells deck, split by the read wordline's voltage.

    Returns the wordline voltages and, for each, the rows of that block, from rwl = 0 to vdd.
    """
    gates = measure.column(table, "v(rwl)")
    starts = [0] + [i for i in range(1, len(gates)) if abs(gates[i] - gates[i - 1]) > 1e-9]
    ends = starts[1:] + [len(gates)]
    blocks = [(gates[a], range(a, b)) for a, b in zip(starts, ends)]
    levels = [level for level, _ in blocks]
    if len(blocks) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise BenchError("the read wordline does not rise block by block in the cells sweep")
    if abs(levels[0]) > 1e-6 or abs(levels[-1] - vdd) > 1e-3:
        raise BenchError(f"the read wordline is swept from {levels[0]:.4g} to {levels[-1]:.4g} V, not 0 to {vdd:.4g} V")
    if len({len(rows) for _, rows in blocks}) != 1:
        raise BenchError("the blocks of the cells sweep differ in length")
    return blocks


def cell_currents(table, prefix, at_v, rows=None):
    """Each sample's current (uA) at RBL = at_v, in the given rows of the sweep (the whole table by default)."""
    rows = rows if rows is not None else range(len(measure.scale(table)))
    sweep = [measure.scale(table)[r] for r in rows]
    return [measure.value_at(sweep, [measure.column(table, f"i({prefix}{i})")[r] for r in rows],
                             within(sweep, at_v)) * 1e6
            for i in range(SAMPLES)]


def read_map(table, blocks, grid):
    """Mean read current of the samples (uA) on the grid of RBL, a row for each wordline voltage."""
    return [[pukora_model.mean(cell_currents(table, "vr", v, rows)) for v in grid] for _, rows in blocks]


def rbl_grid(vdd):
    steps = round(vdd / SWEEP_STEP_V)
    return [vdd * i / steps for i in range(steps + 1)]


def sleep_currents(table):
    return [measure.column(table, f"i(vs{i})")[0] * 1e9 for i in range(SAMPLES)]


def ac_capacitance(log):
    """c_rbl printed for each frequency; they must agree within 2 %, since the node must look like a capacitor."""
    values = [float(v) * 1e15 for v in re.findall(r"^\s*\d+\s+\S+\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE)]
    if len(values) != len(AC_FREQUENCIES_HZ):
        raise BenchError(f"expected {len(AC_FREQUENCIES_HZ)} values of c_rbl, found {len(values)}")
    if min(values) <= 0 or max(values) > 1.02 * min(values):
        raise BenchError(f"c_rbl is not a capacitance over frequency: {values} fF")
    return values[-1]


def sense_delay(table, vdd, v_trip):
    times = [measure.ns(t) for t in measure.scale(table)]
    trip = measure.first(measure.crossings(times, measure.column(table, "v(rbl)"), v_trip, "fall"), 0,
                         what="rbl at the trip")
    sout = measure.first(measure.crossings(times, measure.column(table, "v(sout)"), vdd / 2, "rise"), 0,
                         what="sout rising")
    return sout - trip


def periphery_delays(table, bench, vdd):
    """Clock to rd_en, rd_en to the read and replica wordlines, the detector to the output latch opening,
    clock to that opening, and the latch's output delay; each the worst of the reads after the first.

    A read whose output latch stays shut through the clock's high phase makes t_sae_lumped_ns infinite,
    and the stages that only an opened latch shows are then left out.
    """
    times, rises = measure.clock_rises(table, vdd)
    olat_rises = measure.crossings(times, measure.column(table, "v(xdut.olat)"), vdd / 2, "rise")
    found = {"t_en_ns": [], "t_wl_ns": [], "t_wlr_ns": [], "t_and_ns": [], "t_sae_lumped_ns": [], "t_out_ns": []}
    reads = []
    for k in range(1, len(bench.cycles)):
        edge = measure.first(rises, bench.edge(k) - 1.0, bench.edge(k) + 1.0, "clock edge")
        stop = edge + stimulus.PERIOD_NS / 2

        def rise(node, after=edge, stop=stop):
            return measure.first(measure.crossings(times, measure.column(table, node), vdd / 2, "rise"),
                                 after, stop, node)
        en = rise("v(xdut.rd_en)")
        found["t_en_ns"].append(en - edge)
        found["t_wl_ns"].append(rise(f"v(xdut.rwl{bench.cycles[k].addr})") - en)
        reads.append((edge, stop, en, rise))
    if not all(any(edge <= t < stop for t in olat_rises) for edge, stop, _, _ in reads):
        return {"t_en_ns": max(found["t_en_ns"]), "t_wl_ns": max(found["t_wl_ns"]), "t_sae_lumped_ns": math.inf}

    for edge, stop, en, rise in reads:
        replica_line = rise("v(xdut.rwlr)")
        detector = rise("v(xdut.det)")
        olat = rise("v(xdut.olat)", detector)
        dout = measure.first(measure.crossings(times, measure.column(table, "v(dout0)"), vdd / 2), olat, stop,
                             "dout0")
        for name, value in (("t_wlr_ns", replica_line - en), ("t_and_ns", olat - detector),
                            ("t_sae_lumped_ns", olat - edge), ("t_out_ns", dout - olat)):
            found[name].append(value)
    return {name: max(values) for name, values in found.items()}


def wordline_rise(table, node, vdd, after_ns, before_ns):
    """A wordline's first rise after after_ns, on a fixed grid of times from its half-supply crossing (ns, V)."""
    times = [measure.ns(t) for t in measure.scale(table)]
    values = measure.column(table, node)
    half = measure.first(measure.crossings(times, values, vdd / 2, "rise"), after_ns, before_ns, node)
    steps = round((RISE_BEFORE_NS + RISE_AFTER_NS) / RISE_STEP_NS)
    grid = [-RISE_BEFORE_NS + RISE_STEP_NS * i for i in range(steps + 1)]
    wave = [measure.value_at(times, values, half + t) for t in grid]
    if wave[0] > 0.1 * vdd:
        raise BenchError(f"{node} is already at {wave[0]:.3g} V {RISE_BEFORE_NS} ns before its half-supply crossing")
    if wave[-1] < 0.9 * vdd:
        raise BenchError(f"{node} reaches only {wave[-1]:.3g} V {RISE_AFTER_NS} ns after its half-supply crossing")
    return grid, wave


def main(argv):
    step_scale = 0.5 if "--half-steps" in argv[1:] else 1.0
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        sys.exit("model bench: SIGNOFF_DIR is not set; run it through signoff sim")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    try:
        wire = {"rbl": wire_capacitance_ff(netlist, ["rbl"]),
                "rwl": wire_capacitance_ff(netlist, [f"rwl{k}" for k in range(stimulus.WORDS)]),
                "wwl": wire_capacitance_ff(netlist, [f"wwl{k}" for k in range(stimulus.WORDS)])}

        # the drawn replica is extracted flat, so k and its load come from the schematic it is held to by LVS
        replica_text = (ROOT / "cells" / "replica.sp").read_text()
        replica_cells, load_w, load_l = replica_size(replica_text)
        detector = (net_capacitance_ff((ROOT / "cells" / "pukora.sp").read_text(), "cw_det"),
                    *detector_stages(replica_text))

        # read path, cells
        run(folder, "readpath", readpath_deck(vdd))
        readpath = measure.read_table(folder / "readpath_dc.txt")
        v_trip, v_mid, keeper = readpath_parameters(readpath, vdd)
        grid = rbl_grid(vdd)
        run(folder, "cells", cells_deck(vdd))
        cells = measure.read_table(folder / "cells_dc.txt")
        i_read, i_leak = cell_currents(cells, "vr", v_mid), cell_currents(cells, "vl", v_mid)
        run(folder, "cells_gate", cells_gate_deck(vdd))
        gate = measure.read_table(folder / "cells_gate.txt")
        blocks = gate_blocks(gate, vdd)
        run(folder, "cells_sleep", sleep_cells_deck())
        i_sleep = sleep_currents(measure.read_table(folder / "cells_sleep.txt"))
        c_rbl = ac_capacitance(run(folder, "rbl_ac", rbl_ac_deck(v_mid)))
        c_rblr = ac_capacitance(run(folder, "rblr_ac", rblr_ac_deck(v_mid)))
        curves = {"vdd": vdd, "v_trip_v": v_trip, "replica_cells": replica_cells, "rbl_v": grid,
                  "rwl_v": [level for level, _ in blocks], "i_read_map_ua": read_map(gate, blocks, grid),
                  "i_leak_curve_ua": [pukora_model.mean(cell_currents(cells, "vl", v)) for v in grid],
                  "i_keeper_curve_ua": keeper_curve(readpath, grid)}

        # sense inverters on the slope of each bitline at the trip
        slopes = {}
        for name, capacitance, readers in (("sense", c_rbl, 1), ("sense_replica", c_rblr, replica_cells)):
            slopes[name] = pukora_model.trip_slope_v_per_ns(curves, capacitance, readers)
            if slopes[name] <= 0:
                raise BenchError(f"{name}: the read current does not overcome the keeper at the trip")
        run(folder, "sense", sense_deck(vdd, vdd / slopes["sense"], SENSE_STEP_NS * step_scale))
        t_sense = sense_delay(measure.read_table(folder / "sense.txt"), vdd, v_trip)
        run(folder, "sense_replica", sense_deck(vdd, vdd / slopes["sense_replica"], SENSE_STEP_NS * step_scale,
                                                detector, "sense_replica"))
        t_det = sense_delay(measure.read_table(folder / "sense_replica.txt"), vdd, v_trip)

        # periphery timing and sleep leakage, the columns as loads
        bench = read_bench(step_scale)
        saves = "v(clk) v(xdut.rd_en) " + " ".join(f"v(xdut.rwl{c.addr})" for c in READ_CYCLES[:2]) \
            + " v(xdut.rwlr) v(xdut.det) v(xdut.olat) v(dout0)"
        run(folder, "lumped", timing_deck("lumped", bench, wire, saves))
        lumped = measure.read_table(folder / "lumped.txt")
        delays = periphery_delays(lumped, bench, vdd)
        # the read that discharges, as on the critical path
        discharging = next(k for k in range(1, len(bench.cycles)) if bench.array[bench.cycles[k].addr])
        window = (bench.edge(discharging) - 1.0, bench.edge(discharging) + stimulus.PERIOD_NS / 2)
        rwl_ns, rwl_v = wordline_rise(lumped, f"v(xdut.rwl{bench.cycles[discharging].addr})", vdd, *window)
        fired = math.isfinite(delays["t_sae_lumped_ns"])
        replica_wave = {}
        if fired:
            rwlr_ns, rwlr_v = wordline_rise(lumped, "v(xdut.rwlr)", vdd, *window)
            replica_wave = {"rwlr_rise_ns": rwlr_ns, "rwlr_rise_v": rwlr_v}
        run(folder, "sleep", sleep_deck(wire))
        sleep_table = measure.read_table(folder / "sleep.txt")
        i_vdd_sleep = measure.standby(sleep_table, vdd, SLEEP_RUN_NS - 10.0)

        parameters = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), **curves,
                      "i_keeper_ua": keeper, "c_rbl_ff": c_rbl, "c_rblr_ff": c_rblr, "t_sense_ns": t_sense,
                      "t_det_ns": t_det, "i_vdd_sleep_na": i_vdd_sleep, "i_read_ua": i_read, "i_leak_ua": i_leak,
                      "i_cell_sleep_na": i_sleep, "rwl_rise_ns": rwl_ns, "rwl_rise_v": rwl_v, **replica_wave,
                      **delays}
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        model = pukora_model.load(folder / "parameters.json")
        figures = pukora_model.figures(model)
    except (BenchError, measure.MeasureError, pukora_model.ParameterError) as error:
        sys.exit(f"model bench: {error}")

    printed = {
        "model_access_ns": figures["model_access_ns"],
        "word_error_probability": figures["word_error_probability"],
        "late_bit_probability": figures["late_bit_probability"],
        "access_tail_ns": figures["access_tail_ns"],
        "model_standby_na": figures["model_standby_na"],
        "read_margin_sigma": figures["read_margin_sigma"],
        "hold_margin_sigma": figures["hold_margin_sigma"],
        "model_t_bl_ns": figures["model_t_bl_ns"],
        "model_bitline_path_ns": figures["model_bitline_path_ns"],
        "model_t_rblr_ns": figures["model_t_rblr_ns"],
        "model_t_sae_ns": figures["model_t_sae_ns"],
        "t_sae_ns": delays["t_sae_lumped_ns"],
        "i_read_ua": pukora_model.mean(i_read), "i_read_sigma_ua": pukora_model.sigma(i_read),
        "i_leak_na": pukora_model.mean(i_leak) * 1e3, "i_leak_sigma_na": pukora_model.sigma(i_leak) * 1e3,
        "i_keeper_ua": keeper, "v_trip_v": v_trip, "c_rbl_ff": c_rbl, "c_rblr_ff": c_rblr,
        "replica_cells": replica_cells, "replica_load_w_um": load_w, "replica_load_l_um": load_l,
        "t_en_ns": delays["t_en_ns"], "t_wl_ns": delays["t_wl_ns"], "t_sense_ns": t_sense, "t_det_ns": t_det,
        "i_cell_sleep_pa": pukora_model.mean(i_sleep) * 1e3, "i_vdd_sleep_na": i_vdd_sleep,
    }
    printed.update({name: delays[name] for name in ("t_wlr_ns", "t_and_ns", "t_out_ns") if name in delays})
    finish(printed, figures, lambda: transistor_read(folder, bench, wire, vdd))


def transistor_read(folder, bench, wire, vdd):
    run(folder, "path", timing_deck("path", bench, wire, stimulus.SAVES["access"]))
    return measure.access(measure.read_table(folder / "path.txt"), bench, vdd)


def agreement(figures, path):
    """The model against the critical-path read: access time, and the bitline path against the slowest sout."""
    return {
        "access_error_pct": abs(figures["model_access_ns"] - path["access_ns"]) / path["access_ns"] * 100,
        "bitline_error_pct": abs(figures["model_bitline_path_ns"] - path["t_sout_ns"]) / path["t_sout_ns"] * 100,
        "path_access_ns": path["access_ns"],
        **{f"path_{name}": value for name, value in path.items() if name != "access_ns"},
    }


def finish(printed, figures, read):
    """The model's figures first, then the agreement with the transistor read.

    A read whose dout cannot be measured (it never moves, as when the output
    latch never opens) leaves the agreement unprinted, so its rows fail as not
    measured while the model's own figures are still judged; a simulation that
    fails ends the bench.
    """
    report(printed)
    try:
        path = read()
    except measure.MeasureError as error:
        print(f"model bench: critical-path read not measured: {error}", file=sys.stderr)
        return
    except BenchError as error:
        sys.exit(f"model bench: critical-path read: {error}")
    report(agreement(figures, path))


def report(figures):
    """name = value lines; a value that is not finite (a replica that never fires) goes to stderr, since it is no figure."""
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}", flush=True)
        else:
            print(f"model bench: {name} is {value}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    main(sys.argv)
