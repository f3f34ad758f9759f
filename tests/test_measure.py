import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from waveforms import table, write_wrdata  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

BITS = stimulus.BITS
WORDS = stimulus.WORDS
PERIOD = stimulus.PERIOD_NS
HALF = PERIOD / 2
SUPPLY = 1.8
SLOW_SUPPLY = 1.62
TRIP = 0.54
RAMP_NS = 0.1
DOUT_DELAY_NS = 3.0
# the deck's clock passes a kit buffer, which puts its mid-swing crossing
# this long after the pwl corner
CLOCK_LAG_NS = 0.13


# waveform building

def steps(changes, start, ramp=RAMP_NS):
    """(time, level) changes as ramps centred on their times."""
    points = [(0.0, start)]
    level = start
    for time, new in sorted(changes):
        if new != level:
            points += [(time - ramp / 2, level), (time + ramp / 2, new)]
            level = new
    return points








def clock_edge(bench, k):
    return bench.edge(k) + CLOCK_LAG_NS


def clock(bench, supply):
    levels = stimulus.clock_points(bench)
    return steps([(t + CLOCK_LAG_NS, supply * level) for t, level in levels[1:]],
                 supply * levels[0][1])


def sample_time(bench, index):
    return clock_edge(bench, index + 1) - measure.SAMPLE_BEFORE_NS


def expected_bit(word, bit):
    return (word >> bit) & 1


def dout_signals(bench, supply, upsets=()):
    """dout settling DOUT_DELAY_NS after each read edge, and (read, bit, level) upsets at the sample."""
    reads = stimulus.expected_reads(bench.cycles, bench.array)
    signals = {}
    for bit in range(BITS):
        changes = [(clock_edge(bench, index) + DOUT_DELAY_NS, supply * expected_bit(word, bit))
                   for index, word in reads]
        for number, upset_bit, level in upsets:
            if upset_bit == bit:
                index, word = reads[number]
                middle = sample_time(bench, index)
                changes += [(middle - 0.1, level), (middle + 0.1, supply * expected_bit(word, bit))]
        signals[f"v(dout{bit})"] = steps(changes, 0.0)
    return signals


def readback_table(name, upsets=(), end_ns=None):
    bench = stimulus.benches()[name]
    signals = {"v(clk)": clock(bench, SUPPLY), **dout_signals(bench, SUPPLY, upsets)}
    return table(signals, bench.stop_ns if end_ns is None else end_ns)


def trip_signals(supply):
    crossing = 150.0 * (1 - TRIP / supply)
    return {"v(trip_rbl)": [(0.0, supply), (150.0, 0.0)],
            "v(trip_sout)": steps([(crossing, supply)], 0.0)}


def discharge(supply, through, recharge):
    """One RBL pulse: a 1 ns fall that passes TRIP at `through`, then precharge."""
    start = through - (supply - TRIP) / supply
    return [(start, supply), (start + 1.0, 0.0), (recharge, 0.0), (recharge + 0.2, supply)]


# access bench: W5 0x0000, W10 0xFFFF, then reads alternating 0x0000 (bitlines stay high)
# and 0xFFFF (all discharge)

WORDLINE_FALL_NS = 2.0
WORDLINE_OFF_NS = 9.0


def access_table(dout_delays, bounce=None, stuck=None, wl_margins=None, rbl_ends=None,
                 supply=SLOW_SUPPLY, vddp=None, pulse=None):
    """Every signal of the access deck.

    dout_delays are per read; wl_margins per cycle (clkd fall after the
    wordline is off); rbl_ends per read cycle index, the time after the edge at
    which the slowest RBL passes the trip (bit 9 is slowest by 0.3 ns). pulse
    is (read, bit, leave, back): that bit leaves its level and comes back at
    those times after the edge, or only leaves it when back is None.
    """
    bench = stimulus.benches()["access"]
    high = supply if vddp is None else vddp
    wl_margins = wl_margins or [0.9] * len(bench.cycles)
    reads = stimulus.expected_reads(bench.cycles, bench.array)
    read_number = {index: number for number, (index, _) in enumerate(reads)}
    if rbl_ends is None:
        rbl_ends = {index: 2.3 + 0.01 * read_number[index] for index, word in reads if word}
    rd_en, sae, clkd = [], [], []
    wordlines = {f"v(xdut.{kind}{word})": [(0.0, 0.0)]
                 for kind in ("rwl", "wwl") for word in (stimulus.ZERO_WORD, stimulus.ONES_WORD)}
    rbl = [[(0.0, supply)] for _ in range(BITS)]
    sout = [[] for _ in range(BITS)]
    dout = [[] for _ in range(BITS)]
    for k, cycle in enumerate(bench.cycles):
        edge = clock_edge(bench, k)
        off = edge + WORDLINE_OFF_NS
        name = f"v(xdut.{'wwl' if cycle.op == 'write' else 'rwl'}{cycle.addr})"
        late = 0.01 * read_number.get(k, 0)
        # rises through half supply at 0.9 ns, falls linearly through 10 % of its high level at `off`
        wordlines[name] += [(edge + 0.85 + late, 0.0), (edge + 0.95 + late, high),
                            (off - 0.9 * WORDLINE_FALL_NS, high), (off + 0.1 * WORDLINE_FALL_NS, 0.0)]
        clkd += [(edge + 0.3, supply), (off + wl_margins[k], 0.0)]
        if cycle.op != "read":
            continue
        number = read_number[k]
        word = reads[number][1]
        rd_en += [(edge + 0.4 + late, supply), (edge + HALF + 0.3, 0.0)]
        sae += [(edge + 4.6 + late, supply), (edge + HALF + 0.5, 0.0)]
        for bit in range(BITS):
            if k in rbl_ends:
                through = edge + rbl_ends[k] - (0.0 if bit == 9 else 0.3)
                rbl[bit] += discharge(supply, through, edge + HALF + 1.0)
                sout[bit] += [(through + 0.4, supply), (edge + HALF + 1.5, 0.0)]
            if stuck and number >= stuck[0] and bit == stuck[1]:
                continue
            new = supply * expected_bit(word, bit)
            settle = edge + dout_delays[number] + (0.25 if bit == 6 else 0.0)
            if bounce == number and bit == 3:
                old = supply - new
                dout[bit] += [(settle - 2.0, new), (settle - 1.5, old)]
                settle += 0.4
            if pulse and pulse[:2] == (number, bit):
                dout[bit].append((edge + pulse[2], supply - new))
                if pulse[3] is None:
                    continue
                settle = edge + pulse[3]
            dout[bit].append((settle, new))

    signals = {"v(clk)": clock(bench, supply), "v(xdut.vddp)": [(0.0, high)],
               "v(xdut.rd_en)": steps(rd_en, 0.0), "v(xdut.xctl.sae)": steps(sae, 0.0),
               "v(xdut.xctl.clkd)": steps(clkd, 0.0)}
    signals.update(wordlines)
    for bit in range(BITS):
        signals[f"v(xdut.xcol{bit}.rbl)"] = rbl[bit]
        signals[f"v(xdut.sout{bit})"] = steps(sout[bit], 0.0)
    for bit in range(BITS):
        signals[f"v(dout{bit})"] = steps(dout[bit], supply)
    signals.update(trip_signals(supply))
    return table(signals, bench.stop_ns)


