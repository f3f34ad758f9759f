#!/usr/bin/env python3
"""Hold butterflies at 0.95 V: python3 doc/plot_snm.py build/runH made doc/snm_butterfly.png.

The argument is a sign-off run folder. The plot holds the typical sample and
the sample with the lowest hold_snm in the run's spec/values.csv, with the
square of that margin.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from datasheet import shown  # noqa: E402

ROW = "hold_snm"
TYPICAL = "tt_1v80_27c vdd=0.95 sample 1"
SUPPLY = 0.95


def worst_sample(values_path, row=ROW):
    """The `where` of the lowest value of row in a values.csv, and that value."""
    values_path = Path(values_path)
    if not values_path.is_file():
        raise MeasureError(f"{values_path}: missing")
    found = []
    with open(values_path, newline="") as stream:
        for number, line in enumerate(csv.DictReader(stream), start=2):
            if line.get("row") != row:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{values_path}:{number}: {line.get('value')!r} is not a number") from None
            if not math.isfinite(value) or not line.get("where"):
                raise MeasureError(f"{values_path}:{number}: no value or no place")
            found.append((value, line["where"]))
    if not found:
        raise MeasureError(f"{values_path}: no {row} values")
    return min(found, key=lambda pair: pair[0])[::-1]


def folder_of(run, where):
    """signoff names a run folder after its point, with every other character made _."""
    return Path(run) / "spec" / "snm" / re.sub(r"[^\w.+-]", "_", where)


def curves(folder):
    curve_q = measure.read_table(Path(folder) / "snm_q.txt")
    curve_qb = measure.read_table(Path(folder) / "snm_qb.txt")
    forced_q, qb_response = measure.scale(curve_q), curve_q[list(curve_q)[1]]
    forced_qb, q_response = measure.scale(curve_qb), curve_qb[list(curve_qb)[1]]
    return forced_q, qb_response, forced_qb, q_response


def margin_square(forced_q, qb_response, forced_qb, q_response):
    """(q, qb, side) of the square of the hold margin: its lower left corner and its side, in V."""
    q, qb, side = measure.butterfly_square(forced_q, qb_response, forced_qb, q_response)
    if side <= 0:
        raise MeasureError("one lobe of the butterfly is empty")
    return q, qb, side


def plot(run, out):
    where, value = worst_sample(Path(run) / "spec" / "values.csv")
    figure, axis = plt.subplots(figsize=(600 / 90, 450 / 90))
    for label, point, colour in (("typical, " + TYPICAL, TYPICAL, "tab:blue"),
                                 (f"worst, {where}", where, "tab:red")):
        forced_q, qb_response, forced_qb, q_response = curves(folder_of(run, point))
        snm = measure.butterfly_snm(forced_q, qb_response, forced_qb, q_response)
        axis.plot(forced_q, qb_response, color=colour, linewidth=1.2, label=f"{label}: {snm * 1e3:.1f} mV")
        axis.plot(q_response, forced_qb, color=colour, linewidth=1.2)
        if point == where:
            if not math.isclose(snm * 1e3, value, rel_tol=1e-3):
                raise MeasureError(f"the curves of {where} give {snm * 1e3:.1f} mV, values.csv {value:g} mV")
            q, qb, side = margin_square(forced_q, qb_response, forced_qb, q_response)
            axis.add_patch(Rectangle((q, qb), side, side, fill=False, color=colour, linestyle="--", linewidth=1.0))
    axis.set_xlim(-0.01, SUPPLY + 0.01)
    axis.set_ylim(-0.01, SUPPLY + 0.01)
    axis.set_aspect("equal")
    axis.set_xlabel("q (V)", fontsize=8)
    axis.set_ylabel("qb (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("hold butterfly at 0.95 V, dashed square of the worst margin", fontsize=8)
    figure.tight_layout()
    # the datasheet reads the run back from the PNG's text
    figure.savefig(out, dpi=90, metadata={"Source": shown(run), "Comment": f"python3 doc/plot_snm.py {shown(run)}"})
    plt.close(figure)
    return where, value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the hold butterflies of a sign-off run.")
    parser.add_argument("run", help="a sign-off run folder that holds spec/values.csv and spec/snm/")
    parser.add_argument("--out", default=ROOT / "doc" / "snm_butterfly.png")
    arguments = parser.parse_args(argv)
    try:
        where, value = plot(arguments.run, arguments.out)
    except MeasureError as error:
        sys.exit(f"plot_snm: {error}")
    print(f"wrote {shown(arguments.out)} from {shown(arguments.run)}, worst {where} at {value:g} mV")


if __name__ == "__main__":
    main()
