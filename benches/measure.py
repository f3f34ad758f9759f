#!/usr/bin/env python3
"""Figures of the pukora testbenches, from the data files their decks write.

Run as `python3 benches/measure.py BENCH` after a deck: reads $SIGNOFF_DIR and
prints `name = value` lines. Every figure that cannot be found is an error.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402

# dout is sampled this long before the edge that ends a read cycle
SAMPLE_BEFORE_NS = 0.3
# a logic level counts only inside these fractions of the supply
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


class MeasureError(Exception):
    pass


def read_table(path):
    """A wrdata file with one header line of names: columns by name, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header of names")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(not math.isfinite(value) for column in columns for value in column):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, columns))


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def scale(table):
    return next(iter(table.values()))


def crossings(times, values, level, edge="both"):
    """Interpolated times at which values pass level, rising, falling or both."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and edge in ("rise", "both")) or (falling and edge in ("fall", "both")):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * before / (before - after))
    return found


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.4g} outside the simulated {times[0]:.4g} to {times[-1]:.4g}")
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            share = (when - times[i - 1]) / span if span > 0 else 1.0
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def first(events, after, before=math.inf, what="event"):
    for event in events:
        if after <= event < before:
            return event
    raise MeasureError(f"no {what} between {after:.4g} and {before:.4g}")


def logic_level(value, supply):
    if value >= HIGH_FRACTION * supply:
        return 1
    if value <= LOW_FRACTION * supply:
        return 0
    return None


def ns(seconds):
    return seconds * 1e9


# whole-macro benches

def clock_rises(table, supply):
    times = [ns(t) for t in scale(table)]
    return times, crossings(times, column(table, "v(clk)"), supply / 2, "rise")


def read_words(table, bench, supply, indices=None):
    """The word each read of the bench returned, sampled just before the next rising edge.

    indices limits the reads to those cycles of the bench.
    """
    times, rises = clock_rises(table, supply)
    words = []
    for index, cycle in enumerate(bench.cycles):
        if cycle.op != "read" or (indices is not None and index not in indices):
            continue
        edge = first(rises, bench.edge(index + 1) - 1.0, bench.edge(index + 1) + 1.0, "clock edge")
        bits = []
        for bit in range(stimulus.BITS):
            bits.append(logic_level(value_at(times, column(table, f"v(dout{bit})"),
                                             edge - SAMPLE_BEFORE_NS), supply))
        words.append(bits)
    return words


def bit_errors(table, bench, supply, indices=None):
    """Bits that differ from the expected word, a bit between the levels counting as wrong."""
    expected = [(index, word) for index, word in stimulus.expected_reads(bench.cycles, bench.array)
                if indices is None or index in indices]
    got = read_words(table, bench, supply, indices)
    if not expected or len(got) != len(expected):
        raise MeasureError(f"{len(got)} reads against {len(expected)} expected")
    errors = 0
    for bits, (_, word) in zip(got, expected):
        errors += sum(bit is None or bit != (word >> i) & 1 for i, bit in enumerate(bits))
    return errors


def macro(table, bench, supply, retention_supply):
    """Errors of every read, of the reads after each wake, and both rails as the second sleep ends.

    The second sleep must end with vdda settled on vret and vddp still up, or
    the wake after it is not the short sleep that the bench stands for.
    """
    times = [ns(t) for t in scale(table)]
    sleep_end = bench.sleep_ns[-1][1]
    vdda = value_at(times, column(table, "v(xdut.vdda)"), sleep_end)
    vddp = value_at(times, column(table, "v(xdut.vddp)"), sleep_end)
    if abs(vdda - retention_supply) > stimulus.VDDA_SETTLED_V:
        raise MeasureError(f"vdda {vdda:.4f} V at the end of the sleep, {(vdda - retention_supply) * 1e3:.1f} mV "
                           f"from vret, over {stimulus.VDDA_SETTLED_V * 1e3:g} mV")
    if vddp < stimulus.VDDP_KEPT_FRACTION * supply:
        raise MeasureError(f"vddp {vddp:.4f} V at the end of the sleep, under "
                           f"{stimulus.VDDP_KEPT_FRACTION:g} of {supply:g} V")
    return {"bit_errors": bit_errors(table, bench, supply),
            "wake_errors": bit_errors(table, bench, supply, bench.groups["wake"]),
            "retention_errors": bit_errors(table, bench, supply, bench.groups["retention"]),
            "sleep_end_vdda_v": vdda, "sleep_end_vddp_v": vddp}


def interrupted_sleep(table, bench, supply):
    """Errors of every judged read, how many reads were judged, and vddp as sleep falls."""
    judged = bench.groups["judged"]
    words = [index for index, _ in stimulus.expected_reads(bench.cycles, bench.array) if index in judged]
    times = [ns(t) for t in scale(table)]
    return {"bit_errors": bit_errors(table, bench, supply, judged), "judged_words": len(words),
            "wake_vddp_v": value_at(times, column(table, "v(xdut.vddp)"), bench.sleep_ns[-1][1])}


def access(table, bench, supply):
    """Clock to the last dout crossing of the worst read after the first, and the most dout edges of a bit in a read.

    A bit must cross half supply once in a read that changes it and never in
    one that repeats it, so a pulse on a repeated read counts two edges and
    its last crossing counts toward the access time. A bit whose crossings
    leave it at the wrong level is an error. The path crossings are those of
    the slowest read that discharges the bitlines.
    """
    times, rises = clock_rises(table, supply)
    expected = stimulus.expected_reads(bench.cycles, bench.array)
    worst = slowest_discharge = None
    edges_most = 0
    for (index, word), (_, previous) in zip(expected[1:], expected[:-1]):
        edge = first(rises, bench.edge(index) - 1.0, bench.edge(index) + 1.0, "clock edge")
        stop = edge + stimulus.PERIOD_NS
        latest = None
        for bit in range(stimulus.BITS):
            passing = [t for t in crossings(times, column(table, f"v(dout{bit})"), supply / 2)
                       if edge <= t < stop]
            changes = (word >> bit) & 1 != (previous >> bit) & 1
            if len(passing) % 2 != changes:
                raise MeasureError(f"dout{bit} crosses {len(passing)} times in the read at {edge:.2f} ns, "
                                   f"which {'changes' if changes else 'repeats'} it")
            edges_most = max(edges_most, len(passing))
            if passing:
                latest = passing[-1] if latest is None else max(latest, passing[-1])
        if latest is None:
            continue
        if worst is None or latest - edge > worst[0]:
            worst = (latest - edge, edge, index)
        if word and (slowest_discharge is None or latest - edge > slowest_discharge[0]):
            slowest_discharge = (latest - edge, edge, index)
    if worst is None or slowest_discharge is None:
        raise MeasureError("no read after the first moved dout, or none that discharges a bitline")
    figures = {"access_ns": worst[0], "dout_edges_max": edges_most}
    figures.update(read_crossings(table, bench, supply, *slowest_discharge[1:]))
    return figures


def trip_level(table, supply):
    """The sense trip: the replica's ramped RBL where its sout passes half supply."""
    times = scale(table)
    passing = crossings(times, column(table, "v(trip_sout)"), supply / 2, "rise")
    if len(passing) != 1:
        raise MeasureError(f"the replica sense output rises {len(passing)} times")
    return value_at(times, column(table, "v(trip_rbl)"), passing[0])