def access_path(number):
    late = 0.01 * number
    return {"t_rd_en_ns": 0.4 + late, "t_rwl_ns": 0.9 + late, "t_sae_ns": 4.6 + late,
            "t_rbl_trip_ns": 2.3 + late, "t_sout_ns": 2.7 + late}


# macro deck: rails in the second sleep, vdda from vdd toward vret and vddp drooping

RETENTION_SUPPLY = 1.0


def macro_table(upsets=(), vdda_end=RETENTION_SUPPLY + 0.003, vddp_end=0.9 * SUPPLY, end_ns=None):
    """The macro deck's data: vdda and vddp run straight from vdd at the sleep's rise to the given
    values at its end, and back to vdd 1 ns later."""
    bench = stimulus.benches()["macro"]
    rise, fall = bench.sleep_ns[-1]
    signals = {"v(clk)": clock(bench, SUPPLY), **dout_signals(bench, SUPPLY, upsets),
               "v(xdut.vdda)": [(0.0, SUPPLY), (rise, SUPPLY), (fall, vdda_end), (fall + 1.0, SUPPLY)],
               "v(xdut.vddp)": [(0.0, SUPPLY), (rise, SUPPLY), (fall, vddp_end), (fall + 1.0, SUPPLY)]}
    return table(signals, bench.stop_ns if end_ns is None else end_ns)


def ignored_write_landed():
    """Upsets of every bit in which the ignored write differs from what its word holds."""
    bench = stimulus.benches()["macro"]
    reads = stimulus.expected_reads(bench.cycles, bench.array)
    number = next(n for n, (index, _) in enumerate(reads)
                  if index in bench.groups["retention"] and bench.cycles[index].addr == stimulus.IGNORED_WORD)
    written = next(cycle.data for cycle in bench.cycles if cycle.ignored)
    held = reads[number][1]
    return [(number, bit, SUPPLY * expected_bit(written, bit)) for bit in range(BITS)
            if expected_bit(written, bit) != expected_bit(held, bit)]



# interrupted sleep: vddp collapses in the sleep and comes back at the wake

WAKE_VDDP = 0.39


def interrupted_table(name="interrupted_sleep", upsets=(), end_ns=None):
    bench = stimulus.benches()[name]
    rise, fall = bench.sleep_ns[0]
    signals = {"v(clk)": clock(bench, SUPPLY), **dout_signals(bench, SUPPLY, upsets),
               "v(xdut.vddp)": [(0.0, SUPPLY), (rise, SUPPLY), (fall, WAKE_VDDP), (fall + 1.0, SUPPLY)]}
    return table(signals, bench.stop_ns if end_ns is None else end_ns)


def interrupted_upset(number, bench):
    """An upset of one bit of read number, to the level it must not have."""
    word = stimulus.expected_reads(bench.cycles, bench.array)[number][1]
    return [(number, 6, SUPPLY * (1 - expected_bit(word, 6)))]

# wake deck: asleep with vddp at 0, sleep falls with clk held high, the run ends at the first access

SLEEP_FALL_NS = stimulus.WAKE_SLEEP_FALL_NS
GLITCHES = ((30.0, "wwl3", 0.15), (40.0, "rwl7", 0.12))


def wake_table(glitches=GLITCHES, end_ns=None, vddp_top=SUPPLY, sleep_falls=True):
    bench = stimulus.benches()["wake"]
    first_access = clock_edge(bench, 0)
    signals = {"v(clk)": clock(bench, SUPPLY),
               "v(sleep)": steps([(SLEEP_FALL_NS, 0.0)] if sleep_falls else [], SUPPLY),
               "v(xdut.vddp)": [(0.0, 0.0), (10.0, 0.0), (50.0, vddp_top)]}
    for word in range(WORDS):
        signals[f"v(xdut.rwl{word})"] = [(0.0, 0.0)]
        signals[f"v(xdut.wwl{word})"] = [(0.0, 0.0)]
    # full swing before the fall of sleep and at the first access, both outside the window
    signals["v(xdut.rwl0)"] = [(0.0, 0.0), (1.5, 0.0), (2.0, SUPPLY), (2.5, 0.0),
                               (first_access + 0.3, 0.0), (first_access + 0.6, SUPPLY)]
    for time, line, peak in glitches:
        signals[f"v(xdut.{line})"] = [(0.0, 0.0), (time - 0.5, 0.0), (time, peak), (time + 0.5, 0.0)]
    return table(signals, bench.stop_ns if end_ns is None else end_ns)


# standby deck: 1 us asleep with clk running

STANDBY_SPIKE_C = 0.5 * 2e-9 * 2e-6


def standby_table(clock_until=None):
    bench = stimulus.benches()["standby"]
    levels = stimulus.clock_points(bench)
    if clock_until is not None:
        levels = [point for point in levels if point[0] < clock_until]
    rises = [t + CLOCK_LAG_NS for t, level in levels[1:] if level == 1]
    clk = steps([(t + CLOCK_LAG_NS, SUPPLY * level) for t, level in levels[1:]], SUPPLY * levels[0][1])
    vdd = [(0.0, -30e-9)]
    for rise in rises:
        vdd += [(rise + 0.5, -30e-9), (rise + 1.5, -30e-9 - 2e-6), (rise + 2.5, -30e-9)]
    # a large event in the first half, which the last 200 ns leave out
    vdd = sorted(vdd + [(500.0, -30e-9), (500.1, -1e-3), (500.2, -30e-9)])
    signals = {"v(clk)": clk, "v(q_vdd)": charge_meter(vdd, bench.stop_ns),
               "v(q_vret)": charge_meter([(0.0, -20e-9)], bench.stop_ns)}
    return table(signals, bench.stop_ns)


# supply currents, as the decks' charge meters read them

def charge_meter(current, end_ns):
    """Meter column of a piecewise-linear supply current in (ns, A): its integral, 1 V a picocoulomb."""
    current = list(current) + [(end_ns, current[-1][1])]
    points, charge = [(current[0][0], 0.0)], 0.0
    for (t0, i0), (t1, i1) in zip(current, current[1:]):
        charge += (t1 - t0) * 1e-9 * (i0 + i1) / 2
        points.append((t1, charge / 1e-12))
    return points


