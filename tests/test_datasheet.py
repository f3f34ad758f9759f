import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import plot_access  # noqa: E402
import plot_snm  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
from waveforms import table, write_wrdata  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.8
PATH_VIEW = "critical path, extracted column 0, schematic periphery"
WHOLE_VIEW = "extracted column with schematic periphery"


def record_plot(path, source, command="python3 doc/plot_access.py ACCESS_TXT OUT_PNG"):
    """A small PNG carrying the folder and command that a plot script records."""
    info = PngInfo()
    if source is not None:
        info.add_text("Source", str(source))
        info.add_text("Comment", command)
    Image.new("RGB", (8, 8), "white").save(path, pnginfo=info)


def copy_case(tmp_path):
    """The fixture's run, column run, configuration, pending list and plots in a folder of their own."""
    for name in ("run", "column"):
        shutil.copytree(CASES / name, tmp_path / name)
    for name in ("pukora.toml", "pukora.limits.toml", "pending"):
        shutil.copy(CASES / name, tmp_path / name)
    config = tmp_path / "pukora.toml"
    config.write_text(config.read_text().replace("tests/cases/datasheet/", str(tmp_path) + "/"))
    plots = tmp_path / "plots"
    plots.mkdir()
    for name in ("snm_butterfly.png", "column.png"):
        shutil.copy(ROOT / "doc" / name, plots / name)
    record_plot(plots / "access_ss.png", tmp_path / "run" / "spec" / "access" / "ss_1v62_0c")
    return tmp_path


def generate(case, run=None):
    out = case / "datasheet.md"
    datasheet.main([str(run or case / "run"), "--config", str(case / "pukora.toml"), "--pending",
                    str(case / "pending"), "--column", str(case / "column"), "--out", str(out),
                    "--plots", str(case / "plots")])
    return out.read_text()


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def drop_line(path, start, count=1):
    """Drops the lines that begin with start, which must be count of them."""
    lines = path.read_text().split("\n")
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - count
    path.write_text("\n".join(kept))


@pytest.fixture
def case(tmp_path):
    return copy_case(tmp_path)


# known answer

def test_rows(case):
    lines = generate(case).split("\n")
    for line in (
        f"| `access_time` | at most 8 ns | 5.069 ns | ss_1v62_0c | {PATH_VIEW} | met |",
        "| `hold_snm` | at least 120 mV | 205.5 mV | ff_1v98_70c vdd=0.95 sample 1 (worst of 9) | schematic | met |",
        "| `write_time` | at most 5 ns | 0.2697 ns | ss_1v62_0c sample 2 (worst of 3) | schematic | met |",
        f"| `wl_off_margin` | at least 0.3 ns | 0.4134 ns | ff_1v98_70c (worst of 3) | {PATH_VIEW} | met |",
        f"| `dout_edges` | at most 1 | 1 | ss_1v62_0c | {PATH_VIEW} | met |",
        "| `model_agreement` | at most 15 % | 17.49 % | ss_1v62_0c (worst of 3) | model | missed |",
        "| `bist_bench` | at most 0 | 0 | tt_1v80_27c | logic | met |",
        "| `bist_setup_slack` | at least 0 ns | 5.704 ns | tt_1v80_27c | logic | met |",
        f"| `standby_hot` (stretch) | at most 1000 nA | 1200 nA | ff_1v98_70c vret=1.05 | {WHOLE_VIEW} | missed |",
        f"| `retention` | at most 0 bits | 0 bits | tt_1v80_27c (worst of 3) | {WHOLE_VIEW} | met |",
        f"| `wake_wordline` | at most 0.2 V | 0.1158 V | ss_1v62_0c (worst of 3) | {PATH_VIEW} | met |",
    ):
        assert line in lines