def discharge_ends(table, times, edge, stop, trip):
    """Per bit, the time its RBL falls through the trip within [edge, stop)."""
    ends = []
    for bit in range(stimulus.BITS):
        falling = [t for t in crossings(times, column(table, f"v(xdut.xcol{bit}.rbl)"), trip, "fall")
                   if edge <= t < stop]
        if falling:
            ends.append(falling[0])
    return ends


def read_crossings(table, bench, supply, edge, index):
    """Crossing times after clk of the read path, for the read at edge."""
    times = [ns(t) for t in scale(table)]
    stop = edge + stimulus.PERIOD_NS / 2
    word = bench.cycles[index].addr
    figures = {}
    for name, node in (("rd_en", "v(xdut.rd_en)"), ("rwl", f"v(xdut.rwl{word})"),
                       ("sae", "v(xdut.xctl.sae)")):
        if node in table:
            figures[f"t_{name}_ns"] = first(crossings(times, table[node], supply / 2, "rise"),
                                            edge, stop, name) - edge
    trips = discharge_ends(table, times, edge, stop, trip_level(table, supply))
    souts = []
    for bit in range(stimulus.BITS):
        rising = [t for t in crossings(times, column(table, f"v(xdut.sout{bit})"), supply / 2, "rise")
                  if edge <= t < stop]
        souts += rising[:1]
    if not trips or not souts:
        raise MeasureError(f"no bitline discharged in the read at {edge:.2f} ns")
    figures["t_rbl_trip_ns"] = max(trips) - edge
    figures["t_sout_ns"] = max(souts) - edge
    return figures