def energy_table(read_currents, retention_current):
    """Each cycle of the energy deck drawing its own steady current from vdd, edge to edge."""
    bench = stimulus.benches()["energy"]
    vdd = [(0.0, 0.0)]
    for k, current in enumerate(read_currents):
        vdd += [(bench.edge(k), -current), (bench.edge(k + 1), -current)]
    # a spike after the last measured cycle must not count
    last = bench.edge(len(read_currents))
    vdd += [(last, 0.0), (last + 0.2, 0.0), (last + 0.4, -5e-3), (last + 0.6, 0.0)]
    signals = {"v(clk)": clock(bench, SUPPLY), "v(q_vdd)": charge_meter(vdd, bench.stop_ns),
               "v(q_vret)": charge_meter([(0.0, -retention_current)], bench.stop_ns)}
    return table(signals, bench.stop_ns)


def read_energy(read_current, retention_current, retention_supply=1.0):
    return (SUPPLY * read_current + retention_supply * retention_current) * PERIOD * 1e-9 * 1e12


# cell benches

def inverter(threshold, supply):
    """Ideal step: output high below threshold, low above it."""
    return [0.0, threshold, threshold, supply], [supply, supply, 0.0, 0.0]


def write_table(write_times, supply=SLOW_SUPPLY, flip=(True, True)):
    """Two writes, wwl at 50 % at 4 ns and 13 ns, each rising node at 90 % write_times later."""
    def rising(at, kick):
        # a 1 ns ramp that passes 90 % at `at`, then a dip to 85 % as wwl falls
        return [(at - 0.9, 0.0), (at + 0.1, supply),
                (kick, supply), (kick + 0.2, 0.85 * supply), (kick + 0.6, supply)]

    nodes = {"low": [(0.0, 0.0)], "high": [(0.0, supply)]}
    low, high = "low", "high"
    for edge, write_time, flipped in zip((4.0, 13.0), write_times, flip):
        if flipped:
            nodes[low] += rising(edge + write_time, edge + 5.0)
            nodes[high] += [(edge + write_time - 0.4, supply), (edge + write_time, 0.0)]
            low, high = high, low
    signals = {"v(wwl0)": steps([(4.0, supply), (9.0, 0.0), (13.0, supply), (18.0, 0.0)], 0.0),
               "v(x1.xcell0.q)": nodes["low"], "v(x1.xcell0.qb)": nodes["high"]}
    return table(signals, 22.0)


def hold_table(dips, supply=1.98, rwl_fall=27.0):
    rbl = [(0.0, supply), (0.3, supply), (0.5, 0.1), (0.7, supply)]
    for time, low in dips:
        rbl += [(time - 0.5, 1.6), (time, low), (time + 0.5, 1.6)]
    rbl += [(28.0, 1.6), (28.5, 0.3), (29.0, 1.6)]
    rwl_changes = [(1.0, supply)] + ([(rwl_fall, 0.0)] if rwl_fall else [])
    signals = {"v(rwl)": steps(rwl_changes, 0.0), "v(rbl)": rbl, "v(sout)": [(0.0, 0.0)]}
    return table(signals, 30.0)


def trip_sweep(supply=1.98, descending=False, extra_crossing=False):
    forced = [0.0, 0.64, 0.66, supply]
    sout = [supply, supply, 0.0, 0.0]
    if extra_crossing:
        forced = [0.0, 0.2, 0.3, 0.4, 0.64, 0.66, supply]
        sout = [supply, supply, 0.0, supply, supply, 0.0, 0.0]
    if descending:
        forced, sout = forced[::-1], sout[::-1]
    return {"v-sweep": forced, "v(sout)": sout}


# read_table

def test_read_table_columns_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time           v(clk)         i(vdd)        \n"
                    " 0.0000000e+00  0.0000000e+00 -1.2500000e-06 \n"
                    " 2.0000000e-13  1.8000000e+00 -2.5000000e-06 \n"
                    "\n")
    columns = measure.read_table(path)
    assert list(columns) == ["time", "v(clk)", "i(vdd)"]
    assert columns["time"] == [0.0, 2e-13]
    assert columns["v(clk)"] == [0.0, 1.8]
    assert columns["i(vdd)"] == [-1.25e-6, -2.5e-6]
    assert measure.scale(columns) is columns["time"]


