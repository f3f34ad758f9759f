import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import convergence  # noqa: E402
from convergence import ConvergenceError  # noqa: E402


@pytest.mark.parametrize("line, halved", [
    ("tran 50p 185.28n 0 50p", "tran 25p 185.28n 0 25p"),
    ("tran 10p 32n", "tran 5p 32n 0 5p"),
    ("tran 0.5n 3000n 0 2n", "tran 0.25n 3000n 0 1n"),
    ("  tran 1e-11 2e-8", "  tran 5e-12 2e-8 0 5e-12"),
])
def test_halve_steps(line, halved):
    assert convergence.halve_steps(f"deck\n{line}\n.endc\n") == f"deck\n{halved}\n.endc\n"


@pytest.mark.parametrize("deck", ["deck\n.control\nrun\n.endc\n", "tran 10p\n", "tran 10x 32n\n"],
                         ids=["no tran", "no stop", "not a time"])
def test_halve_steps_refuses(deck):
    with pytest.raises(ConvergenceError):
        convergence.halve_steps(deck)


PACED = "vpace pace 0 pwl(0 0\n+ 10.000n 0 10.100n 0 10.200n 0\n+ 36.000n 0 36.100n 0)\ntran 50p 60n 0 50p\n"


def test_halve_steps_halves_the_pacing_grid():
    halved = convergence.halve_steps(PACED)
    assert halved.startswith("vpace pace 0 pwl(0.0000n 0 10.0000n 0 10.0500n 0 10.1000n 0 10.1500n 0 "
                             "10.2000n 0 36.0000n 0 36.0500n 0 36.1000n 0)\n")
    assert halved.endswith("tran 25p 60n 0 25p\n")
    assert "vpace" not in convergence.halve_steps("tran 50p 60n 0 50p\n")


@pytest.mark.parametrize("deck", [PACED.replace("10.100n 0", "10.100n 1"),
                                  PACED.replace("10.100n 0", "10.100x 0"),
                                  PACED.replace("10.100n 0 10.200n 0", "10.200n 0 10.100n 0")],
                         ids=["not at 0 V", "not a time", "out of order"])
def test_halve_pacing_refuses(deck):
    with pytest.raises(ConvergenceError):
        convergence.halve_steps(deck)


def test_printed_figures():
    text = "access_ns = 4.9817\n  sense_trip_v = 0.79\nsomething else\n"
    assert convergence.printed_figures(text) == {"access_ns": 4.9817, "sense_trip_v": 0.79}


@pytest.mark.parametrize("text", ["", "no figures here\n", "access_ns = 4.9x\n"],
                         ids=["empty", "no figures", "garbled"])
def test_printed_figures_refuses(text):
    with pytest.raises(ConvergenceError):
        convergence.printed_figures(text)


def test_change_percent_sign_and_size():
    changes = convergence.change_percent({"a": 5.1, "b": 4.9, "c": 0.0}, {"a": 5.0, "b": 5.0, "c": 0.0})
    assert changes["a"] == pytest.approx(2.0)
    assert changes["b"] == pytest.approx(-2.0)
    assert changes["c"] == 0.0
    assert convergence.change_percent({"d": 1.0}, {"d": -2.0})["d"] == pytest.approx(150.0)


def test_change_percent_needs_the_same_figures():
    with pytest.raises(ConvergenceError):
        convergence.change_percent({"a": 1.0, "b": 2.0}, {"a": 1.0})