# the decks' charge meters read 1 V a picocoulomb, negative for charge drawn from the supply
CHARGE_PER_VOLT = 1e-12


def charge_drawn(table, meter, start, stop):
    """Charge in C that a supply delivers between start and stop (s), from its charge meter."""
    times = scale(table)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} outside the run")
    values = column(table, meter)
    return -(value_at(times, values, stop) - value_at(times, values, start)) * CHARGE_PER_VOLT


def cycle_energy(table, bench, index, supply, retention_supply):
    """Supply energy of cycle index, from its rising edge to the next, in pJ."""
    start, stop = bench.edge(index) * 1e-9, bench.edge(index + 1) * 1e-9
    charge_vdd = charge_drawn(table, "v(q_vdd)", start, stop)
    charge_vret = charge_drawn(table, "v(q_vret)", start, stop)
    return (supply * charge_vdd + retention_supply * charge_vret) * 1e12


def energy(table, bench, supply, retention_supply):
    """The costliest read of word 10 right after a read of word 5, and the costliest read of word 10
    between two others, in pJ.

    A cycle's inputs change 0.5 ns after its own rising edge, so a read of
    word 10 counts as repeated only when the next cycle reads word 10 as well.
    """
    def reads_ones(index):
        return 0 <= index < len(bench.cycles) and bench.cycles[index] == stimulus.Cycle("read", stimulus.ONES_WORD)

    toggling, repeated = [], []
    for index in range(1, len(bench.cycles)):
        before = bench.cycles[index - 1]
        if not reads_ones(index) or before.op != "read":
            continue
        if before.addr == stimulus.ZERO_WORD:
            toggling.append(cycle_energy(table, bench, index, supply, retention_supply))
        elif reads_ones(index - 1) and reads_ones(index + 1):
            repeated.append(cycle_energy(table, bench, index, supply, retention_supply))
    if not toggling or not repeated:
        raise MeasureError("the bench has no read of word 10 after word 5, or none between two others")
    return {"read_energy_pj": max(toggling), "read_energy_repeat_pj": max(repeated)}


def standby(table, supply, end_ns, window_ns=200.0):
    """Mean of the vdd and vret currents over whole clock periods in the window_ns before end_ns, in nA."""
    times, rises = clock_rises(table, supply)
    if end_ns > times[-1]:
        raise MeasureError(f"the standby window ends at {end_ns:.4g} ns, after the run")
    inside = [t for t in rises if end_ns - window_ns <= t <= end_ns]
    if len(inside) < 2:
        raise MeasureError("fewer than two clock edges in the standby window")
    start, stop = inside[0] * 1e-9, inside[-1] * 1e-9
    charge = charge_drawn(table, "v(q_vdd)", start, stop) + charge_drawn(table, "v(q_vret)", start, stop)
    return charge / (stop - start) * 1e9


def wake(table, bench, supply):
    """Sleep fall to vddp at 95 %, and the highest wordline from the fall of sleep to the first access."""
    times = [ns(t) for t in scale(table)]
    sleep_fall = first(crossings(times, column(table, "v(sleep)"), supply / 2, "fall"), 0.0,
                       what="sleep fall")
    vddp_good = first(crossings(times, column(table, "v(xdut.vddp)"), 0.95 * supply, "rise"),
                      sleep_fall, what="vddp at 95 %")
    first_access = bench.edge(0)
    if first_access > times[-1]:
        raise MeasureError(f"the run ends at {times[-1]:.4g} ns, before the first access at {first_access:.4g} ns")
    window = [k for k, t in enumerate(times) if sleep_fall <= t < first_access]
    highest = -math.inf
    for word in range(stimulus.WORDS):
        for line in (f"v(xdut.rwl{word})", f"v(xdut.wwl{word})"):
            values = column(table, line)
            highest = max(highest, max(values[k] for k in window))
    return {"wake_ns": vddp_good - sleep_fall, "wl_wake_max_v": highest}


