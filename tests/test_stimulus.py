import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

WORDS = stimulus.WORDS


# macro: a wake, the starting words, checkerboard and its inverse, a short sleep, a wake with clk low

def test_macro_sequence():
    bench = stimulus.benches()["macro"]
    ops = [(cycle.op, cycle.addr) for cycle in bench.cycles]
    reads = [("read", w) for w in range(WORDS)]
    writes = [("write", w) for w in range(WORDS)]
    word = stimulus.IGNORED_WORD
    cleared = [("read", word), ("write", word), ("read", word)]
    asleep = [("idle", 0)] * (2 + stimulus.SLEEP_CYCLES)
    assert ops == reads + writes + reads + writes + cleared + asleep + [("write", word)] + reads
    data = [cycle.data for cycle in bench.cycles if cycle.op == "write"]
    assert data[:WORDS] == [0x5555, 0xAAAA] * (WORDS // 2)
    assert data[WORDS:2 * WORDS] == [0xAAAA, 0x5555] * (WORDS // 2)
    assert data[2 * WORDS:] == [0x0000, 0xFFFF]
    assert [cycle.ignored for cycle in bench.cycles].count(True) == 1
    assert bench.cycles[min(bench.groups["retention"]) - 1].ignored


def test_macro_starting_words_expose_a_wrong_row():
    start = stimulus.benches()["macro"].array
    assert start[0] == 0x93F0 and start[15] == 0x2E0F
    # a read of the wrong row returns another row's word
    assert len(set(start)) == WORDS
    # a write that lands on the wrong row leaves a starting word where a checkerboard word is read
    for word, value in enumerate(start):
        assert value not in (stimulus.checkerboard(word), stimulus.checkerboard(word, inverse=True))


def test_macro_reads_and_writes_every_word_late():
    bench = stimulus.benches()["macro"]
    late_writes = {c.addr for c in bench.cycles if c.late and c.op == "write"}
    late_reads = {c.addr for c in bench.cycles[WORDS:] if c.late and c.op == "read"}
    assert late_writes == late_reads == set(range(WORDS))


def test_macro_expected_reads():
    bench = stimulus.benches()["macro"]
    reads = stimulus.expected_reads(bench.cycles, bench.array)
    assert len(reads) == 3 * WORDS + 2
    assert reads[0] == (0, 0x93F0)
    assert reads[WORDS] == (2 * WORDS, 0x5555)
    # word 3 read back as the inverse, then cleared, so dout is low as sleep rises
    assert reads[2 * WORDS:2 * WORDS + 2] == [(4 * WORDS, 0x5555), (4 * WORDS + 2, 0x0000)]
    # and the ignored write of ones leaves it cleared
    assert reads[-WORDS + 3] == (len(bench.cycles) - WORDS + 3, 0x0000)
    assert reads[-1] == (len(bench.cycles) - 1, 0x5555)


def test_ignored_write_leaves_the_array():
    cycles = [stimulus.Cycle("write", 2, 0x1234, ignored=True), stimulus.Cycle("read", 2),
              stimulus.Cycle("write", 2, 0x4321), stimulus.Cycle("read", 2)]
    assert stimulus.expected_reads(cycles, [0xBEEF] * WORDS) == [(1, 0xBEEF), (3, 0x4321)]
    # at the pins it is a write like any other
    bench = stimulus.Bench("pins", cycles, [0] * WORDS, 30.0, stop_ns=140.0)
    points = stimulus.pin_points(bench)
    assert points["en"][1] == (30.0 - stimulus.PERIOD_NS + stimulus.HOLD_NS, 1)
    assert points["we"][1] == (30.0 - stimulus.PERIOD_NS + stimulus.HOLD_NS, 1)


def high_phases(bench):
    """(rise, high time) of every clock cycle from the clock's pwl levels."""
    levels = stimulus.clock_points(bench)
    return [(time, levels[k + 1][0] - time) for k, (time, level) in enumerate(levels[:-1]) if level == 1]


def test_clock_gives_each_cycle_its_duty():
    bench = stimulus.benches()["macro"]
    phases = dict((round(rise, 6), high) for rise, high in high_phases(bench))
    for k, cycle in enumerate(bench.cycles):
        assert phases[round(bench.edge(k), 6)] == pytest.approx(cycle.duty * stimulus.PERIOD_NS, abs=1e-9)
    assert {cycle.duty for cycle in bench.cycles} == {0.4, 0.6}
    # the held-high wake, and the half period past the last cycle
    assert high_phases(bench)[0] == (0.0, stimulus.MACRO_CLOCK_HIGH_TO_NS)
    assert high_phases(bench)[-1][1] == pytest.approx(stimulus.PERIOD_NS / 2)
    # the pwl text keeps them to the picosecond: 10.416 and 15.624 ns
    text = stimulus.pwl(stimulus.clock_points(bench))
    assert f"{bench.edge(0) + 10.416:.3f}n {{1*vdd}}" in text
    assert f"{bench.edge(2) + 15.624:.3f}n {{1*vdd}}" in text


def test_clock_at_half_duty_is_unchanged():
    bench = stimulus.benches()["energy"]
    assert all(high == pytest.approx(stimulus.PERIOD_NS / 2) for _, high in high_phases(bench))
    rises = [rise for rise, _ in high_phases(bench)]
    assert rises[0] == pytest.approx(2.0)
    assert all(b - a == pytest.approx(stimulus.PERIOD_NS) for a, b in zip(rises, rises[1:]))


def test_macro_duty_meets_every_late_cycle():
    bench = stimulus.benches()["macro"]
    cycles = bench.cycles
    # a late cycle after a 60 % cycle has a 10.4 ns low phase ahead of its 3 ns setup
    seen = {(cycle.op, cycle.duty, cycles[k - 1].duty) for k, cycle in enumerate(cycles)
            if k and cycle.late}
    assert seen == {(op, own, before) for op in ("read", "write") for own in (0.4, 0.6) for before in (0.4, 0.6)}


def test_macro_timeline():
    bench = stimulus.benches()["macro"]
    wake, retention = bench.groups["wake"], bench.groups["retention"]
    assert [bench.cycles[k].op for k in wake] == ["read"] * WORDS
    assert [bench.cycles[k].op for k in retention] == ["read"] * WORDS
    (_, first_fall), (rise, fall) = bench.sleep_ns
    # asleep from time 0, awake with clk held high, every input asserted up to the first read's setup
    assert bench.asleep_at_start()
    assert first_fall < bench.hold_clock_high[1] < bench.edge(0)
    assert bench.hostile_until_ns == pytest.approx(bench.edge(0) - stimulus.SETUP_NS)
    # en low from the cycle before sleep rises
    enabled = [k for k, cycle in enumerate(bench.cycles) if cycle.op != "idle"]
    last = max(k for k in enabled if bench.edge(k) < rise)
    assert bench.edge(last + 1) < rise - stimulus.PERIOD_NS
    # the wake falls with clk low, and the first edge after it carries the ignored write
    ignored = min(retention) - 1
    assert bench.cycles[ignored].ignored
    previous = bench.edge(ignored - 1) + bench.cycles[ignored - 1].duty * stimulus.PERIOD_NS
    assert previous + 1.0 < fall < bench.edge(ignored) - 5.0
    assert bench.edge(ignored - 1) < fall
    assert fall - rise == pytest.approx((stimulus.SLEEP_CYCLES + 1) * stimulus.PERIOD_NS - 1.0
                                        - stimulus.CLOCK_LOW_WAKE_NS)
    assert bench.stop_ns > bench.edge(len(bench.cycles))


def test_macro_deck_starts_asleep():
    deck = stimulus.deck(stimulus.benches()["macro"])
    assert ".ic v(xdut.vddp)=0" in deck
    assert ".ic v(xdut.xio.xlen.s)=0 v(xdut.xio.xlwe.s)=0" in deck
    assert "v(xdut.xcol0.xcell0_q)=0 v(xdut.xcol0.xcell0_qb)={vret}" in deck
    assert "save v(clk) " in deck and "v(xdut.vdda) v(xdut.vddp)" in deck


# step pacing

def test_pacing_times_known_answer():
    assert stimulus.pacing_times([(4.5, 6.0, 0.5)]) == [4.5, 5.0, 5.5, 6.0]
    # overlapping windows share their corners, a window is cut at its last whole grid step
    assert stimulus.pacing_times([(1.0, 1.3, 0.1), (1.2, 1.75, 0.25)]) == [1.0, 1.1, 1.2, 1.3, 1.45, 1.7]


def test_pacing_source_has_every_corner():
    lines = stimulus.pacing([(4.5, 6.0, 0.5)])
    text = " ".join(line.lstrip("+") for line in lines if not line.startswith("*"))
    assert text.startswith("vpace pace 0 pwl(0 0 ")
    assert text.endswith(")")
    assert re.findall(r"([0-9.]+)n 0", text) == ["4.500", "5.000", "5.500", "6.000"]


def test_access_deck_is_paced_after_every_edge():
    bench = stimulus.benches()["access"]
    assert len(bench.paced) == len(bench.cycles)
    for k, (start, stop, grid) in enumerate(bench.paced):
        assert start < bench.edge(k) and stop == pytest.approx(bench.edge(k) + 1.0)
        assert grid == pytest.approx(bench.max_step_ns)
    deck = stimulus.deck(bench)
    body = deck.split("vpace pace 0 pwl(", 1)[1].split(")")[0]
    corners = [float(t) for t in re.findall(r"([0-9.]+)n 0", body)]
    assert len(corners) == 23 * len(bench.cycles)
    gaps = [b - a for a, b in zip(corners, corners[1:])]
    assert min(gaps) == pytest.approx(0.05) and max(gaps) == pytest.approx(stimulus.PERIOD_NS - 1.1)


def test_unpaced_deck_has_no_pacing_source():
    assert "vpace" not in stimulus.deck(stimulus.benches()["macro"])


# macro's settings, and the interrupted sleep that holds them to another stimulus

def test_macro_integrates_at_the_default_tolerances():
    deck = stimulus.deck(stimulus.benches()["macro"])
    assert ".option method=gear\n" in deck
    assert "trtol" not in deck and "reltol" not in deck
    assert "tran 0.5n " in deck


def level_at(steps, time):
    return [level for at, level in steps if at <= time][-1]


def interrupted():
    bench = stimulus.benches()["interrupted_sleep"]
    rise, fall = bench.sleep_ns[0]
    index = max(k for k in range(len(bench.cycles)) if bench.edge(k) < rise)
    return bench, index, rise, fall


def test_interrupted_sleep_sequence():
    bench, index, _, _ = interrupted()
    word = stimulus.INTERRUPTED_WORD
    ops = [(cycle.op, cycle.addr) for cycle in bench.cycles]
    reads = [("read", w) for w in range(WORDS)]
    burst = [("write", w) for w in (word - 2, word - 1, word)]
    asleep = [("idle", 0)] * stimulus.INTERRUPTED_SLEEP_CYCLES
    assert ops == ([("write", w) for w in range(WORDS)] + reads + burst + [("write", word + 1)] + asleep
                   + [("idle", 0)] + reads)
    assert bench.cycles[index] == stimulus.Cycle("write", word, 0x7F96)
    assert stimulus.unique(word) == 0x8069
    assert bench.cycles[index + 1].ignored
    assert [cycle.ignored for cycle in bench.cycles].count(True) == 1
    assert [cycle.data for cycle in bench.cycles[:WORDS]] == [stimulus.unique(w) for w in range(WORDS)]
    # every word is written over a different one
    assert all(stimulus.unique(w) != value for w, value in enumerate(bench.array))


def test_interrupted_sleep_timeline():
    bench, index, rise, fall = interrupted()
    assert rise == pytest.approx(bench.edge(index) + 2.0)
    # en is high at the interrupted edge and at the edge in sleep, low from then on
    en = stimulus.pin_points(bench)["en"]
    assert level_at(en, bench.edge(index)) == level_at(en, bench.edge(index + 1)) == 1
    assert level_at(en, bench.edge(index + 2)) == 0
    assert level_at(en, fall) == 0
    # an edge in sleep with en high, 12 idle cycles asleep, and the wake with clk low before an idle edge
    asleep = [k for k in range(len(bench.cycles)) if rise < bench.edge(k) < fall]
    assert asleep == list(range(index + 1, index + 2 + stimulus.INTERRUPTED_SLEEP_CYCLES))
    wake = asleep[-1] + 1
    assert bench.edge(wake) - fall == pytest.approx(stimulus.CLOCK_LOW_WAKE_NS)
    assert level_at(stimulus.clock_points(bench), fall) == 0
    assert bench.cycles[wake].op == "idle"
    assert not bench.asleep_at_start() and not bench.hostile_until_ns
    assert bench.stop_ns > bench.edge(len(bench.cycles))


def test_interrupted_word_is_not_judged_after_the_interruption():
    bench, index, _, _ = interrupted()
    judged = bench.groups["judged"]
    reads = [k for k, cycle in enumerate(bench.cycles) if cycle.op == "read"]
    assert len(reads) == 2 * WORDS and len(judged) == 2 * WORDS - 1
    (skipped,) = set(reads) - set(judged)
    assert skipped > index and bench.cycles[skipped].addr == stimulus.INTERRUPTED_WORD
    # the same word is judged in the table before it, and the write in sleep must leave its word
    assert WORDS + stimulus.INTERRUPTED_WORD in judged
    expected = dict(stimulus.expected_reads(bench.cycles, bench.array))
    after = [k for k in judged if k > index]
    assert {bench.cycles[k].addr: expected[k] for k in after}[stimulus.INTERRUPTED_WORD + 1] == \
        stimulus.unique(stimulus.INTERRUPTED_WORD + 1)


def test_interrupted_sleep_runs_on_macro_settings_and_on_half_the_step():
    benches = stimulus.benches()
    full, half = benches["interrupted_sleep"], benches["interrupted_sleep_half"]
    assert full.options == half.options == stimulus.MACRO_OPTIONS
    assert full.max_step_ns == stimulus.MACRO_MAX_STEP_NS == 2 * half.max_step_ns
    assert full.cycles == half.cycles and full.sleep_ns == half.sleep_ns and full.groups == half.groups
    lines = [stimulus.deck(bench).split("\n") for bench in (full, half)]
    differing = [(a, b) for a, b in zip(*lines) if a != b]
    assert len(lines[0]) == len(lines[1])
    assert [a.split()[:2] for a, _ in differing] == [["pukora", "interrupted_sleep"], ["tran", "0.5n"],
                                                     ["wrdata", "interrupted_sleep.txt"]]
    assert differing[1] == ("tran 0.5n 1721.64n 0 0.5n", "tran 0.25n 1721.64n 0 0.25n")


# the replica column's starting state

def replica_cells(monkeypatch, root, instance="xrep rwlr pre_b det vdda vddp vss replica", rows=(0, 1, 2)):
    """A library of a top and a replica column, for the generator to read in place of cells/."""
    folder = root / "cells"
    folder.mkdir()
    monkeypatch.setattr(stimulus.critical_path, "ROOT", root)
    monkeypatch.setattr(stimulus.critical_path, "CELLS", folder)
    (folder / "pukora.sp").write_text(".subckt pukora clk vdd vss\n" + (instance + "\n" if instance else "")
                                      + "xhead vdd vss header\n.ends\n")
    (folder / "replica.sp").write_text(".subckt replica rwlr pre_b sout vdda vddp vss\n"
                                       + "".join(f"xcell{row} vss rwlr wbl wblb rblr vdda vss bitcell\n"
                                                 for row in rows)
                                       + "xread rblr pre_b sout vddp vss readpath\n.ends\n")


@pytest.mark.parametrize("drawn, node", [(False, "xdut.xrep.xcell2.q"), (True, "xdut.xrep.xcell2_q")])
def test_replica_cells_start_with_q_low(tmp_path, monkeypatch, drawn, node):
    replica_cells(monkeypatch, tmp_path)
    monkeypatch.setattr(stimulus, "cell_drawn", lambda name: drawn and name == "replica")
    lines = stimulus.replica_ic("{vdd}")
    assert len(lines) == 3
    assert lines[2] == f".ic v({node})=0 v({node}b)={{vdd}}"
    assert stimulus.cell_ic([0] * WORDS, "{vret}")[-1] == f".ic v({node})=0 v({node}b)={{vret}}"


def test_no_replica_no_lines(tmp_path, monkeypatch):
    replica_cells(monkeypatch, tmp_path, instance=None)
    assert stimulus.replica_ic("{vdd}") == []
    assert len(stimulus.cell_ic([0] * WORDS, "{vdd}")) == WORDS * stimulus.BITS


@pytest.mark.parametrize("instance, rows", [
    ("xreplica rwlr pre_b det vdda vddp vss replica", (0, 1)),
    ("xrep rwlr pre_b det vdda vddp vss replica\nxrep2 rwlr pre_b det vdda vddp vss replica", (0, 1)),
    ("xrep rwlr pre_b det vdda vddp vss replica", ())],
    ids=["other name", "two replicas", "no cells"])
def test_garbled_replica(tmp_path, monkeypatch, instance, rows):
    replica_cells(monkeypatch, tmp_path, instance, rows)
    with pytest.raises(stimulus.critical_path.PathError):
        stimulus.replica_ic("{vdd}")