def test_access_and_model_by_corner(case):
    lines = generate(case).split("\n")
    # the model's ss figures are in run.log, the others in command.log
    assert "| tt_1v80_27c | tt, 1.8 V, 27 C | 3.612 ns | 3.9 ns | 3.672 ns | 6.209 % |" in lines
    assert "| ss_1v62_0c | ss, 1.62 V, 0 C | 5.069 ns | 5.87 ns | 4.996 ns | 17.49 % |" in lines
    assert "| ff_1v98_70c | ff, 1.98 V, 70 C | 2.839 ns | 2.9 ns | 2.813 ns | 3.093 % |" in lines
    assert "| ss_1v62_0c | 0.5211 ns | 0.7883 ns | 1.194 ns | 1.44 ns | 4.405 ns | 0.7903 V |" in lines
    assert "| ff_1v98_70c | 0.2388 ns | 0.377 ns | 0.5812 ns | 0.6978 ns | 2.272 ns | 1.012 V |" in lines
    assert "| access time, `clk` to `dout`, at ss_1v62_0c |  | 8 | ns |" in lines
    assert "| tt_1v80_27c | 1.2e-12 | 8.1 nA |" in lines
    assert "| ss_1v62_0c | 4.5e-09 | 2.4 nA |" in lines


def test_access_text(case):
    text = generate(case)
    assert "The `access` testbench holds the critical path of the macro" in text
    assert "holds the whole macro" not in text.split("## Supplies")[0]
    assert datasheet.access_sequence(stimulus.access_cycles()) in text
    assert f"made from `{case / 'run' / 'spec' / 'access' / 'ss_1v62_0c'}` by " \
           "`python3 doc/plot_access.py ACCESS_TXT OUT_PNG`." in text


def test_access_sequence():
    cycles = [stimulus.Cycle("write", 5, 0x0000), stimulus.Cycle("write", 10, 0xFFFF),
              stimulus.Cycle("read", 5), stimulus.Cycle("read", 10), stimulus.Cycle("read", 10),
              stimulus.Cycle("read", 5), stimulus.Cycle("read", 10)]
    assert datasheet.access_sequence(cycles) == ("It writes 0x0000 to word 5 and 0xFFFF to word 10, then reads "
                                                 "word 5, word 10, word 10, word 5 and word 10, in that order")


def test_wake_and_sleep(case):
    text = generate(case)
    lines = text.split("\n")
    assert f"| wake, `sleep` fall to `vddp` above 95 % | at most 100 ns | 1.161 ns | ss_1v62_0c (worst of 3) " \
           f"| {PATH_VIEW} |" in lines
    assert "| bit errors after a wake from a collapsed `vddp` with `clk` high | at most 0 bits | 0 bits " \
           f"| tt_1v80_27c (worst of 3) | {WHOLE_VIEW} |" in lines
    assert "| bit errors after a short sleep and a wake with `clk` low under an ignored write | at most 0 bits " \
           f"| 0 bits | tt_1v80_27c (worst of 3) | {WHOLE_VIEW} |" in lines
    assert "| ss_1v62_0c | 0.95 V | 0.9531 V | 1.558 V | 0 | 0 | 0 |" in lines
    assert "1 us" not in text
    assert "the behavioural model of the macro makes such an access unknown and flags it" in text


def test_power_area_and_reasons(case):
    text = generate(case)
    lines = text.split("\n")
    assert lines[0] == f"<!-- generated by python3 doc/datasheet.py {case / 'run'} --column {case / 'column'}, " \
                       "the command that make datasheet runs -->"
    assert f"| read energy, word 10 after word 5 | at most 4 pJ | 4.244 pJ | tt_1v80_27c | {PATH_VIEW} |" in lines
    assert f"| read energy, word 10 after itself | not judged | 3.29 pJ | tt_1v80_27c | {PATH_VIEW} |" in lines
    assert f"| standby current | at most 80 nA | 9.332 nA | tt_1v80_27c vret=1.05 | {WHOLE_VIEW} |" in lines
    assert f"| column, drawn | 168 um2 | `column.area_um2` of `{case / 'column'}` |" in lines
    assert "| 16 columns (estimate) | 2689 um2 | 16 times the drawn column |" in lines
    assert "| `read_energy` | missed | 4.244 pJ | 4.24 pJ at tt on the worst read, word 10 (0xFFFF) right after " \
           "word 5 (0x0000), against 4 pJ |" in lines
    assert "| `model_agreement` | missed | 17.49 % | the model's access time at ss is 17.5 % " \
           "over the critical-path read |" in lines
    assert "| `bist_hold_slack` | missed | -0.0412 ns | no reason is recorded in signoff/pending |" in lines
    assert "| `standby_hot` | missed | 1200 nA | a stretch row, which gates nothing |" in lines
    assert "| `bist_bench` |" not in text.split("## Estimates")[1]
    assert "not measured" not in text


