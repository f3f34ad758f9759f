#!/usr/bin/env python3
"""Step convergence of a testbench's printed figures.

`python3 benches/convergence.py BENCH CORNER [SIM_ARGUMENTS ...]` runs the
bench as committed and a copy whose transient steps are halved, both through
`signoff sim` at one corner under build/convergence/, and prints every figure
with its change in percent. Further arguments go to `signoff sim` as they are
(`--at vret=1.05`, `--samples 1`) and must leave exactly one run.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "pukora.toml"
OUT = ROOT / "build" / "convergence"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ConvergenceError(Exception):
    pass


def halve_steps(deck):
    """The deck with the print step and largest step of every tran line halved."""
    count = 0

    def halve(match):
        nonlocal count
        count += 1
        words = match.group(2).split()
        if len(words) < 2:
            raise ConvergenceError(f"tran line without a stop time: {match.group(0).strip()}")
        step = scaled(words[0], 0.5)
        largest = scaled(words[3], 0.5) if len(words) > 3 else step
        start = words[2] if len(words) > 2 else "0"
        return f"{match.group(1)}tran {step} {words[1]} {start} {largest}"

    text = re.sub(r"^(\s*)tran\s+(.*)$", halve, deck, flags=re.MULTILINE)
    if count == 0:
        raise ConvergenceError("the deck has no tran line")
    return halve_pacing(text)


PACING = re.compile(r"^vpace pace 0 pwl\(((?:[^)]|\n\+)*)\)", re.MULTILINE | re.IGNORECASE)


def halve_pacing(deck):
    """The deck with a corner added midway between the paced corners of its pacing source.

    Corners no further apart than the pacing grid (the smallest gap) get a
    midpoint; the long gaps between windows are left as they are.
    """
    match = PACING.search(deck)
    if match is None:
        return deck
    words = match.group(1).replace("\n+", " ").split()
    if len(words) % 2 or any(level != "0" for level in words[1::2]):
        raise ConvergenceError("the pacing source is not a list of corners at 0 V")
    times = [nanoseconds(word) for word in words[0::2]]
    gaps = [b - a for a, b in zip(times, times[1:])]
    if len(times) < 3 or min(gaps) <= 0:
        raise ConvergenceError("the pacing source has no window of corners in rising time")
    grid = min(gaps[1:])
    halved = [times[0]]
    for a, b in zip(times, times[1:]):
        if a > 0 and b - a <= 1.5 * grid:
            halved.append((a + b) / 2)
        halved.append(b)
    body = " ".join(f"{t:.4f}n 0" for t in halved)
    return deck[:match.start()] + f"vpace pace 0 pwl({body})" + deck[match.end():]


def nanoseconds(word):
    """A pacing corner's time in ns, written in ns or in seconds."""
    number, unit = time_parts(word, "pacing time")
    if unit not in ("n", ""):
        raise ConvergenceError(f"not a pacing time: {word}")
    return number if unit else number * 1e9


def time_parts(value, what="time"):
    """A SPICE time as its number and its unit prefix ('' for seconds)."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", value.lower())
    if not match:
        raise ConvergenceError(f"not a {what}: {value}")
    return float(match.group(1)), match.group(2)


def scaled(value, factor):
    number, unit = time_parts(value)
    return f"{number * factor:g}{unit}"


def printed_figures(text):
    """name = value lines of a post log, as floats."""
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ConvergenceError(f"not a number: {line.strip()}") from None
    if not figures:
        raise ConvergenceError("no figures printed")
    return figures


def change_percent(full, half):
    """Change of each figure from the committed step to the halved one, in % of the halved value."""
    missing = sorted(set(full) ^ set(half))
    if missing:
        raise ConvergenceError(f"figures printed by one run only: {', '.join(missing)}")
    changes = {}
    for name in full:
        if half[name] == 0:
            changes[name] = 0.0 if full[name] == 0 else float("inf")
        else:
            changes[name] = 100.0 * (full[name] - half[name]) / abs(half[name])
    return changes


def bench_entry(config, bench):
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            return entry
    raise ConvergenceError(f"no bench {bench} in {CONFIG.relative_to(ROOT)}")


def run(config_path, bench, corner, extra, out):
    result = subprocess.run(["signoff", "sim", str(config_path), bench, "--corner", corner, *extra,
                             "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ConvergenceError(f"signoff sim {bench} at {corner} failed:\n{result.stdout}{result.stderr}")
    logs = sorted((out / "spec" / bench).glob(f"{corner}*/post.log"))
    if len(logs) != 1:
        raise ConvergenceError(f"expected one run of {bench} at {corner}, found {len(logs)}")
    return printed_figures(logs[0].read_text())


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: convergence.py BENCH CORNER [SIM_ARGUMENTS ...]")
    bench, corner, extra = argv[1], argv[2], argv[3:]
    try:
        text = CONFIG.read_text()
        entry = bench_entry(tomllib.loads(text), bench)
        OUT.mkdir(parents=True, exist_ok=True)
        half_deck = OUT / f"{bench}_half.sp"
        half_deck.write_text(halve_steps((ROOT / entry["deck"]).read_text()))
        half_config = OUT / f"{bench}_half.toml"
        half_config.write_text(text.replace(f'deck = "{entry["deck"]}"',
                                            f'deck = "{half_deck.relative_to(ROOT)}"'))
        full = run(CONFIG, bench, corner, extra, OUT / f"{bench}_{corner}")
        half = run(half_config, bench, corner, extra, OUT / f"{bench}_{corner}_half")
        for name, change in change_percent(full, half).items():
            print(f"{bench} {corner} {name}: {full[name]:.6g} {half[name]:.6g} {change:+.2f} %")
    except (ConvergenceError, OSError, KeyError) as error:
        sys.exit(f"convergence: {error}")


if __name__ == "__main__":
    main(sys.argv)
