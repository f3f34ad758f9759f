#!/usr/bin/env python3
"""Figures of the read bench, from the data files its deck writes.

Run as the bench's post: reads $SIGNOFF_DIR and prints `name = value` lines.
Every figure that cannot be found is an error.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, crossings, environment, first, ns, read_table, scale  # noqa: E402

WORDLINE = "v(rwl0)"
BITLINE = "v(x1.rbl)"
SENSE = "v(sout)"
DETECTOR = "v(det)"
# a whole cycle, rounded as the specification states the leakage margin
HOLD_NS = 26.0


def sense_trip(sweep, supply):
    """RBL level, in V, at which the swept sense output passes half supply."""
    forced = scale(sweep)
    levels = crossings(forced, column(sweep, SENSE), supply / 2)
    if len(levels) != 1:
        raise MeasureError(f"the sense output crosses half supply {len(levels)} times in the sweep")
    return levels[0]


def wordline_pulse(table, supply):
    """Times, in ns, of the first RWL rise through half supply and of the fall after it (inf if none)."""
    times = [ns(t) for t in scale(table)]
    wordline = column(table, WORDLINE)
    rise = first(crossings(times, wordline, supply / 2, "rise"), times[0], what="RWL rise")
    falls = [t for t in crossings(times, wordline, supply / 2, "fall") if t > rise]
    return times, rise, falls[0] if falls else math.inf


def discharge_ns(table, trip, supply):
    """RWL rise through half supply to RBL falling through the trip, in ns."""
    times, rise, fall = wordline_pulse(table, supply)
    bitline = column(table, BITLINE)
    before = [v for t, v in zip(times, bitline) if t <= rise]
    if before[-1] <= trip:
        raise MeasureError(f"RBL is at {before[-1]:.3f} V, not above the trip, when RWL rises")
    end = first(crossings(times, bitline, trip, "fall"), rise, fall, "RBL fall through the trip")
    return end - rise


def droop_margin_mv(table, trip, supply):
    """Lowest RBL while RWL is high, less the trip, in mV."""
    times, rise, fall = wordline_pulse(table, supply)
    if math.isinf(fall):
        raise MeasureError("RWL never falls after it rises")
    if fall - rise < HOLD_NS:
        raise MeasureError(f"RWL is high for {fall - rise:.3f} ns, short of {HOLD_NS:g} ns")
    lowest = min(v for t, v in zip(times, column(table, BITLINE)) if rise <= t <= fall)
    return (lowest - trip) * 1e3


def replica_margin_ns(table, supply):
    """The real sout through half supply to the replica's detector through half supply, in ns,
    both the first rise after RWL rises."""
    times, rise, fall = wordline_pulse(table, supply)
    sense = first(crossings(times, column(table, SENSE), supply / 2, "rise"), rise, fall, "sout rise")
    detector = first(crossings(times, column(table, DETECTOR), supply / 2, "rise"), rise, fall, "det rise")
    return detector - sense


def figures(folder):
    folder = Path(folder)
    supply = environment("SIGNOFF_VDD")
    trip = sense_trip(read_table(folder / "read_trip.txt"), supply)
    fall = read_table(folder / "read_fall.txt")
    return {"read_discharge_ns": discharge_ns(fall, trip, supply),
            "replica_margin_ns": replica_margin_ns(fall, supply),
            "read_droop_margin_mv": droop_margin_mv(read_table(folder / "read_hold.txt"), trip, supply)}


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        for name, value in figures(folder).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        sys.exit(f"readport: {error}")


if __name__ == "__main__":
    main()