# worst of several values

@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_worst_in_either_order(case, order):
    values = case / "run" / "spec" / "values.csv"
    header, *lines = values.read_text().strip().split("\n")
    values.write_text("\n".join([header, *lines[::order]]) + "\n")
    lines = generate(case).split("\n")
    assert "| `hold_snm` | at least 120 mV | 205.5 mV | ff_1v98_70c vdd=0.95 sample 1 (worst of 9) " \
           "| schematic | met |" in lines
    assert "| `write_time` | at most 5 ns | 0.2697 ns | ss_1v62_0c sample 2 (worst of 3) | schematic | met |" in lines
    assert f"| wake, `sleep` fall to `vddp` above 95 % | at most 100 ns | 1.161 ns | ss_1v62_0c (worst of 3) " \
           f"| {PATH_VIEW} |" in lines


@pytest.mark.parametrize("values", [[(212.0, "a"), (205.5, "b")], [(205.5, "b"), (212.0, "a")]])
def test_worst_of_lower_bound(values):
    assert datasheet.worst((120.0, None), values) == (205.5, "b")


@pytest.mark.parametrize("values", [[(0.21, "a"), (0.27, "b")], [(0.27, "b"), (0.21, "a")]])
def test_worst_of_upper_bound(values):
    assert datasheet.worst((None, 5.0), values) == (0.27, "b")


@pytest.mark.parametrize("values", [[(1.2, "a"), (1.9, "b")], [(1.9, "b"), (1.2, "a")]])
def test_worst_of_window(values):
    # 1.2 is 0.2 above the floor, 1.9 is 0.1 below the ceiling
    assert datasheet.worst((1.0, 2.0), values) == (1.9, "b")


def test_energy_beside_the_worst_corner(case):
    # with two energy runs the repeated read is the one at the corner of the worst read
    replace_in(case / "pukora.limits.toml", 'figure = "energy.read_energy_pj"\nmax = 4\nunit = "pJ"\n'
               'corners = ["tt_1v80_27c"]', 'figure = "energy.read_energy_pj"\nmax = 4\nunit = "pJ"\n'
               'corners = ["tt_1v80_27c", "ff_1v98_70c"]')
    replace_in(case / "run" / "spec" / "values.csv", "read_energy,tt_1v80_27c,4.24361,pJ,schematic",
               "read_energy,tt_1v80_27c,4.24361,pJ,schematic\nread_energy,ff_1v98_70c,3.91,pJ,schematic")
    replace_in(case / "run" / "spec" / "table.md", "| 4.2436 | pJ | tt_1v80_27c | 4.2436 | 4.2436 |",
               "| 4.2436 | pJ | tt_1v80_27c | 3.91 | 4.2436 |")
    shutil.copytree(case / "run" / "spec" / "energy" / "tt_1v80_27c", case / "run" / "spec" / "energy" / "ff_1v98_70c")
    replace_in(case / "run" / "spec" / "energy" / "ff_1v98_70c" / "post.log", "read_energy_repeat_pj = 3.29047",
               "read_energy_repeat_pj = 2.5")
    lines = generate(case).split("\n")
    assert f"| read energy, word 10 after itself | not judged | 3.29 pJ | tt_1v80_27c | {PATH_VIEW} |" in lines


def worded_cycles(words):
    return [stimulus.Cycle("write", 5, 0), stimulus.Cycle("write", 10, 0xFFFF)] + \
        [stimulus.Cycle("read", word) for word in words]


@pytest.mark.parametrize("words, index", [
    ([5, 10, 10, 5, 10], 3),
    ([10, 5, 10, 10, 5], 4),
    ([10, 10, 5, 5, 10], 6),
], ids=["word 5 first", "word 10 first", "repeats before"])
def test_plotted_read(words, index):
    assert plot_access.toggling_read(worded_cycles(words)) == index


def test_plotted_read_missing():
    with pytest.raises(MeasureError):
        plot_access.toggling_read(worded_cycles([10, 10, 5, 5]))


