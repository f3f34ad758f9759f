#!/usr/bin/env python3
"""Write doc/datasheet.md from one sign-off run: python3 doc/datasheet.py RUN --column COLUMN_RUN.

RUN is the output folder of `signoff run signoff/pukora.toml` (build/signoff/pukora)
and COLUMN_RUN that of `signoff run signoff/column.toml`. Every figure is read
from them, and one that they lack stops the datasheet.
"""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

# the view each bench simulates
VIEWS = {
    "snm": "schematic",
    "write": "schematic",
    "macro": "extracted column with schematic periphery",
    "access": "critical path, extracted column 0, schematic periphery",
    "access_whole": "extracted column with schematic periphery",
    "interrupted_sleep": "extracted column with schematic periphery",
    "interrupted_sleep_half": "extracted column with schematic periphery",
    "energy": "critical path, extracted column 0, schematic periphery",
    "standby": "extracted column with schematic periphery",
    "wake": "critical path, extracted column 0, schematic periphery",
    "rbl_hold": "extracted column with schematic periphery",
    "read": "extracted column with schematic periphery",
    "model": "model",
    "bist": "logic",
    "bist_flow": "logic",
}

PINS = [
    ("`clk`", "input", "vdd", "clock, inputs are captured at the rising edge, duty cycle 40 to 60 %"),
    ("`en`", "input", "vdd", "access enable"),
    ("`we`", "input", "vdd", "1 writes, 0 reads"),
    ("`addr[3:0]`", "input", "vdd", "word address"),
    ("`din[15:0]`", "input", "vdd", "write data, AM-AM correction in bits 8:0 and AM-PM in bits 15:9"),
    ("`dout[15:0]`", "output", "vdd", "read data, held through write and idle cycles, driven low in sleep"),
    ("`sleep`", "input", "vdd", "1 selects retention"),
    ("`vdd`", "supply", "1.62 to 1.98 V", "periphery, and the array when awake, on in sleep"),
    ("`vret`", "supply", "0.95 to 1.05 V", "array in sleep"),
    ("`vss`", "ground", "", ""),
]

SETUP_NS = 3.0
HOLD_NS = 0.5
PERIOD_NS = 1e3 / 38.4

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# plots whose scripts record no run in the file
PLOT_SOURCES = {
    "column.png": "the GDS that `make column` draws, by `doc/plot_column.py`",
}


class DatasheetError(Exception):
    pass


# inputs

def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: missing")
    with open(path, "rb") as stream:
        try:
            config = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(path)}: {error}") from None
    included = config.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(ROOT / name).items():
            merged.setdefault(key, [] if isinstance(value, list) else value)
            if isinstance(value, list):
                merged[key] = merged[key] + value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def parse_limit(text):
    found = re.fullmatch(r"(?:at least (\S+?))?(?:, )?(?:at most (\S+))?", text)
    if text == "no limit":
        return None, None
    if not text or not found or not (found[1] or found[2]):
        raise DatasheetError(f"unknown limit {text!r}")
    try:
        return tuple(float(word) if word else None for word in found.groups())
    except ValueError:
        raise DatasheetError(f"unknown limit {text!r}") from None


def read_table(path):
    """The rows of spec/table.md, in order, each a dict under TABLE_HEADER's names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{shown(path)}: no rows")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{shown(path)}:{number}: not a table line")
        parts = [part.strip().replace(r"\|", "|") for part in re.split(r"(?<!\\)\|", line[1:-1])]
        if len(parts) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)}:{number}: {len(parts)} cells, not {len(TABLE_HEADER)}")
        return parts

    if cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f"{shown(path)}: the header is not {' | '.join(TABLE_HEADER)}")
    if not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{shown(path)}:2: no header rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        row = dict(zip(TABLE_HEADER, cells(line, number)))
        row["limits"] = parse_limit(row["Limit"])
        status = row["Status"]
        if not re.fullmatch(r"(not measured|(met|missed|measured)( on the schematic)?)( \(stretch\))?", status):
            raise DatasheetError(f"{shown(path)}:{number}: unknown status {status!r}")
        numbers = {}
        for key in ("Worst", "Least", "Greatest"):
            if row[key]:
                try:
                    numbers[key] = float(row[key])
                except ValueError:
                    raise DatasheetError(f"{shown(path)}:{number}: {key} {row[key]!r} is not a number") from None
        if status.startswith("not measured") != (not numbers):
            raise DatasheetError(f"{shown(path)}:{number}: the status {status!r} and the figures disagree")
        row["numbers"] = numbers
        rows.append(row)
    return rows


def read_values(path):
    """{row name: [(value, where)]} from spec/values.csv, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{shown(path)}:{number}: not a row, where, value, unit and netlist")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}:{number}: {line[2]} is not finite")
        values.setdefault(line[0], []).append((value, line[1]))
    return values