@pytest.mark.parametrize("text", [
    "",
    "time\n0\n1\n",
    "time v(clk)\n0 0\n1e-9 1.8x\n2e-9 1.8\n3e-9 1.8\n",
    "time v(clk)\n0 0\n1e-9\n2e-9 1.8\n3e-9 1.8\n",
    "time v(clk)\n0 0\n1e-9 1.8 0\n2e-9 1.8\n3e-9 1.8\n",
    "time v(clk)\n0 0\n",
    "time v(clk)\n0 0\n1e-9 nan\n2e-9 1.8\n",
    "time v(clk)\n0 0\n1e-9 inf\n2e-9 1.8\n",
], ids=["empty", "scale only", "not a number", "short row", "long row", "one row", "nan", "inf"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_missing_column():
    with pytest.raises(MeasureError):
        measure.column({"time": [0.0, 1.0]}, "v(clk)")


# crossings, value_at

def test_crossings_by_edge():
    times, values = [0.0, 1.0, 3.0], [0.0, 1.0, 0.0]
    assert measure.crossings(times, values, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(times, values, 0.25, "fall") == pytest.approx([2.5])
    assert measure.crossings(times, values, 0.25) == pytest.approx([0.25, 2.5])
    assert measure.crossings(times, values, 1.5) == []


def test_crossings_touching_the_level_count_once():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 0.5, 1.0]
    assert measure.crossings(times, values, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(times, values[::-1], 0.5, "fall") == pytest.approx([2.0])


def test_value_at():
    times, values = [0.0, 2.0, 4.0], [1.0, 3.0, -1.0]
    assert measure.value_at(times, values, 0.0) == 1.0
    assert measure.value_at(times, values, 0.5) == pytest.approx(1.5)
    assert measure.value_at(times, values, 3.0) == pytest.approx(1.0)
    assert measure.value_at(times, values, 4.0) == -1.0
    for outside in (-0.1, 4.1):
        with pytest.raises(MeasureError):
            measure.value_at(times, values, outside)


# read_words, bit_errors

def test_read_words_clean():
    bench = stimulus.benches()["macro"]
    reads = stimulus.expected_reads(bench.cycles, bench.array)
    words = measure.read_words(readback_table("macro"), bench, SUPPLY)
    assert words == [[expected_bit(word, bit) for bit in range(BITS)] for _, word in reads]
    # the first read returns the starting word of row 0, 0x93F0
    assert words[0] == [0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 1, 0, 0, 1]
    assert measure.bit_errors(readback_table("macro"), bench, SUPPLY) == 0


@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("distance, errors", [(0.15, 0), (0.25, 1), (0.5, 1), (1.0, 1)],
                         ids=["inside the level", "outside the level", "mid-supply", "flipped"])
def test_bit_errors_one_upset(expected, distance, errors):
    bench = stimulus.benches()["macro"]
    number = 40
    word = stimulus.expected_reads(bench.cycles, bench.array)[number][1]
    bit = next(b for b in range(BITS) if expected_bit(word, b) == expected)
    level = SUPPLY * (expected + (distance if expected == 0 else -distance))
    columns = readback_table("macro", [(number, bit, level)])
    assert measure.bit_errors(columns, bench, SUPPLY) == errors


def test_read_words_mid_supply():
    bench = stimulus.benches()["macro"]
    columns = readback_table("macro", [(40, 9, SUPPLY / 2)])
    words = measure.read_words(columns, bench, SUPPLY)
    assert words[40][9] is None
    assert sum(bit is None for word in words for bit in word) == 1


def test_bit_errors_count_every_bit():
    bench = stimulus.benches()["macro"]
    upsets = [(0, 0, SUPPLY), (0, 15, 0.0), (47, 7, SUPPLY / 2)]
    assert measure.bit_errors(readback_table("macro", upsets), bench, SUPPLY) == 3


def test_bit_errors_missing_edge_or_column():
    bench = stimulus.benches()["macro"]
    clipped = readback_table("macro", end_ns=bench.edge(len(bench.cycles)) - 2.0)
    with pytest.raises(MeasureError):
        measure.bit_errors(clipped, bench, SUPPLY)
    partial = readback_table("macro")
    del partial["v(dout11)"]
    with pytest.raises(MeasureError):
        measure.bit_errors(partial, bench, SUPPLY)


@pytest.mark.parametrize("indices, upset, counted", [
    (range(0, WORDS), 3, 1), (range(0, WORDS), 20, 0), (range(2 * WORDS, 3 * WORDS), 20, 1),
    (range(2 * WORDS, 3 * WORDS), 3, 0)])
def test_bit_errors_by_group(indices, upset, counted):
    bench = stimulus.benches()["macro"]
    columns = readback_table("macro", [(upset, 5, SUPPLY / 2)])
    assert measure.bit_errors(columns, bench, SUPPLY, indices) == counted


def test_bit_errors_group_without_reads():
    bench = stimulus.benches()["macro"]
    with pytest.raises(MeasureError):
        measure.bit_errors(readback_table("macro"), bench, SUPPLY, range(WORDS, WORDS + 2))


def test_bit_errors_run_ending_at_deck_stop():
    bench = stimulus.benches()["macro"]
    columns = readback_table("macro", end_ns=bench.stop_ns)
    assert measure.bit_errors(columns, bench, SUPPLY, range(4 * WORDS, 5 * WORDS)) == 0


# macro

def test_macro_clean():
    figures = measure.macro(macro_table(), stimulus.benches()["macro"], SUPPLY, RETENTION_SUPPLY)
    assert figures == pytest.approx({"bit_errors": 0, "wake_errors": 0, "retention_errors": 0,
                                     "sleep_end_vdda_v": RETENTION_SUPPLY + 0.003,
                                     "sleep_end_vddp_v": 0.9 * SUPPLY}, abs=1e-9)


@pytest.mark.parametrize("number, bit, group", [
    (3, 7, "wake_errors"), (15, 0, "wake_errors"), (16, 12, None), (31, 3, None), (33, 9, None),
    (34, 5, "retention_errors"), (49, 15, "retention_errors")])
def test_macro_errors_by_group(number, bit, group):
    bench = stimulus.benches()["macro"]
    word = stimulus.expected_reads(bench.cycles, bench.array)[number][1]
    level = SUPPLY * (1 - expected_bit(word, bit))
    figures = measure.macro(macro_table([(number, bit, level)]), bench, SUPPLY, RETENTION_SUPPLY)
    assert figures["bit_errors"] == 1
    for name in ("wake_errors", "retention_errors"):
        assert figures[name] == (1 if name == group else 0), name


def test_macro_ignored_write_that_lands():
    upsets = ignored_write_landed()
    assert len(upsets) == BITS
    figures = measure.macro(macro_table(upsets), stimulus.benches()["macro"], SUPPLY, RETENTION_SUPPLY)
    assert figures["retention_errors"] == BITS
    assert figures["bit_errors"] == BITS
    assert figures["wake_errors"] == 0


@pytest.mark.parametrize("vdda_end, vddp_end", [
    (RETENTION_SUPPLY + 0.0049, 0.81 * SUPPLY), (RETENTION_SUPPLY - 0.0049, 0.81 * SUPPLY)],
    ids=["vdda above vret", "vdda below vret"])
def test_macro_sleep_just_long_enough(vdda_end, vddp_end):
    figures = measure.macro(macro_table(vdda_end=vdda_end, vddp_end=vddp_end), stimulus.benches()["macro"],
                            SUPPLY, RETENTION_SUPPLY)
    assert figures["sleep_end_vdda_v"] == pytest.approx(vdda_end, abs=1e-9)
    assert figures["sleep_end_vddp_v"] == pytest.approx(vddp_end, abs=1e-9)


@pytest.mark.parametrize("vdda_end, vddp_end", [
    (RETENTION_SUPPLY + 0.0052, 0.9 * SUPPLY), (RETENTION_SUPPLY - 0.0052, 0.9 * SUPPLY),
    (RETENTION_SUPPLY + 0.003, 0.79 * SUPPLY), (SUPPLY, SUPPLY)],
    ids=["vdda above vret", "vdda below vret", "vddp collapsing", "never asleep"])
def test_macro_sleep_outside_its_criterion(vdda_end, vddp_end):
    with pytest.raises(MeasureError):
        measure.macro(macro_table(vdda_end=vdda_end, vddp_end=vddp_end), stimulus.benches()["macro"],
                      SUPPLY, RETENTION_SUPPLY)


def test_macro_missing_rail_or_read():
    bench = stimulus.benches()["macro"]
    for name in ("v(xdut.vdda)", "v(xdut.vddp)", "v(dout4)"):
        columns = macro_table()
        del columns[name]
        with pytest.raises(MeasureError):
            measure.macro(columns, bench, SUPPLY, RETENTION_SUPPLY)
    # a run that stops before the second sleep ends, or before the last read
    for end in (bench.sleep_ns[-1][1] - 5.0, bench.edge(len(bench.cycles)) - 2.0):
        with pytest.raises(MeasureError):
            measure.macro(macro_table(end_ns=end), bench, SUPPLY, RETENTION_SUPPLY)


# interrupted sleep

def test_interrupted_sleep_clean():
    bench = stimulus.benches()["interrupted_sleep"]
    figures = measure.interrupted_sleep(interrupted_table(), bench, SUPPLY)
    assert figures == pytest.approx({"bit_errors": 0, "judged_words": 2 * WORDS - 1, "wake_vddp_v": WAKE_VDDP},
                                    abs=1e-9)


@pytest.mark.parametrize("number, counted", [(0, 1), (9, 1), (15, 1), (16, 1), (25, 0), (26, 1), (31, 1)],
                         ids=["first", "interrupted word before", "last of the table", "first after the wake",
                              "interrupted word after", "word written in sleep", "last"])
def test_interrupted_sleep_judges_all_but_the_interrupted_word(number, counted):
    bench = stimulus.benches()["interrupted_sleep"]
    columns = interrupted_table(upsets=interrupted_upset(number, bench))
    assert measure.interrupted_sleep(columns, bench, SUPPLY)["bit_errors"] == counted


def test_interrupted_sleep_write_in_sleep_that_lands():
    bench = stimulus.benches()["interrupted_sleep"]
    word = stimulus.INTERRUPTED_WORD + 1
    held, written = stimulus.unique(word), stimulus.unique(word) ^ 0xFFFF
    upsets = [(WORDS + word, bit, SUPPLY * expected_bit(written, bit)) for bit in range(BITS)]
    assert stimulus.expected_reads(bench.cycles, bench.array)[upsets[0][0]][1] == held
    assert measure.interrupted_sleep(interrupted_table(upsets=upsets), bench, SUPPLY)["bit_errors"] == BITS


def test_interrupted_sleep_missing_rail_or_read():
    bench = stimulus.benches()["interrupted_sleep"]
    for name in ("v(xdut.vddp)", "v(dout3)"):
        columns = interrupted_table()
        del columns[name]
        with pytest.raises(MeasureError):
            measure.interrupted_sleep(columns, bench, SUPPLY)
    clipped = interrupted_table(end_ns=bench.edge(len(bench.cycles)) - 2.0)
    with pytest.raises(MeasureError):
        measure.interrupted_sleep(clipped, bench, SUPPLY)


# access


# access: reads of words 5, 10, 10 again, 5 and 10; the repeated read moves no bit

REPEATED = 2


@pytest.mark.parametrize("dout_delays, worst", [
    ([7.5, 5.9, 0.0, 5.4, 5.6], 1),
    ([7.5, 5.6, 0.0, 5.4, 5.9], 4),
], ids=["worst first", "worst last"])
def test_access_worst_read(dout_delays, worst):
    bench = stimulus.benches()["access"]
    figures = measure.access(access_table(dout_delays), bench, SLOW_SUPPLY)
    assert figures["access_ns"] == pytest.approx(dout_delays[worst] + 0.25, abs=1e-6)
    assert figures["dout_edges_max"] == 1
    for name, value in access_path(worst).items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_access_sequence_repeats_word_10():
    bench = stimulus.benches()["access"]
    reads = stimulus.expected_reads(bench.cycles, bench.array)
    assert [word for _, word in reads] == [0x0000, 0xFFFF, 0xFFFF, 0x0000, 0xFFFF]
    assert reads[REPEATED][0] == reads[REPEATED - 1][0] + 1


def test_access_takes_the_last_crossing():
    bench = stimulus.benches()["access"]
    figures = measure.access(access_table([7.5, 5.4, 0.0, 5.3, 5.5], bounce=4), bench, SLOW_SUPPLY)
    assert figures["access_ns"] == pytest.approx(5.5 + 0.4, abs=1e-6)
    assert figures["dout_edges_max"] == 3
    assert figures["t_sout_ns"] == pytest.approx(access_path(4)["t_sout_ns"], abs=1e-6)


@pytest.mark.parametrize("bit", [0, 15])
def test_access_pulse_on_a_repeated_read_counts_two(bit):
    bench = stimulus.benches()["access"]
    # dout drops as the output latch opens and comes back at sout, as with sae tapped from the clock
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], pulse=(REPEATED, bit, 0.3, 1.41))
    figures = measure.access(columns, bench, SLOW_SUPPLY)
    assert figures["dout_edges_max"] == 2
    assert figures["access_ns"] == pytest.approx(5.5 + 0.25, abs=1e-6)


def test_access_late_pulse_sets_the_access_time():
    bench = stimulus.benches()["access"]
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], pulse=(REPEATED, 4, 0.3, 6.5))
    figures = measure.access(columns, bench, SLOW_SUPPLY)
    assert figures["access_ns"] == pytest.approx(6.5, abs=1e-6)
    assert figures["dout_edges_max"] == 2
    for name, value in access_path(REPEATED).items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_access_repeated_bit_left_at_the_wrong_level():
    bench = stimulus.benches()["access"]
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], pulse=(REPEATED, 4, 0.3, None))
    with pytest.raises(MeasureError):
        measure.access(columns, bench, SLOW_SUPPLY)