def test_plotted_read_of_the_bench():
    cycles = stimulus.access_cycles()
    assert cycles[plot_access.READ] == stimulus.Cycle("read", stimulus.ONES_WORD)
    assert cycles[plot_access.READ - 1] == stimulus.Cycle("read", stimulus.ZERO_WORD)
    assert not any(cycles[k].op == "read" and cycles[k].addr == stimulus.ONES_WORD
                   and cycles[k - 1].op == "read" and cycles[k - 1].addr == stimulus.ZERO_WORD
                   for k in range(1, plot_access.READ))


def access_data(path, end_ns):
    edge = stimulus.benches()["access"].edge(plot_access.READ)
    signals = {name: [(0.0, 0.0), (edge, 0.0), (edge + 0.5 + k * 0.5, SUPPLY), (end_ns, SUPPLY)]
               for k, (name, _) in enumerate(plot_access.TRACES)}
    write_wrdata(path, table(signals, end_ns))


def test_access_plot_round_trip(case):
    data = case / "run" / "spec" / "access" / "ss_1v62_0c" / "access.txt"
    out = case / "plots" / "access_ss.png"
    access_data(data, stimulus.benches()["access"].edge(plot_access.READ) + 10.0)
    plot_access.main(["plot_access.py", str(data), str(out)])
    text = generate(case)
    assert f"made from `{data.parent}` by `python3 doc/plot_access.py {data} {out}`." in text


def test_access_plot_short_run(case):
    data = case / "run" / "spec" / "access" / "ss_1v62_0c" / "access.txt"
    access_data(data, stimulus.benches()["access"].edge(plot_access.READ) + 2.0)
    with pytest.raises(SystemExit) as stop:
        plot_access.main(["plot_access.py", str(data), str(case / "out.png")])
    assert "before the read" in str(stop.value.code)
    assert not (case / "out.png").exists()


# inputs that must stop the datasheet

def fails(case, run=None):
    with pytest.raises(SystemExit) as stop:
        generate(case, run)
    assert stop.value.code not in (0, None)
    assert not (case / "datasheet.md").exists()
    return str(stop.value.code)


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_table(case, name):
    (case / "run" / "spec" / name).unlink()
    fails(case)


def test_missing_run(case):
    fails(case, case / "nothing")


@pytest.mark.parametrize("folder", ["model/tt_1v80_27c", "access/ff_1v98_70c", "energy/tt_1v80_27c",
                                    "macro/ss_1v62_0c"])
def test_bench_folder_missing(case, folder):
    shutil.rmtree(case / "run" / "spec" / folder)
    assert "printed" in fails(case)


@pytest.mark.parametrize("log, name", [
    ("access/ff_1v98_70c/post.log", "t_sae_ns"),
    ("access/tt_1v80_27c/post.log", "sense_trip_v"),
    ("energy/tt_1v80_27c/post.log", "read_energy_repeat_pj"),
    ("macro/ss_1v62_0c/post.log", "sleep_end_vdda_v"),
    ("macro/ff_1v98_70c/post.log", "retention_errors"),
    ("model/ss_1v62_0c/run.log", "path_access_ns"),
])
def test_figure_missing_from_run(case, log, name):
    drop_line(case / "run" / "spec" / log, f"{name} =")
    assert f"no {name} printed" in fails(case)


@pytest.mark.parametrize("log, old, new", [
    ("model/tt_1v80_27c/command.log", "model_access_ns = 3.9", "model_access_ns = fast"),
    ("energy/tt_1v80_27c/post.log", "read_energy_repeat_pj = 3.29047", "read_energy_repeat_pj = nan"),
    ("macro/tt_1v80_27c/post.log", "sleep_end_vddp_v = 1.76118", "sleep_end_vddp_v = high"),
], ids=["model", "energy", "macro"])
def test_garbled_log(case, log, old, new):
    replace_in(case / "run" / "spec" / log, old, new)
    fails(case)


def test_figure_printed_twice(case):
    log = case / "run" / "spec" / "model" / "ff_1v98_70c" / "command.log"
    log.write_text(log.read_text() + "model_access_ns = 3.1\n")
    fails(case)


def test_row_not_measured(case):
    replace_in(case / "run" / "spec" / "table.md", "| at least 0 | 5.7041 | ns | tt_1v80_27c | 5.7041 | 5.7041 "
               "| met on the schematic |", "| at least 0 |  | ns |  |  |  | not measured |")
    drop_line(case / "run" / "spec" / "values.csv", "bist_setup_slack,")
    assert "bist_setup_slack: not measured" in fails(case)