def margin(limits, value):
    low, high = limits
    margins = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(margins) if min(margins) < math.inf else 0.0


def worst(limits, values):
    """The (value, where) with the least margin to the limits, the first of equals."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    return min(values, key=lambda pair: margin(limits, pair[0]))


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-12)


def pending_reasons(path):
    path = Path(path)
    if not path.is_file():
        return None
    reasons = []
    for line in path.read_text().split("\n"):
        words = line.split(None, 1)
        if words and not words[0].startswith("#"):
            reasons.append((words[0], words[1].strip() if len(words) > 1 else ""))
    return reasons


def reason_for(reasons, key):
    return next((reason for pattern, reason in reasons or [] if fnmatch.fnmatchcase(key, pattern)), None)


def printed(folder, name):
    """The value a run folder's logs print as `name = value`, or None if no log prints it."""
    for log in ("post.log", "command.log", "run.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
        if not found:
            continue
        try:
            numbers = {float(word) for word in found}
        except ValueError:
            raise DatasheetError(f"{shown(path)}: {name} = {found[0]} is not a number") from None
        if len(numbers) > 1 or not all(map(math.isfinite, numbers)):
            raise DatasheetError(f"{shown(path)}: {name} is printed as {', '.join(found)}")
        return numbers.pop()
    return None


def plot_record(path):
    """The folder and command that a plot's script recorded in the PNG, each None if it recorded none."""
    try:
        with Image.open(path) as image:
            return image.info.get("Source"), image.info.get("Comment")
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def plot_source(path, run):
    """The run a plot was made from, as its script recorded it in the PNG."""
    recorded, command = plot_record(path)
    if not recorded:
        return PLOT_SOURCES.get(path.name, "a run that the file does not record")
    other = ", not the run of this datasheet" * (recorded != shown(run))
    return f"`{recorded}`{other}, by `{command or 'its script'}`"


def resolved(recorded):
    path = Path(recorded)
    return (path if path.is_absolute() else ROOT / path).resolve()


def access_plot(path, run, judged):
    """The corner and command of the access plot, which must come from one of this run's access runs.

    A plot of an earlier run shows another netlist and other chains, so it
    stops the datasheet rather than stand under this run's figures.
    """
    recorded, command = plot_record(path)
    runs = (run.folder / "spec" / "access").resolve()
    if not recorded or resolved(recorded).parent != runs or not command:
        data = run.folder / "spec" / "access" / judged / "access.txt"
        raise DatasheetError(f"{shown(path)}: made from {recorded or 'a run it does not record'}, not from an "
                             f"access run of {shown(run.folder)}; python3 doc/plot_access.py {shown(data)} "
                             f"{shown(path)} draws it from this run")
    found = resolved(recorded).name
    if found not in [corner["name"] for corner in run.corners]:
        raise DatasheetError(f"{shown(path)}: made at {found}, which is not a corner of the run")
    return found, command


# the run

class Run:
    def __init__(self, folder, config_path):
        self.folder = Path(folder)
        self.config = load_config(config_path)
        self.name = self.config.get("name", Path(config_path).stem)
        self.corners = self.config.get("corner", [])
        table = read_table(self.folder / "spec" / "table.md")
        values = read_values(self.folder / "spec" / "values.csv")

        specs = self.config.get("spec", [])
        by_about = {}
        for spec in specs:
            by_about.setdefault(spec.get("about") or spec["name"], spec)
        if len(by_about) != len(specs):
            raise DatasheetError("two rows of the configuration share their words")
        self.rows = {}
        for line in table:
            spec = by_about.get(line["Row"])
            if spec is None:
                raise DatasheetError(f"the row {line['Row']!r} of the run is not in {shown(config_path)}")
            self.rows[spec["name"]] = self.row(spec, line, values.pop(spec["name"], []))
        if missing := [spec["name"] for spec in specs if spec["name"] not in self.rows]:
            raise DatasheetError(f"the run's table has no row {', '.join(missing)}")
        if values:
            raise DatasheetError(f"values.csv holds rows the table lacks: {', '.join(values)}")

    def row(self, spec, line, values):
        bench = spec.get("figure", "").rpartition(".")[0]
        if bench not in VIEWS:
            raise DatasheetError(f"no view is known for bench {bench!r} of row {spec['name']}")
        row = {"name": spec["name"], "bench": bench, "view": VIEWS[bench], "unit": spec.get("unit", ""),
               "limits": line["limits"], "limit": line["Limit"], "stretch": bool(spec.get("stretch")),
               "status": line["Status"].replace(" on the schematic", "").replace(" (stretch)", ""),
               "values": values, "worst": None, "samples": spec.get("samples", 0)}
        if (spec.get("min"), spec.get("max")) != line["limits"]:
            raise DatasheetError(f"the run's limit of {spec['name']} ({line['Limit']}) is not the configuration's")
        if bool(values) != bool(line["numbers"]):
            raise DatasheetError(f"the table and values.csv disagree on whether {spec['name']} was measured")
        if not values:
            raise DatasheetError(f"{spec['name']}: not measured in this run")
        row["worst"] = worst(line["limits"], values)
        numbers = [value for value, _ in values]
        expected = {"Worst": row["worst"][0], "Least": min(numbers), "Greatest": max(numbers)}
        for key, value in expected.items():
            if not same(value, line["numbers"][key]):
                raise DatasheetError(f"{spec['name']}: values.csv gives {key.lower()} {value:.5g}, "
                                     f"the table {line[key]}")
        return row

    def need(self, name):
        if name not in self.rows:
            raise DatasheetError(f"the run has no row {name}")
        return self.rows[name]

    def figure(self, bench, where, name):
        """A figure that the run of bench at where printed; signoff names the folder after the point."""
        folder = self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
        value = printed(folder, name) if folder.is_dir() else None
        if value is None:
            raise DatasheetError(f"{shown(folder)}: no {name} printed")
        return value

    def bench_corners(self, bench):
        """The corners, in the configuration's order, of every row that bench bears."""
        names = [corner["name"] for corner in self.corners]
        wanted = set()
        for spec in self.config.get("spec", []):
            if spec.get("figure", "").rpartition(".")[0] == bench:
                wanted.update(spec.get("corners", names))
        if not wanted:
            raise DatasheetError(f"no row of the configuration reads bench {bench}")
        return [name for name in names if name in wanted]


def read_column(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{shown(report_path)}: missing (make column leaves it)")
    try:
        report = json.loads(report_path.read_text())
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{shown(report_path)}: no figures") from None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{shown(report_path)}: no figures")
    rows = read_table(folder / "spec" / "table.md")
    for row in rows:
        if "Worst" not in row["numbers"]:
            raise DatasheetError(f"{shown(folder / 'spec' / 'table.md')}: {row['Row']!r} not measured")
    return {"verdict": report.get("verdict", ""), "figures": figures, "rows": rows}


def column_figure(column, folder, name):
    value = column["figures"].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{shown(Path(folder) / 'report.json')}: no {name}")
    return value


# writing

def number(value, unit=""):
    if value != 0 and abs(value) < 1e-3:
        text = f"{value:.2g}"
    elif abs(value) >= 1e3:
        text = f"{value:.0f}"
    else:
        text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def limit_text(row):
    return f"{row['limit']} {row['unit']}".strip()


def row_figure(row):
    return number(row["worst"][0], row["unit"])


def row_where(row):
    count = len(row["values"])
    return row["worst"][1] + f" (worst of {count})" * (count > 1)


def figure_lines(run, labels):
    """(label, limit, figure, where, view) for each (label, row name)."""
    lines = []
    for label, name in labels:
        row = run.need(name)
        lines.append((label, limit_text(row), row_figure(row), row_where(row), row["view"]))
    return lines


def image(path, out, caption):
    return f"![{caption}]({os.path.relpath(path, out.parent)})"


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def access_sequence(cycles):
    """The access bench's writes and reads in words, from its cycles."""
    writes = [f"0x{cycle.data:04X} to word {cycle.addr}" for cycle in cycles if cycle.op == "write"]
    reads = [f"word {cycle.addr}" for cycle in cycles if cycle.op == "read"]
    if not writes or not reads:
        raise DatasheetError("the access bench has no write or no read")
    return f"It writes {listed(writes)}, then reads {listed(reads)}, in that order"


def corners_of(row):
    return listed([where for _, where in row["values"]])


def datasheet(run, column, column_folder, out, reasons, plots):
    rows = run.rows
    figure_header = ["figure", "limit", "value", "where", "view"]
    zero, ones = stimulus.ZERO_WORD, stimulus.ONES_WORD
    text = [
        f"<!-- generated by python3 doc/datasheet.py {shown(run.folder)} --column {shown(column_folder)}, "
        "the command that make datasheet runs -->",
        "# pukora 16 x 16 SRAM macro",
        "",
        "pukora is a synchronous 16-word by 16-bit SRAM macro on SKY130, built from 8T cells whose two-transistor "
        "read stack is decoupled from the storage latch, so a read never disturbs a cell. It holds the digital "
        "predistortion table of a polar NB-IoT transmitter, one table entry a word, and reads one word in each "
        "cycle of a 38.4 MHz clock down to a 1.62 V supply. In sleep the periphery is power gated and the array "
        "is held on the retention rail `vret`. A word is one row of the array, so every access reads or writes "
        "all 16 columns. Every device is `nfet_01v8` or `pfet_01v8`.",
        "",
        f"This datasheet was generated by doc/datasheet.py from the sign-off run in `{shown(run.folder)}` and the "
        f"column's own run in `{shown(column_folder)}`. Every measured figure below is taken from those runs.",
        "",
    ]

    def add(*parts):
        text.extend(parts)

    # pins and conditions
    add("## Pins", "", table(["pin", "direction", "level", "function"], PINS), "")
    for corner in run.corners:
        if "vret" not in corner.get("params", {}):
            raise DatasheetError(f"corner {corner['name']} sets no vret")
    add("## Operating conditions", "",
        table(["quantity", "range"], [
            ("`vdd`", "1.62 to 1.98 V"),
            ("`vret`", "0.95 to 1.05 V"),
            ("temperature", "0 to 70 C"),
            ("clock", f"38.4 MHz ({PERIOD_NS:.2f} ns), duty cycle 40 to 60 %"),
        ]), "",
        "The sign-off corners are listed below, each with the `vret` its testbenches apply.", "",
        table(["corner", "process", "vdd", "temperature", "vret"],
              [(corner["name"], corner["process"], number(corner["vdd"], "V"), number(corner["temp"], "C"),
                number(corner["params"]["vret"], "V")) for corner in run.corners]), "")

    # timing
    access = run.need("access_time")
    if access["limits"][1] is None:
        raise DatasheetError("the row access_time has no upper limit")
    add("## Timing", "",
        "Inputs are captured at the rising edge of `clk`. The `macro` testbench drives every other cycle at exactly "
        "the setup and hold below, with part of its cycles at 40 % duty and part at 60 %, at every corner (row "
        "`array_pattern`). `dout` changes at most once a read and holds the word through write and idle cycles.",
        "",
        table(["parameter", "min", "max", "unit"], [
            ("setup of `addr`, `din`, `en`, `we` to the rising edge of `clk`", f"{SETUP_NS:g}", "", "ns"),
            ("hold of the same inputs after the rising edge of `clk`", f"{HOLD_NS:g}", "", "ns"),
            ("clock period", f"{PERIOD_NS:.2f}", "", "ns"),
            (f"access time, `clk` to `dout`, at {corners_of(access)}", "", f"{access['limits'][1]:g}", "ns"),
        ]), "",
        "The access time runs from `clk` at half supply to the last `dout` bit at half supply, on the slowest read. "
        "The `access` testbench holds the critical path of the macro: its own `control`, `decoder`, `io` and "
        "`header`, column 0 as drawn and extracted, and in the other 15 columns the two rows that the testbench "
        "reads, as cells with their read paths, with the rest of each bitline as its load and the full gate load "
        f"and wiring of every wordline. {access_sequence(stimulus.access_cycles())}. Every `dout` bit must move "
        "once in a read that changes it and never in one that repeats it, and the most edges of a bit in a read "
        "are held to the row `dout_edges`. The model bench prints the model's own access time and that of one "
        "transistor read on the same critical path, and the error between the two is held to the row "
        "`model_agreement`.", "")
    access_corners = run.bench_corners("access")
    lines = []
    for corner in run.corners:
        name = corner["name"]
        if name not in access_corners:
            continue
        lines.append((name, f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C",
                      number(run.figure("access", name, "access_ns"), "ns"),
                      number(run.figure("model", name, "model_access_ns"), "ns"),
                      number(run.figure("model", name, "path_access_ns"), "ns"),
                      number(run.figure("model", name, "access_error_pct"), "%")))
    add(table(["corner", "conditions", "access, `access` testbench", "access, model",
               "access, model bench's transistor read", "model error"], lines), "",
        "The read splits as follows, in time after `clk` at half supply, on the slowest read that discharges the "
        "read bitlines in the `access` testbench. The bitline crossing is that of the last bitline to reach the "
        "sense trip, and the trip is the bitline level at which a copy of the read path's sense inverter passes "
        "half supply.", "",
        table(["corner", "`rd_en`", "RWL", "RBL at the trip", "`sout`", "`sae`", "sense trip"],
              [(name, *(number(run.figure("access", name, figure), "ns") for figure in
                        ("t_rd_en_ns", "t_rwl_ns", "t_rbl_trip_ns", "t_sout_ns", "t_sae_ns")),
                number(run.figure("access", name, "sense_trip_v"), "V")) for name in access_corners]), "")
    plot_corner, plot_command = access_plot(plots["access_ss.png"], run, access["worst"][1])
    add(image(plots["access_ss.png"], out, f"one read at {plot_corner}"), "",
        f"A read of word {ones} right after a read of word {zero} in the `access` testbench at {plot_corner} "
        f"(doc/access_ss.png), made from `{shown(run.folder / 'spec' / 'access' / plot_corner)}` by "
        f"`{plot_command}`.", "")

    # supplies and modes
    macro_corners = run.bench_corners("macro")
    add("## Supplies and modes", "",
        "When active, the array and the periphery run on `vdd` through the header. Setting `sleep` moves the array "
        "to `vret` and collapses the periphery rail `vddp`. Every wordline is then clamped to `vss`, the bitlines "
        "float and `dout` is driven low. `vdd` stays on in sleep for the `sleep` buffers, the wordline and `dout` "
        "clamps and the header drive.", "",
        table(["mode", "`sleep`", "`en`", "array rail", "periphery", "`dout`"], [
            ("active", "0", "0 or 1", "`vdd`", "on", "last word read"),
            ("sleep", "1", "0 from the cycle before `sleep` rises", "`vret`", "off", "low"),
            ("wake", "falls", "ignored until the internal `ready` rises", "`vdd`", "rising",
             "valid after the first read"),
        ]), "",
        "After `sleep` falls, the internal `ready` rises at the first falling edge of `clk` that follows both the "
        "fall of `sleep` and `vddp` good, whatever the levels of `clk` and `vddp` at the wake. `clk` may be "
        "high, low or stopped during the wake, and a sleep may be short enough that `vddp` has not collapsed. "
        "The circuit ignores an access before `ready` rises, but the behavioural model of the macro makes such an "
        "access unknown and flags it, so a controller must not rely on it being ignored. The `vret` source feeds "
        "the array alone, and must absorb the charge of the array rail once at each entry to sleep. The hold "
        "margin at 0.95 V covers the lowest retention rail.", "",
        "The `wake` testbench holds the critical path with `vddp` from 0. `sleep` falls with `clk` held high and "
        "the `en` and `we` latches set, and the run ends at the first access (rows `wake_time` and "
        "`wake_wordline`). The `macro` testbench holds the whole macro and starts asleep, with `vddp` at 0 and a "
        "different word in every row. It wakes with `clk` high and every input asserted and reads the 16 words "
        "(row `wake_errors`). After writing checkerboard, reading it back and writing its inverse, it enters "
        "sleep and sleeps with `clk` running until `vdda` has settled on `vret` while `vddp` is still up. It then "
        "wakes with `clk` low under a write at the first rising edge of `clk`, which must be ignored, and reads all "
        "16 words (row `retention`).", "",
        table(figure_header, figure_lines(run, [
            ("wake, `sleep` fall to `vddp` above 95 %", "wake_time"),
            ("highest wordline during the wake", "wake_wordline"),
            ("bit errors after a wake from a collapsed `vddp` with `clk` high", "wake_errors"),
            ("bit errors after a short sleep and a wake with `clk` low under an ignored write", "retention"),
        ])), "",
        "The rails at the end of the short sleep, and the errors of the `macro` testbench, at each corner:", "",
        table(["corner", "`vret`", "`vdda`", "`vddp`", "errors after the first wake",
               "errors after the second wake", "errors in every read"],
              [(corner["name"], number(corner["params"]["vret"], "V"),
                number(run.figure("macro", corner["name"], "sleep_end_vdda_v"), "V"),
                number(run.figure("macro", corner["name"], "sleep_end_vddp_v"), "V"),
                *(number(run.figure("macro", corner["name"], figure)) for figure in
                  ("wake_errors", "retention_errors", "bit_errors")))
               for corner in run.corners if corner["name"] in macro_corners]), "")

    # power
    energy = run.need("read_energy")
    energy_where = energy["worst"][1]
    add("## Power", "",
        f"The row `read_energy` judges the costliest read, 0xFFFF at word {ones} right after 0x0000 at word "
        f"{zero}, in which every address bit toggles, all 16 read bitlines discharge and every `dout` bit rises. "
        "The `energy` testbench holds the critical path and takes the supply energy of each read of word "
        f"{ones} over its own cycle, from its rising edge of `clk` to the next. Word {ones} read "
        "again right after itself, with no pin moving, is shown beside it. Standby current is the sum of the "
        "`vdd` and `vret` currents in sleep with `vret` at 1.05 V, after the rails have settled.", "",
        table(figure_header, [
            *figure_lines(run, [(f"read energy, word {ones} after word {zero}", "read_energy")]),
            (f"read energy, word {ones} after itself", "not judged",
             number(run.figure("energy", energy_where, "read_energy_repeat_pj"), "pJ"), energy_where,
             energy["view"]),
            *figure_lines(run, [
                ("standby current", "standby"),
                ("standby current, hot (stretch)", "standby_hot"),
            ]),
        ]), "")

    # model
    add("## Model", "",
        "The Python model weighs the read current of the selected cell against the keeper and the leakage of the "
        "15 unselected cells, with their mismatch spread, times the replica bitline in the same way, and takes its "
        "parameters from the cell benches at the same corner. A word fails when `sae` or one of its bits puts "
        "`dout` past 8 ns after the clock, or when the leakage overcomes the keeper within a cycle. Its figures "
        "are estimates.", "",
        table(["corner", "word-error probability", "standby current"],
              [(name, number(run.figure("model", name, "word_error_probability")),
                number(run.figure("model", name, "model_standby_na"), "nA")) for name in run.bench_corners("model")]),
        "")

    # hold stability
    hold = run.need("hold_snm")
    if not hold["samples"]:
        raise DatasheetError("the row hold_snm has no mismatch samples")
    add("## Hold stability", "",
        "The hold static noise margin is the side of the largest square in the smaller lobe of the butterfly of "
        "one cell in hold, with both bitlines high and the wordlines low. The row takes the worst of "
        f"{hold['samples']} mismatch samples at each corner.", "",
        table(figure_header, figure_lines(run, [
            ("hold SNM at 0.95 V", "hold_snm"),
            ("hold SNM at 0.8 V (stretch)", "hold_snm_0v8"),
        ])), "",
        image(plots["snm_butterfly.png"], out, "hold butterfly at 0.95 V"), "",
        "Hold butterflies at 0.95 V of the typical cell and the worst one (doc/snm_butterfly.png), made from "
        f"{plot_source(plots['snm_butterfly.png'], run.folder)}.", "")

    # area
    area = column_figure(column, column_folder, "column.area_um2")
    wiring = column_figure(column, column_folder, "column.wiring_fF")
    source = f"`{shown(column_folder)}`"
    add("## Area", "",
        "Only the read column (16 cells, precharge, keeper, sense inverter and write driver) is drawn. The decoder, "
        "control, io and header are not drawn, so the area of the whole macro is not given. The area of 16 "
        "columns is an estimate that takes them as abutted.", "",
        table(["figure", "value", "source"], [
            ("column, drawn", number(area, "um2"), f"`column.area_um2` of {source}"),
            ("16 columns (estimate)", number(16 * area, "um2"), "16 times the drawn column"),
            ("extracted wiring of the column", number(wiring, "fF"), f"`column.wiring_fF` of {source}"),
        ]), "",
        f"The column's own sign-off ended in {column['verdict'] or 'no verdict'}, with this row on the extracted "
        "column:", "",
        table(["row", "limit", "value", "where", "status"],
              [(line["Row"], f"{line['Limit']} {line['Unit']}".strip(), f"{line['Worst']} {line['Unit']}".strip(),
                line["Where"], line["Status"]) for line in column["rows"]]), "",
        image(plots["column.png"], out, "drawn column"), "",
        f"The drawn column (doc/column.png), made from {plot_source(plots['column.png'], run.folder)}.", "")

    # every row
    add("## Sign-off rows", "",
        "Every row of the run is listed with its worst figure, and the view that its testbench simulates. signoff "
        "itself calls every transistor row \"on the schematic\", because the periphery of the macro is not drawn.",
        "",
        table(["row", "limit", "figure", "where", "view", "status"],
              [(f"`{row['name']}`" + " (stretch)" * row["stretch"], limit_text(row), row_figure(row), row_where(row),
                row["view"], row["status"]) for row in rows.values()]), "")

    # estimates and unmet rows
    add("## Estimates and unmet rows", "",
        "These figures are estimates:", "",
        "- the model's access time, word-error probability and standby current,",
        "- every figure of a whole-macro or critical-path testbench, as far as it rests on the estimated wire "
        "loads of the decoder, control, io and header, which are simulated from their schematics,",
        "- the figures of the `access`, `energy` and `wake` testbenches, as far as the loads of the critical path "
        "stand in for the cells and columns that it does not hold,",
        "- the area of 16 columns, which leaves out the periphery.", "")
    unmet = [row for row in rows.values() if row["status"] != "met"]
    if not unmet:
        add("Every row is met in this run.", "")
        return "\n".join(text)
    lines = []
    for row in unmet:
        reason = reason_for(reasons, f"{run.name}:spec:{row['name']}")
        if row["stretch"] and not reason:
            reason = "a stretch row, which gates nothing"
        lines.append((f"`{row['name']}`", row["status"], row_figure(row),
                      reason or "no reason is recorded in signoff/pending"))
    add("These rows are not met in this run, for the reasons recorded in signoff/pending:", "",
        table(["row", "status", "figure", "reason"], lines), "")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pukora datasheet from one sign-off run.")
    parser.add_argument("run", help="the output folder of signoff run signoff/pukora.toml")
    parser.add_argument("--column", default=ROOT / "build/signoff/column",
                        help="the output folder of signoff run signoff/column.toml")
    parser.add_argument("--config", default=ROOT / "signoff/pukora.toml")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    parser.add_argument("--out", default=ROOT / "doc/datasheet.md")
    parser.add_argument("--plots", default=ROOT / "doc", help="the folder of the plots that the datasheet shows")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        run = Run(arguments.run, arguments.config)
        column = read_column(arguments.column)
        reasons = pending_reasons(arguments.pending)
        if reasons is None and any(row["status"] != "met" and not row["stretch"] for row in run.rows.values()):
            raise DatasheetError(f"{shown(arguments.pending)}: missing, and unmet rows need its reasons")
        plots = {}
        for name in ("access_ss.png", "snm_butterfly.png", "column.png"):
            plots[name] = Path(arguments.plots) / name
            if not plots[name].is_file():
                raise DatasheetError(f"{shown(plots[name])}: missing")
        text = datasheet(run, column, Path(arguments.column), out, reasons, plots)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    print(f"wrote {shown(out)} from {shown(arguments.run)}")


if __name__ == "__main__":
    main()