def timing(table, bench, supply):
    """Wordline-off margin to clkd and sense margin to sae, worst over the bench's cycles.

    The wordline of each access must fall below 10 % of vddp at least
    wl_off_margin_ns before clkd falls through half supply. The sense margin is
    sae less the slowest sout of the read, both rising through half supply.
    """
    times, rises = clock_rises(table, supply)
    clkd_falls = crossings(times, column(table, "v(xdut.xctl.clkd)"), supply / 2, "fall")
    sae_rises = crossings(times, column(table, "v(xdut.xctl.sae)"), supply / 2, "rise")
    sout_rises = [crossings(times, column(table, f"v(xdut.sout{bit})"), supply / 2, "rise")
                  for bit in range(stimulus.BITS)]
    wl_margin = math.inf
    sense_margin = math.inf
    for index, cycle in enumerate(bench.cycles):
        edge = first(rises, bench.edge(index) - 1.0, bench.edge(index) + 1.0, "clock edge")
        stop = edge + stimulus.PERIOD_NS
        line = f"v(xdut.{'wwl' if cycle.op == 'write' else 'rwl'}{cycle.addr})"
        wordline = column(table, line)
        rise = first(crossings(times, wordline, supply / 2, "rise"), edge, stop, f"{line} rise")
        rail = value_at(times, column(table, "v(xdut.vddp)"), rise)
        off = first(crossings(times, wordline, 0.1 * rail, "fall"), rise, stop, f"{line} off")
        clkd = first(clkd_falls, edge, stop, "clkd fall")
        wl_margin = min(wl_margin, clkd - off)
        if cycle.op != "read":
            continue
        souts = [next((t for t in bit_rises if edge <= t < stop), None) for bit_rises in sout_rises]
        souts = [t for t in souts if t is not None]
        if souts:
            sae = first(sae_rises, edge, stop, "sae rise")
            sense_margin = min(sense_margin, sae - max(souts))
    if math.isinf(sense_margin):
        raise MeasureError("no read raised a sense output")
    return {"wl_off_margin_ns": wl_margin, "sense_margin_ns": sense_margin}


# cell benches

def butterfly_square(forced_q, qb_response, forced_qb, q_response):
    """The largest square in the smaller lobe of the butterfly: (q, qb) of its lower left corner and its side, in V.

    Both curves are turned by 45 degrees. At each position u along the
    diagonal the distance between them in v is the diagonal of a square that
    touches both curves, and its side is that distance over the root of 2.
    """
    root2 = math.sqrt(2.0)
    # curve A: points (q, qb = f(q)); curve B: points (q = g(qb), qb)
    curve_a = sorted(((y - x) / root2, (x + y) / root2) for x, y in zip(forced_q, qb_response))
    curve_b = sorted(((y - x) / root2, (x + y) / root2) for x, y in zip(q_response, forced_qb))
    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    lobes = {1: (0.0, None), -1: (0.0, None)}
    steps = 2000
    for k in range(steps + 1):
        u = low + (high - low) * k / steps
        gap = interpolate(curve_a, u) - interpolate(curve_b, u)
        for sign, (widest, _) in lobes.items():
            if sign * gap > widest:
                lobes[sign] = (sign * gap, u)
    gap, u = min(lobes.values(), key=lambda lobe: lobe[0])
    if u is None:
        return 0.0, 0.0, 0.0
    v = min(interpolate(curve_a, u), interpolate(curve_b, u))
    return (v - u) / root2, (v + u) / root2, gap / root2


def butterfly_snm(forced_q, qb_response, forced_qb, q_response):
    """Hold SNM in V: the side of the largest square in the smaller lobe of the butterfly."""
    return butterfly_square(forced_q, qb_response, forced_qb, q_response)[2]