def test_row_missing_from_run(case):
    config = case / "pukora.toml"
    blocks = config.read_text().split("\n\n")
    config.write_text("\n\n".join(block for block in blocks if 'name = "wake_wordline"' not in block))
    drop_line(case / "run" / "spec" / "table.md", "| highest wordline from the fall of sleep")
    drop_line(case / "run" / "spec" / "values.csv", "wake_wordline,", count=3)
    assert "no row wake_wordline" in fails(case)


@pytest.mark.parametrize("old, new", [
    ("| tt_1v80_27c | 0 | 0 | met on the schematic |", "| tt_1v80_27c | 0 | met on the schematic |"),
    ("| Row | Limit |", "| Name | Limit |"),
    ("| at most 8 | 5.0693 |", "| below 8 | 5.0693 |"),
    ("| at most 8 | 5.0693 |", "| at most 8 | 5.06x |"),
    ("| 205.5 | mV |", "| 215.5 | mV |"),
    ("| 17.494 | missed on the schematic |", "| 17.494 | passed |"),
    ("| 0.41341 | 0.86896 | met on the schematic |", "| 0.41341 | 0.86896 | not measured |"),
    ("model access time against", "model access delay against"),
], ids=["short row", "header", "limit words", "worst not a number", "worst not the values'", "status",
        "figures without status", "row not configured"])
def test_garbled_table(case, old, new):
    replace_in(case / "run" / "spec" / "table.md", old, new)
    fails(case)


def test_empty_table(case):
    (case / "run" / "spec" / "table.md").write_text("")
    fails(case)


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist"),
    ("access_time,ss_1v62_0c,5.06934,ns", "access_time,ss_1v62_0c,5.06934 ns,ns"),
    ("access_time,ss_1v62_0c,5.06934,ns", "access_time,ss_1v62_0c,nan,ns"),
    ("access_time,ss_1v62_0c,5.06934,ns,schematic", "access_time,ss_1v62_0c"),
    ("read_energy,", "read_power,"),
    ("ff_1v98_70c vdd=0.95 sample 1,205.5", "ff_1v98_70c vdd=0.95 sample 1,195.5"),
], ids=["header", "unit in value", "nan", "short line", "unknown row", "worst not the table's"])
def test_garbled_values(case, old, new):
    replace_in(case / "run" / "spec" / "values.csv", old, new)
    fails(case)


@pytest.mark.parametrize("source, message", [
    (None, "not from an access run"),
    ("build/runE/spec/access/ss_1v62_0c", "not from an access run"),
    ("run/spec/energy/tt_1v80_27c", "not from an access run"),
    ("run/spec/access/sf_1v62_0c", "not a corner of the run"),
], ids=["no record", "earlier run", "other bench", "other corner"])
def test_access_plot_not_of_this_run(case, source, message):
    record_plot(case / "plots" / "access_ss.png", case / source if source and source.startswith("run") else source)
    assert message in fails(case)


def test_access_plot_of_the_first_release(case):
    shutil.copy(ROOT / "doc" / "access_ss.png", case / "plots" / "access_ss.png")
    assert "plot_access.py" in fails(case)


def test_access_plot_garbled(case):
    (case / "plots" / "access_ss.png").write_text("not a picture")
    fails(case)


def test_corner_without_retention_rail(case):
    replace_in(case / "pukora.limits.toml", "temp = 70\nparams = {vret = 1.05}\n", "temp = 70\n")
    assert "sets no vret" in fails(case)


def test_bench_without_view(case):
    replace_in(case / "pukora.limits.toml", 'figure = "bist.failures"', 'figure = "march.failures"')
    fails(case)


def test_limit_not_the_configured_one(case):
    replace_in(case / "pukora.limits.toml", "max = 8\n", "max = 9\n")
    fails(case)


def test_missing_column_run(case):
    (case / "column" / "report.json").unlink()
    fails(case)


@pytest.mark.parametrize("old, new", [
    ('"column.area_um2": 168.036, ', ""),
    ('"column.wiring_fF": 95.52109', '"column.wiring_fF": "wide"'),
], ids=["no area", "wiring not a number"])
def test_column_figure_missing(case, old, new):
    replace_in(case / "column" / "report.json", old, new)
    fails(case)


