import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bist  # noqa: E402
from bist import BenchError  # noqa: E402

SCRIPT = ROOT / "benches" / "bist.py"


def summary(failures="3", unknown="12", good="fail 7"):
    return "\n".join([
        "run good memory: fail 7 after 40 cycles",
        f"summary failures {failures}",
        f"summary unknown_outputs {unknown}",
        f"summary good_memory {good}",
        "",
    ])


# parsing

def test_counts_and_address():
    assert bist.parse_summary(summary()) == {"failures": 3, "unknown_outputs": 12, "good_memory": 7}


def test_counts_in_either_order():
    text = "summary unknown_outputs 0\nsummary good_memory pass\nsummary failures 21\n"
    assert bist.parse_summary(text) == {"failures": 21, "unknown_outputs": 0, "good_memory": "pass"}


def test_no_verdict():
    assert bist.parse_summary(summary(good="none"))["good_memory"] is None


def test_describe():
    assert bist.describe("pass") == "good memory: pass"
    assert bist.describe(0) == "good memory: fail, first failing address 0"
    assert "no verdict" in bist.describe(None)


@pytest.mark.parametrize("name", ["failures", "unknown_outputs", "good_memory"])
def test_missing_line(name):
    text = "\n".join(line for line in summary().split("\n") if not line.startswith(f"summary {name}"))
    with pytest.raises(BenchError, match=name):
        bist.parse_summary(text)


def test_empty_output():
    with pytest.raises(BenchError):
        bist.parse_summary("")


@pytest.mark.parametrize("text", [
    summary(failures="three"),
    summary(failures="-1"),
    summary(failures="2.5"),
    summary(unknown=""),
    summary(good="fail 16"),
    summary(good="fail"),
    summary(good="passed"),
    summary() + "summary failures 0\n",
    summary() + "summary failure 0\n",
    summary() + "summary\n",
])
def test_garbled(text):
    with pytest.raises(BenchError):
        bist.parse_summary(text)


# the script around the simulator

def run_script(folder, path):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PATH=path)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_simulator(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(tmp_path, str(empty))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("script, code", [
    ("echo 'summary failures 0'; echo 'summary unknown_outputs 0'; exit 1", "vvp failed"),
    ("echo 'summary failures 0'; echo 'summary unknown_outputs 0'", "no summary good_memory"),
])
def test_broken_simulation(tmp_path, script, code):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    fake = tools / "vvp"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    result = run_script(tmp_path, f"{tools}:/usr/bin:/bin")
    assert result.returncode != 0
    assert code in result.stderr
    assert "failures =" not in result.stdout


def test_bench(tmp_path):
    result = run_script(tmp_path, os.environ["PATH"])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert "good memory: pass" in lines
    assert (tmp_path / "bist.log").is_file()