@pytest.mark.parametrize("read", [1, 3, 4])
def test_access_bit_that_never_moves(read):
    bench = stimulus.benches()["access"]
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], stuck=(read, 12))
    with pytest.raises(MeasureError):
        measure.access(columns, bench, SLOW_SUPPLY)


def test_access_worst_read_without_discharge():
    bench = stimulus.benches()["access"]
    figures = measure.access(access_table([7.5, 5.4, 0.0, 5.9, 5.5]), bench, SLOW_SUPPLY)
    assert figures["access_ns"] == pytest.approx(5.9 + 0.25, abs=1e-6)
    # the path crossings come from the slowest read that discharges
    assert figures["t_rwl_ns"] == pytest.approx(access_path(4)["t_rwl_ns"], abs=1e-6)


def test_access_missing_dout():
    bench = stimulus.benches()["access"]
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5])
    del columns["v(dout7)"]
    with pytest.raises(MeasureError):
        measure.access(columns, bench, SLOW_SUPPLY)


def test_access_whole_deck_reads_the_same_sequence():
    benches = stimulus.benches()
    assert benches["access_whole"].cycles == benches["access"].cycles
    assert benches["access_whole"].top == stimulus.WHOLE_TOP
    assert benches["access"].top == stimulus.PATH_TOP


def test_access_writes_flip_the_array():
    bench = stimulus.benches()["access"]
    writes = {cycle.addr: cycle.data for cycle in bench.cycles if cycle.op == "write"}
    assert writes == {stimulus.ZERO_WORD: 0x0000, stimulus.ONES_WORD: 0xFFFF}
    for word, data in writes.items():
        assert bench.array[word] == data ^ 0xFFFF


# trip_level

def test_trip_level():
    signals = trip_signals(SLOW_SUPPLY)
    assert measure.trip_level(table(signals, 185.0), SLOW_SUPPLY) == pytest.approx(TRIP, abs=1e-9)


@pytest.mark.parametrize("sout", [
    [(0.0, 0.0)],
    steps([(50.0, SLOW_SUPPLY), (60.0, 0.0), (100.0, SLOW_SUPPLY)], 0.0),
], ids=["never rises", "rises twice"])
def test_trip_level_needs_one_rise(sout):
    signals = {"v(trip_rbl)": trip_signals(SLOW_SUPPLY)["v(trip_rbl)"], "v(trip_sout)": sout}
    with pytest.raises(MeasureError):
        measure.trip_level(table(signals, 185.0), SLOW_SUPPLY)


# energy, standby