def interpolate(points, u):
    """v at u along sorted (u, v) points."""
    for i in range(1, len(points)):
        if points[i][0] >= u:
            (u0, v0), (u1, v1) = points[i - 1], points[i]
            return v0 if u1 == u0 else v0 + (v1 - v0) * (u - u0) / (u1 - u0)
    return points[-1][1]


def write_time(table, supply):
    """Worst of the writes: wordline at 50 % to the rising storage node at 90 % of supply, in ns."""
    times = [ns(t) for t in scale(table)]
    names = list(table)[1:]
    if len(names) != 3:
        raise MeasureError(f"write data needs the wordline, q and qb; have {', '.join(names)}")
    wordline, q, qb = (table[name] for name in names)
    rises = crossings(times, wordline, supply / 2, "rise")
    if not rises:
        raise MeasureError("the wordline never rose")
    worst = -math.inf
    for index, rise in enumerate(rises):
        stop = rises[index + 1] if index + 1 < len(rises) else times[-1]
        done = [t for node in (q, qb) for t in crossings(times, node, 0.9 * supply, "rise") if rise <= t < stop]
        if not done:
            raise MeasureError(f"the write at {rise:.2f} ns did not flip the cell")
        worst = max(worst, min(done) - rise)
    return worst


def rbl_margin(hold, trip, supply):
    """Lowest RBL while RWL is high, less the sense trip, in mV."""
    times = [ns(t) for t in scale(hold)]
    names = list(hold)[1:]
    if len(names) != 3:
        raise MeasureError(f"hold data needs rwl, rbl and sout; have {', '.join(names)}")
    rwl, rbl = hold[names[0]], hold[names[1]]
    up = crossings(times, rwl, supply / 2, "rise")
    down = crossings(times, rwl, supply / 2, "fall")
    if not up or not down or down[0] <= up[0]:
        raise MeasureError("no whole RWL pulse")
    lowest = min(v for t, v in zip(times, rbl) if up[0] <= t <= down[0])
    forced = scale(trip)
    sout = trip[list(trip)[1]]
    levels = crossings(forced, sout, supply / 2, "both")
    if len(levels) != 1:
        raise MeasureError(f"the sense output crosses half supply {len(levels)} times in the sweep")
    return (lowest - levels[0]) * 1e3


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value}") from None


def figures(bench_name, folder):
    folder = Path(folder)
    supply = environment("SIGNOFF_VDD")
    benches = stimulus.benches()
    if bench_name == "macro":
        return macro(read_table(folder / "macro.txt"), benches["macro"], supply, environment("SIGNOFF_VRET"))
    if bench_name in ("interrupted_sleep", "interrupted_sleep_half"):
        return interrupted_sleep(read_table(folder / f"{bench_name}.txt"), benches[bench_name], supply)
    if bench_name in ("access", "access_whole"):
        table = read_table(folder / f"{bench_name}.txt")
        found = access(table, benches[bench_name], supply)
        found.update(timing(table, benches[bench_name], supply))
        found["sense_trip_v"] = trip_level(table, supply)
        return found
    if bench_name == "energy":
        return energy(read_table(folder / "energy.txt"), benches["energy"], supply, environment("SIGNOFF_VRET"))
    if bench_name == "standby":
        return {"standby_na": standby(read_table(folder / "standby.txt"), supply, benches["standby"].stop_ns)}
    if bench_name == "wake":
        return wake(read_table(folder / "wake.txt"), benches["wake"], supply)
    if bench_name == "snm":
        curve_q, curve_qb = read_table(folder / "snm_q.txt"), read_table(folder / "snm_qb.txt")
        snm = butterfly_snm(scale(curve_q), curve_q[list(curve_q)[1]], scale(curve_qb), curve_qb[list(curve_qb)[1]])
        return {"hold_snm_mv": snm * 1e3}
    if bench_name == "write":
        return {"write_ns": write_time(read_table(folder / "write.txt"), supply)}
    if bench_name == "rbl_hold":
        return {"rbl_margin_mv": rbl_margin(read_table(folder / "rbl_hold.txt"),
                                            read_table(folder / "rbl_trip.txt"), supply)}
    raise MeasureError(f"unknown bench {bench_name}")


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: measure.py BENCH (reads $SIGNOFF_DIR)")
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        for name, value in figures(argv[1], folder).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        sys.exit(f"measure {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
