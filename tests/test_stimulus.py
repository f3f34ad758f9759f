import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

WORDS = stimulus.WORDS


# macro: starting words read, then checkerboard and its inverse written and read

def test_macro_sequence():
    bench = stimulus.benches()["macro"]
    ops = [(cycle.op, cycle.addr) for cycle in bench.cycles]
    reads = [("read", w) for w in range(WORDS)]
    writes = [("write", w) for w in range(WORDS)]
    assert ops == reads + writes + reads + writes + reads
    data = [cycle.data for cycle in bench.cycles if cycle.op == "write"]
    assert data[:WORDS] == [0x5555, 0xAAAA] * (WORDS // 2)
    assert data[WORDS:] == [0xAAAA, 0x5555] * (WORDS // 2)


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
    assert len(reads) == 3 * WORDS
    assert reads[0] == (0, 0x93F0)
    assert reads[WORDS] == (2 * WORDS, 0x5555)
    assert reads[-1] == (5 * WORDS - 1, 0x5555)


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
        assert grid == pytest.approx(2 * bench.max_step_ns)
    deck = stimulus.deck(bench)
    body = deck.split("vpace pace 0 pwl(", 1)[1].split(")")[0]
    corners = [float(t) for t in re.findall(r"([0-9.]+)n 0", body)]
    assert len(corners) == 12 * len(bench.cycles)
    gaps = [b - a for a, b in zip(corners, corners[1:])]
    assert min(gaps) == pytest.approx(0.1) and max(gaps) == pytest.approx(stimulus.PERIOD_NS - 1.1)


def test_unpaced_deck_has_no_pacing_source():
    assert "vpace" not in stimulus.deck(stimulus.benches()["macro"])