def test_energy_sequence():
    bench = stimulus.benches()["energy"]
    assert [(c.op, c.addr) for c in bench.cycles] == [("read", 5), ("read", 10), ("read", 5), ("read", 10),
                                                       ("read", 10), ("read", 10)]
    assert bench.array[stimulus.ZERO_WORD] == 0x0000 and bench.array[stimulus.ONES_WORD] == 0xFFFF
    # every address bit toggles between the two words
    assert stimulus.ZERO_WORD ^ stimulus.ONES_WORD == 0xF
    assert bench.top == stimulus.PATH_TOP


CURRENTS = [5e-3, 60e-6, 30e-6, 70e-6, 50e-6, 90e-6]


@pytest.mark.parametrize("currents", [CURRENTS, [5e-3, 70e-6, 30e-6, 60e-6, 50e-6, 90e-6]],
                         ids=["worst last", "worst first"])
def test_energy_worst_read_and_repeated_read(currents):
    bench = stimulus.benches()["energy"]
    figures = measure.energy(energy_table(currents, 2e-6), bench, SUPPLY, 1.0)
    # (1.8 V x 70 uA + 1.0 V x 2 uA) x 26.04 ns; the first cycle, the word-5 reads and the last read do not count
    assert figures["read_energy_pj"] == pytest.approx(read_energy(70e-6, 2e-6), rel=1e-9)
    assert figures["read_energy_pj"] == pytest.approx(3.33312, rel=1e-9)
    assert figures["read_energy_repeat_pj"] == pytest.approx(read_energy(50e-6, 2e-6), rel=1e-9)


def test_energy_repeated_read_costs_more():
    bench = stimulus.benches()["energy"]
    figures = measure.energy(energy_table([0.0, 40e-6, 90e-6, 45e-6, 80e-6, 0.0], 0.0), bench, SUPPLY, 1.0)
    assert figures["read_energy_pj"] == pytest.approx(read_energy(45e-6, 0.0), rel=1e-9)
    assert figures["read_energy_repeat_pj"] == pytest.approx(read_energy(80e-6, 0.0), rel=1e-9)


def test_energy_missing_current():
    bench = stimulus.benches()["energy"]
    columns = energy_table(CURRENTS, 2e-6)
    del columns["v(q_vret)"]
    with pytest.raises(MeasureError):
        measure.energy(columns, bench, SUPPLY, 1.0)


def test_energy_run_cut_short():
    bench = stimulus.benches()["energy"]
    columns = energy_table(CURRENTS, 2e-6)
    cut = sum(t < bench.edge(5) * 1e-9 for t in columns["time"])
    columns = {name: values[:cut] for name, values in columns.items()}
    with pytest.raises(MeasureError):
        measure.energy(columns, bench, SUPPLY, 1.0)


@pytest.mark.parametrize("words", [(5, 10, 5, 10, 10), (10, 10, 10, 5, 10, 5), (5, 10, 10, 5, 10, 10)],
                         ids=["repeated read last", "no read after word 5", "no read between two"])
def test_energy_sequence_without_both_reads(words):
    bench = stimulus.benches()["energy"]
    reads = [stimulus.Cycle("read", word) for word in words]
    short = stimulus.Bench("energy", reads, bench.array, bench.start_ns, bench.stop_ns)
    if words == (10, 10, 10, 5, 10, 5):
        short.cycles[4] = stimulus.Cycle("idle")
    columns = energy_table(CURRENTS, 2e-6)
    with pytest.raises(MeasureError):
        measure.energy(columns, short, SUPPLY, 1.0)


def test_standby_over_whole_periods():
    bench = stimulus.benches()["standby"]
    expected = 30.0 + 20.0 + STANDBY_SPIKE_C / (PERIOD * 1e-9) * 1e9
    assert measure.standby(standby_table(), SUPPLY, bench.stop_ns) == pytest.approx(expected, rel=1e-9)


def test_standby_window_takes_the_last_200_ns():
    # the same window 500 ns earlier takes in the 1 mA event
    assert measure.standby(standby_table(), SUPPLY, 600.0) > 500.0


def test_standby_needs_two_edges():
    bench = stimulus.benches()["standby"]
    with pytest.raises(MeasureError):
        measure.standby(standby_table(clock_until=780.0), SUPPLY, bench.stop_ns)


def test_standby_window_after_the_run():
    bench = stimulus.benches()["standby"]
    with pytest.raises(MeasureError):
        measure.standby(standby_table(), SUPPLY, bench.stop_ns + 10.0)


# wake

def test_wake():
    figures = measure.wake(wake_table(), stimulus.benches()["wake"], SUPPLY)
    assert set(figures) == {"wake_ns", "wl_wake_max_v"}
    assert figures["wake_ns"] == pytest.approx(10.0 + 0.95 * 40.0 - 5.0, abs=1e-6)
    assert figures["wl_wake_max_v"] == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("glitches", [((30.0, "wwl3", 0.15), (40.0, "rwl7", 0.12)),
                                      ((30.0, "wwl3", 0.12), (40.0, "rwl7", 0.15)),
                                      ((6.0, "rwl15", 0.15), (70.0, "wwl0", 0.12))],
                         ids=["write wordline first", "read wordline last", "window ends"])
def test_wake_highest_wordline(glitches):
    figures = measure.wake(wake_table(glitches), stimulus.benches()["wake"], SUPPLY)
    assert figures["wl_wake_max_v"] == pytest.approx(0.15, abs=1e-9)


def test_wake_vddp_short_of_good():
    with pytest.raises(MeasureError):
        measure.wake(wake_table(vddp_top=0.9 * SUPPLY), stimulus.benches()["wake"], SUPPLY)


def test_wake_without_sleep_fall():
    with pytest.raises(MeasureError):
        measure.wake(wake_table(sleep_falls=False), stimulus.benches()["wake"], SUPPLY)


def test_wake_missing_wordline():
    columns = wake_table()
    del columns["v(xdut.wwl15)"]
    with pytest.raises(MeasureError):
        measure.wake(columns, stimulus.benches()["wake"], SUPPLY)


def test_wake_run_ending_before_the_first_access():
    bench = stimulus.benches()["wake"]
    with pytest.raises(MeasureError):
        measure.wake(wake_table(end_ns=bench.edge(0) - 1.0), bench, SUPPLY)


def test_wake_deck_timeline():
    bench = stimulus.benches()["wake"]
    (rise, fall), = bench.sleep_ns
    assert rise < 0 and fall == SLEEP_FALL_NS
    assert fall < bench.hold_clock_high[1] < bench.edge(0) < bench.stop_ns <= bench.edge(0) + 2.0
    # every input asserted through the wake, the en and we latches set
    assert bench.hostile_until_ns > bench.hold_clock_high[1]
    points = stimulus.pin_points(bench)
    assert points["en"][0] == (0.0, 1) and points["we"][0] == (0.0, 1)
    assert bench.top == stimulus.PATH_TOP