def test_column_row_not_measured(case):
    replace_in(case / "column" / "spec" / "table.md", "| at least 150 | 962.14 | mV | ff_1v98_70c | 962.14 | 962.14 "
               "| met |", "| at least 150 |  | mV |  |  |  | not measured |")
    fails(case)


def test_missing_pending_with_unmet_rows(case):
    (case / "pending").unlink()
    fails(case)


def test_command_line_exit(case):
    (case / "run" / "spec" / "values.csv").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), str(case / "run"), "--config",
                           str(case / "pukora.toml"), "--pending", str(case / "pending"), "--column",
                           str(case / "column"), "--out", str(case / "datasheet.md"), "--plots",
                           str(case / "plots")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "values.csv: missing" in done.stderr


def test_every_configured_bench_has_a_view():
    config = datasheet.load_config(ROOT / "signoff" / "pukora.toml")
    benches = {row["figure"].rpartition(".")[0] for row in config["spec"]}
    assert benches <= set(datasheet.VIEWS)
    assert {bench["name"] for bench in config["bench"]} <= set(datasheet.VIEWS)


# the butterfly plot

def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst last"])
def test_worst_sample(tmp_path, order):
    lines = ["hold_snm,tt_1v80_27c vdd=0.95 sample 1,389.6,mV,schematic",
             "hold_snm_0v8,fs_1v98_70c vdd=0.8 sample 13,114.9,mV,schematic",
             "hold_snm,fs_1v98_70c vdd=0.95 sample 13,205.5,mV,schematic",
             "hold_snm,ss_1v62_0c vdd=0.95 sample 4,211.0,mV,schematic"]
    write_values(tmp_path / "values.csv", lines[::order])
    assert plot_snm.worst_sample(tmp_path / "values.csv") == ("fs_1v98_70c vdd=0.95 sample 13", 205.5)


def test_worst_sample_missing(tmp_path):
    with pytest.raises(MeasureError):
        plot_snm.worst_sample(tmp_path / "values.csv")


@pytest.mark.parametrize("lines", [
    ["hold_snm_0v8,fs_1v98_70c vdd=0.8 sample 13,114.9,mV,schematic"],
    ["hold_snm,fs_1v98_70c vdd=0.95 sample 13,wide,mV,schematic"],
    ["hold_snm,,205.5,mV,schematic"],
], ids=["no hold_snm", "not a number", "no place"])
def test_worst_sample_garbled(tmp_path, lines):
    write_values(tmp_path / "values.csv", lines)
    with pytest.raises(MeasureError):
        plot_snm.worst_sample(tmp_path / "values.csv")


def test_folder_of_sample():
    assert plot_snm.folder_of("build/runG", "fs_1v98_70c vdd=0.95 sample 13") == \
        Path("build/runG/spec/snm/fs_1v98_70c_vdd_0.95_sample_13")


def inverter(threshold, supply):
    """Ideal step: output high below threshold, low above it."""
    return [0.0, threshold, threshold, supply], [supply, supply, 0.0, 0.0]


def test_margin_square_upper_lobe():
    # q trips at 0.7 V and qb at 0.9 V: the upper left lobe is 0.7 V wide and the smaller one
    q, qb, side = plot_snm.margin_square(*inverter(0.7, SUPPLY), *inverter(0.9, SUPPLY))
    assert side == pytest.approx(0.7, abs=1e-9)
    assert q == pytest.approx(0.0, abs=1e-9)
    assert 0.9 - 1e-9 <= qb <= 1.1 + 1e-9


def test_margin_square_lower_lobe():
    q, qb, side = plot_snm.margin_square(*inverter(0.9, SUPPLY), *inverter(0.7, SUPPLY))
    assert side == pytest.approx(0.7, abs=1e-9)
    assert qb == pytest.approx(0.0, abs=1e-9)
    assert 0.9 - 1e-9 <= q <= 1.1 + 1e-9


def test_margin_square_empty_lobe():
    # q stuck low leaves the butterfly one lobe, which has no square
    with pytest.raises(MeasureError):
        plot_snm.margin_square(*inverter(0.7, SUPPLY), [0.0, SUPPLY], [0.0, 0.0])
