#!/usr/bin/env python3
"""Plot one read of the access testbench: python3 doc/plot_access.py ACCESS_TXT OUT_PNG.

ACCESS_TXT is the access.txt that the access deck writes in its run folder,
build/signoff/pukora/spec/access/CORNER/access.txt in a sign-off run. The PNG
records that folder and the command, which the datasheet reads back.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402
from datasheet import shown  # noqa: E402


def toggling_read(cycles, before=stimulus.ZERO_WORD, word=stimulus.ONES_WORD):
    """Index of the first read of word right after a read of before."""
    def reads(index, address):
        return cycles[index].op == "read" and cycles[index].addr == address

    for index in range(1, len(cycles)):
        if reads(index, word) and reads(index - 1, before):
            return index
    raise measure.MeasureError(f"no read of word {word} right after a read of word {before}")


# the first read of word 10 after word 5, which discharges every read bitline and flips every dout bit
READ = toggling_read(stimulus.access_cycles())
TRACES = [("v(clk)", "clk"), ("v(xdut.rd_en)", "rd_en"), (f"v(xdut.rwl{stimulus.ONES_WORD})", "RWL"),
          ("v(xdut.xcol0.rbl)", "RBL, bit 0"), ("v(xdut.sout0)", "sout, bit 0"),
          ("v(xdut.det)", "det, replica"), ("v(xdut.xctl.sae)", "sae"), ("v(dout0)", "dout, bit 0")]


def plot(data, out):
    table = measure.read_table(data)
    bench = stimulus.benches()["access"]
    edge = bench.edge(READ)
    start, stop = edge - 1.0, edge + 8.0
    times = [measure.ns(t) for t in measure.scale(table)]
    window = [i for i, t in enumerate(times) if start <= t <= stop]
    if times[-1] < stop:
        raise measure.MeasureError(f"{data}: the run ends at {times[-1]:.4g} ns, before the read at {edge:.4g} ns "
                                   "is over")
    if len(window) < 2:
        raise measure.MeasureError(f"{data}: fewer than two points in the read at {edge:.4g} ns")

    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6, 6))
    for axis, (name, label) in zip(axes, TRACES):
        values = measure.column(table, name)
        axis.plot([times[i] - edge for i in window], [values[i] for i in window], linewidth=1.2)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time after the clock source edge (ns)", fontsize=8)
    figure.tight_layout()
    # the datasheet reads the run folder back from the PNG's text
    figure.savefig(out, dpi=90, metadata={"Source": shown(Path(data).parent),
                                          "Comment": f"python3 doc/plot_access.py {shown(data)} {shown(out)}"})
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_access.py ACCESS_TXT OUT_PNG")
    try:
        plot(Path(argv[1]), Path(argv[2]))
    except measure.MeasureError as error:
        sys.exit(f"plot_access: {error}")


if __name__ == "__main__":
    main(sys.argv)