# timing margins of the access deck

@pytest.mark.parametrize("wl_margins, rbl_ends, sense", [
    ([0.5, 0.9, 0.8, 1.0, 0.85, 0.7, 0.95], {3: 2.3, 6: 1.9}, 4.61 - (2.3 + 0.4)),
    ([0.95, 0.9, 0.8, 1.0, 0.85, 0.7, 0.5], {3: 1.9, 6: 2.3}, 4.64 - (2.3 + 0.4)),
], ids=["worst first", "worst last"])
def test_timing_worst_cycle(wl_margins, rbl_ends, sense):
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], wl_margins=wl_margins, rbl_ends=rbl_ends, supply=SUPPLY)
    figures = measure.timing(columns, stimulus.benches()["access"], SUPPLY)
    assert figures["wl_off_margin_ns"] == pytest.approx(0.5, abs=1e-6)
    # sae less the slowest sout of the read, bit 9, 0.4 ns after its trip
    assert figures["sense_margin_ns"] == pytest.approx(sense, abs=1e-6)


def test_timing_negative_margins():
    wl_margins = [0.5, 0.9, -0.2, 1.0, 0.85, 0.7, 0.95]
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], wl_margins=wl_margins, rbl_ends={3: 4.5, 6: 1.9},
                           supply=SUPPLY)
    figures = measure.timing(columns, stimulus.benches()["access"], SUPPLY)
    assert figures["wl_off_margin_ns"] == pytest.approx(-0.2, abs=1e-6)
    # the slowest sout at 4.9 ns, after sae at 4.61 ns
    assert figures["sense_margin_ns"] == pytest.approx(4.61 - 4.9, abs=1e-6)


def test_timing_without_discharge():
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], rbl_ends={}, supply=SUPPLY)
    with pytest.raises(MeasureError):
        measure.timing(columns, stimulus.benches()["access"], SUPPLY)


def test_timing_missing_clkd():
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], supply=SUPPLY)
    columns["v(xdut.xctl.clkd)"] = [SUPPLY] * len(columns["time"])
    with pytest.raises(MeasureError):
        measure.timing(columns, stimulus.benches()["access"], SUPPLY)


def test_timing_wordline_off_at_vddp():
    wl_margins = [0.5, 0.9, 0.8, 1.0, 0.85, 0.7, 0.95]
    columns = access_table([7.5, 5.4, 0.0, 5.3, 5.5], wl_margins=wl_margins, supply=SUPPLY, vddp=1.5)
    figures = measure.timing(columns, stimulus.benches()["access"], SUPPLY)
    assert figures["wl_off_margin_ns"] == pytest.approx(0.5, abs=1e-6)


# butterfly_snm

def test_snm_ideal_inverters():
    forced_q, qb_response = inverter(0.475, 0.95)
    forced_qb, q_response = inverter(0.475, 0.95)
    snm = measure.butterfly_snm(forced_q, qb_response, forced_qb, q_response)
    assert snm == pytest.approx(0.475, abs=1e-9)


@pytest.mark.parametrize("q_threshold, qb_threshold", [(0.7, 0.9), (1.1, 0.9), (0.9, 0.7), (0.9, 1.1)])
def test_snm_smaller_lobe(q_threshold, qb_threshold):
    forced_q, qb_response = inverter(q_threshold, SUPPLY)
    forced_qb, q_response = inverter(qb_threshold, SUPPLY)
    snm = measure.butterfly_snm(forced_q, qb_response, forced_qb, q_response)
    assert snm == pytest.approx(0.7, abs=1e-9)


def test_snm_square_lobe_off_the_grid():
    forced_q, qb_response = inverter(0.8, SUPPLY)
    forced_qb, q_response = inverter(1.0, SUPPLY)
    # both lobes are squares, so the largest one touches at a single point the
    # function's 2000-step walk along the diagonal need not land on
    snm = measure.butterfly_snm(forced_q, qb_response, forced_qb, q_response)
    assert snm == pytest.approx(0.8, abs=2e-3)


def test_snm_sweep_direction():
    forced_q, qb_response = inverter(0.7, SUPPLY)
    forced_qb, q_response = inverter(0.9, SUPPLY)
    snm = measure.butterfly_snm(forced_q[::-1], qb_response[::-1], forced_qb, q_response)
    assert snm == pytest.approx(0.7, abs=1e-9)


def test_snm_curves_apart():
    with pytest.raises(MeasureError):
        measure.butterfly_snm([0.0, 0.1], [SUPPLY, SUPPLY], [0.0, 0.1], [SUPPLY, SUPPLY])


# write_time

@pytest.mark.parametrize("write_times", [(1.2, 2.0), (2.0, 1.2)], ids=["worst last", "worst first"])
def test_write_time_worst_write(write_times):
    assert measure.write_time(write_table(write_times), SLOW_SUPPLY) == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("flip", [(False, True), (True, False)], ids=["first", "second"])
def test_write_time_cell_not_flipped(flip):
    with pytest.raises(MeasureError):
        measure.write_time(write_table((1.2, 2.0), flip=flip), SLOW_SUPPLY)


