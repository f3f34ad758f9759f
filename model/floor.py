#!/usr/bin/env python3
"""Supply floor of the read: the model bench at ss, 0 C for each supply, and a table of its figures.

`python3 model/floor.py [OUT]` runs `signoff sim` once a supply, two at a time, each in OUT/vdd_<V>
(build/floor by default), and reads the model's figures from the parameter file that each run
writes, so a supply at which the critical-path read fails still has its model figures.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import pukora_model  # noqa: E402

CORNER = "ss_1v62_0c"
SUPPLIES = (1.62, 1.5, 1.4, 1.3, 1.2, 1.1)
PARALLEL = 2


def folder_name(vdd):
    return f"vdd_{vdd:.2f}".replace(".", "v")


def simulate(out, vdd):
    folder = out / folder_name(vdd)
    command = ["signoff", "sim", "signoff/pukora.toml", "model", "--corner", CORNER,
               "--at", f"vdd={vdd:g}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{folder_name(vdd)}.log").write_text(done.stdout + done.stderr)
    return folder


def bench_error(log):
    """The model bench's own last error line in a run's log, if it gave one."""
    if not log.is_file():
        return None
    found = re.findall(r"model bench: (.*?)(?:; see .*)?$", log.read_text(errors="replace"), re.MULTILINE)
    return found[-1] if found else None


def figures(folder, log=None):
    """The model's figures from the run's parameter file, or the reason there are none."""
    found = sorted(folder.glob("**/parameters.json"))
    if len(found) != 1:
        error = bench_error(log) if log else None
        return None, error or f"{len(found)} parameter files under {folder}"
    try:
        parameters = pukora_model.load(found[0])
    except pukora_model.ParameterError as error:
        return None, str(error)
    if not pukora_model.replica_fired(parameters):
        return None, "the output latch never opened on a read (sae did not rise), so no word reads"
    return pukora_model.figures(parameters), None


def table(rows):
    lines = ["| vdd | model access | access tail | read margin | word-error probability | late-bit probability |",
             "|---|---|---|---|---|---|"]
    for vdd, f, reason in rows:
        if f is None:
            lines.append(f"| {vdd:.2f} V | failed: {reason} | | | | |")
            continue
        lines.append(f"| {vdd:.2f} V | {f['model_access_ns']:.3f} ns | {f['access_tail_ns']:.3f} ns"
                     f" | {f['read_margin_sigma']:.2f} sigma | {f['word_error_probability']:.3g}"
                     f" | {f['late_bit_probability']:.3g} |")
    return "\n".join(lines)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "floor"
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        folders = list(pool.map(lambda vdd: simulate(out, vdd), SUPPLIES))
    rows = [(vdd, *figures(folder, out / f"{folder_name(vdd)}.log")) for vdd, folder in zip(SUPPLIES, folders)]
    print(f"read floor at {CORNER} (model bench at each supply, runs in {out})")
    print(table(rows))
    if any(f is None for _, f, _ in rows):
        sys.exit("floor: a supply failed")


if __name__ == "__main__":
    main(sys.argv)