def test_write_time_wordline_never_rises():
    columns = write_table((1.2, 2.0))
    columns["v(wwl0)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError):
        measure.write_time(columns, SLOW_SUPPLY)


def test_write_time_needs_three_columns():
    columns = write_table((1.2, 2.0))
    columns["v(x1.xcell1.q)"] = columns["v(x1.xcell0.q)"]
    with pytest.raises(MeasureError):
        measure.write_time(columns, SLOW_SUPPLY)


# rbl_margin

@pytest.mark.parametrize("dips", [[(8.0, 1.3), (20.0, 1.2)], [(8.0, 1.2), (20.0, 1.3)]],
                         ids=["lowest last", "lowest first"])
@pytest.mark.parametrize("descending", [False, True], ids=["rising sweep", "falling sweep"])
def test_rbl_margin_lowest_point(dips, descending):
    margin = measure.rbl_margin(hold_table(dips), trip_sweep(descending=descending), 1.98)
    assert margin == pytest.approx((1.2 - 0.65) * 1e3, abs=1e-6)


def test_rbl_margin_below_trip():
    margin = measure.rbl_margin(hold_table([(12.0, 0.5)]), trip_sweep(), 1.98)
    assert margin == pytest.approx(-150.0, abs=1e-6)


def test_rbl_margin_sense_crossing_twice():
    with pytest.raises(MeasureError):
        measure.rbl_margin(hold_table([(8.0, 1.3)]), trip_sweep(extra_crossing=True), 1.98)


def test_rbl_margin_no_whole_pulse():
    with pytest.raises(MeasureError):
        measure.rbl_margin(hold_table([(8.0, 1.3)], rwl_fall=None), trip_sweep(), 1.98)


def test_rbl_margin_needs_three_columns():
    hold = hold_table([(8.0, 1.3)])
    del hold["v(sout)"]
    with pytest.raises(MeasureError):
        measure.rbl_margin(hold, trip_sweep(), 1.98)


# figures and the command line

def snm_tables():
    forced, response = inverter(0.475, 0.95)
    return {"snm_q.txt": {"v-sweep": forced, "v(x1.qb)": response},
            "snm_qb.txt": {"v-sweep": forced, "v(x1.q)": response}}


def write_files(folder, tables):
    for name, columns in tables.items():
        write_wrdata(folder / name, columns)


# bench: supply, data files, figures
FIGURE_CASES = {
    "macro": (SUPPLY, lambda: {"macro.txt": macro_table([(20, 2, SUPPLY / 2)])},
              {"bit_errors": 1, "wake_errors": 0, "retention_errors": 0,
               "sleep_end_vdda_v": 1.003, "sleep_end_vddp_v": 0.9 * SUPPLY}),
    "interrupted_sleep": (SUPPLY, lambda: {"interrupted_sleep.txt": interrupted_table(
        upsets=interrupted_upset(3, stimulus.benches()["interrupted_sleep"]))},
        {"bit_errors": 1, "judged_words": 31, "wake_vddp_v": WAKE_VDDP}),
    "interrupted_sleep_half": (SUPPLY, lambda: {"interrupted_sleep_half.txt": interrupted_table(
        "interrupted_sleep_half")}, {"bit_errors": 0, "judged_words": 31, "wake_vddp_v": WAKE_VDDP}),
    "access": (SLOW_SUPPLY, lambda: {"access.txt": access_table([7.5, 5.6, 0.0, 5.4, 5.9])},
               {"access_ns": 6.15, "dout_edges_max": 1, **access_path(4),
                "wl_off_margin_ns": 0.9, "sense_margin_ns": 1.9, "sense_trip_v": TRIP}),
    "access_whole": (SLOW_SUPPLY, lambda: {"access_whole.txt": access_table([7.5, 5.9, 0.0, 5.4, 5.6])},
                     {"access_ns": 6.15, "dout_edges_max": 1, **access_path(1),
                      "wl_off_margin_ns": 0.9, "sense_margin_ns": 1.9, "sense_trip_v": TRIP}),
    "energy": (SUPPLY, lambda: {"energy.txt": energy_table(CURRENTS, 2e-6)},
               {"read_energy_pj": 3.33312, "read_energy_repeat_pj": 2.39568}),
    "standby": (SUPPLY, lambda: {"standby.txt": standby_table()},
                {"standby_na": 50.0 + STANDBY_SPIKE_C / (PERIOD * 1e-9) * 1e9}),
    "wake": (SUPPLY, lambda: {"wake.txt": wake_table()}, {"wake_ns": 43.0, "wl_wake_max_v": 0.15}),
    "snm": (0.95, snm_tables, {"hold_snm_mv": 475.0}),
    "write": (SLOW_SUPPLY, lambda: {"write.txt": write_table((1.2, 2.0))}, {"write_ns": 2.0}),
    "rbl_hold": (1.98, lambda: {"rbl_hold.txt": hold_table([(8.0, 1.2)]), "rbl_trip.txt": trip_sweep()},
                 {"rbl_margin_mv": 550.0}),
}


@pytest.mark.parametrize("bench", list(FIGURE_CASES))
def test_figures_from_files(tmp_path, monkeypatch, bench):
    supply, tables, expected = FIGURE_CASES[bench]
    write_files(tmp_path, tables())
    monkeypatch.setenv("SIGNOFF_VDD", str(supply))
    monkeypatch.setenv("SIGNOFF_VRET", "1.0")
    figures = measure.figures(bench, tmp_path)
    assert set(figures) == set(expected)
    for name, value in expected.items():
        # files carry eight significant digits, as ngspice writes them with numdgt=7
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-4), name


@pytest.mark.parametrize("bench, tables", [
    ("energy", lambda: {"energy.txt": energy_table(CURRENTS, 2e-6)}),
    ("macro", lambda: {"macro.txt": macro_table()})])
def test_figures_need_retention_supply(tmp_path, monkeypatch, bench, tables):
    write_files(tmp_path, tables())
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.delenv("SIGNOFF_VRET", raising=False)
    with pytest.raises(MeasureError):
        measure.figures(bench, tmp_path)


def test_figures_macro_judged_against_its_own_vret(tmp_path, monkeypatch):
    write_files(tmp_path, {"macro.txt": macro_table()})
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VRET", "1.05")
    with pytest.raises(MeasureError):
        measure.figures("macro", tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_files(tmp_path, {"write.txt": write_table((1.25, 0.5))})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SLOW_SUPPLY))
    measure.main(["measure.py", "write"])
    assert capsys.readouterr().out == "write_ns = 1.25\n"


@pytest.mark.parametrize("environment, argv", [
    ({"SIGNOFF_VDD": "0.95"}, ["measure.py", "snm"]),
    ({"SIGNOFF_DIR": "{folder}"}, ["measure.py", "snm"]),
    ({"SIGNOFF_DIR": "", "SIGNOFF_VDD": "0.95"}, ["measure.py", "snm"]),
    ({"SIGNOFF_DIR": "{folder}", "SIGNOFF_VDD": "0.95 V"}, ["measure.py", "snm"]),
    ({"SIGNOFF_DIR": "{folder}", "SIGNOFF_VDD": "0.95"}, ["measure.py", "energy"]),
    ({"SIGNOFF_DIR": "{folder}", "SIGNOFF_VDD": "0.95"}, ["measure.py", "write"]),
    ({"SIGNOFF_DIR": "{folder}", "SIGNOFF_VDD": "0.95"}, ["measure.py", "bogus"]),
    ({"SIGNOFF_DIR": "{folder}", "SIGNOFF_VDD": "0.95"}, ["measure.py"]),
], ids=["no SIGNOFF_DIR", "no SIGNOFF_VDD", "empty SIGNOFF_DIR", "SIGNOFF_VDD not a number",
        "missing file", "garbled file", "unknown bench", "no bench"])
def test_main_fails(tmp_path, monkeypatch, capsys, environment, argv):
    write_files(tmp_path, snm_tables())
    (tmp_path / "write.txt").write_text("time v(wwl0) v(x1.xcell0.q) v(x1.xcell0.qb)\n"
                                        "0 0 0 0.95\n1e-9 0.95 0,5 0.95\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value.format(folder=tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(argv)
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def run_script(bench, environment):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), bench],
                          env={**clean, **environment}, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    write_files(tmp_path, snm_tables())
    result = run_script("snm", {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.95"})
    assert result.returncode == 0, result.stderr
    assert result.stdout == "hold_snm_mv = 475\n"


def test_command_line_without_folder(tmp_path):
    write_files(tmp_path, snm_tables())
    result = run_script("snm", {"SIGNOFF_VDD": "0.95"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
