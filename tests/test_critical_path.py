import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import critical_path  # noqa: E402
import stimulus  # noqa: E402
from critical_path import PathError  # noqa: E402


@pytest.fixture(scope="module")
def generated():
    if not critical_path.EXTRACTED_COLUMN.is_file():
        pytest.fail("build/extracted/column.spice is missing: make build/extracted/column.spice")
    return critical_path.netlist()


def subcircuit_devices(text, name):
    """Kit devices of one subcircuit of a netlist as (name, nodes, parameters)."""
    body = critical_path.subcircuits(text, "test")[name]["elements"]
    found = []
    for words in body:
        nodes, model, given = critical_path.instance(words)
        if critical_path.is_device(model):
            found.append((words[0], nodes, model, {key: critical_path.number(v) for key, v in given.items()}))
    return found


# reading the cells

def test_parameter_expressions():
    assert critical_path.value("0.42", {}) == pytest.approx(0.42)
    assert critical_path.value("{0.29*wn}", {"wn": 1.26}) == pytest.approx(0.3654)
    assert critical_path.value("{2*wp+0.58}", {"wp": 0.84}) == pytest.approx(2.26)
    with pytest.raises(PathError):
        critical_path.value("{0.29*wq}", {"wn": 1.26})
    with pytest.raises(PathError):
        critical_path.value("0.4x2", {})


def test_junctions_through_the_gates():
    cells = critical_path.library()
    # the write driver's nand on wbl: one nfet and two pfets at its instance's widths
    area, perimeter = critical_path.junctions(cells, "writedriver", "wbl", "nfet")
    assert area == pytest.approx(0.29 * 1.26) and perimeter == pytest.approx(2 * 1.26 + 0.58)
    area, perimeter = critical_path.junctions(cells, "writedriver", "wbl", "pfet")
    assert area == pytest.approx(2 * 0.29 * 0.84) and perimeter == pytest.approx(2 * (2 * 0.84 + 0.58))
    # the cell's read transistor is the only device on rbl
    assert critical_path.junctions(cells, "bitcell", "rbl", "nfet") == pytest.approx((0.06, 0.7))
    assert critical_path.junctions(cells, "bitcell", "rbl", "pfet") == (0.0, 0.0)


def test_other_rows_hold_the_checkerboard():
    other = [row for row in range(stimulus.WORDS) if row not in stimulus.PATH_ROWS]
    assert [critical_path.stored_bit(row, 1) for row in other] == [row % 2 for row in other]
    assert [critical_path.stored_bit(row, 0) for row in other] == [1 - row % 2 for row in other]


# the generated netlist

def test_committed_netlist_is_the_generated_one(generated):
    assert (ROOT / "benches" / "path.sp").read_text() == generated


def test_top_level_keeps_column_0_drawn(generated):
    top = critical_path.subcircuits(generated, "path")[stimulus.PATH_TOP]
    assert top["ports"] == critical_path.subcircuits((ROOT / "cells" / "pukora.sp").read_text(), "pukora")[
        stimulus.WHOLE_TOP]["ports"]
    models = {words[0]: words[-1] for words in top["elements"] if words[0].startswith("xcol")}
    assert models == {"xcol0": "column",
                      **{f"xcol{bit}": critical_path.PATH_COLUMNS[bit % 2] for bit in range(1, 16)}}
    for block in ("xhead", "xctl", "xio", "xdec"):
        assert any(words[0] == block for words in top["elements"]), block


@pytest.mark.parametrize("parity", [0, 1])
def test_bitline_junctions_match_the_drawn_column(generated, parity):
    column = critical_path.subcircuits(critical_path.EXTRACTED_COLUMN.read_text(), "extraction")["column"]
    drawn = critical_path.extracted_devices(column["elements"])
    cells = critical_path.library()
    name = critical_path.PATH_COLUMNS[parity]
    devices = subcircuit_devices(generated, name)
    kept = [words for words in critical_path.subcircuits(generated, "path")[name]["elements"]
            if words[-1] in ("bitcell", "readpath", "writedriver")]
    for net in critical_path.BITLINES:
        area = perimeter = 0.0
        for _, (drain, _, source, _), model, given in devices:
            if "nfet" in model:
                for terminal, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
                    if terminal == net:
                        area += given[a] * given.get("m", 1)
                        perimeter += given[p] * given.get("m", 1)
        for words in kept:
            nodes, model, _ = critical_path.instance(words)
            for port, node in zip(cells[model]["ports"], nodes):
                if node == net:
                    more = critical_path.junctions(cells, model, port, "nfet")
                    area, perimeter = area + more[0], perimeter + more[1]
        expected = critical_path.extracted_junctions(drawn, net, "nfet")
        assert area == pytest.approx(expected[0], rel=1e-3), net
        assert perimeter == pytest.approx(expected[1], rel=1e-3), net


@pytest.mark.parametrize("parity", [0, 1])
def test_read_stacks_of_the_other_rows(generated, parity):
    devices = {name: (nodes, given) for name, nodes, _, given in
               subcircuit_devices(generated, critical_path.PATH_COLUMNS[parity])}
    on_rbl = {name: nodes for name, (nodes, _) in devices.items() if "rbl" in (nodes[0], nodes[2])}
    other = [row for row in range(stimulus.WORDS) if row not in stimulus.PATH_ROWS]
    assert sorted(nodes[1] for nodes in on_rbl.values()) == sorted(f"rwl{row}" for row in other)
    # a row holding 1 has its stack's lower device on, a row holding 0 has it off
    for name, nodes in on_rbl.items():
        row = int(nodes[1][3:])
        assert nodes[2] == ("rn_one" if critical_path.stored_bit(row, parity) else "rn_zero"), name
    assert devices["xpd_one"][0][1] == "q_one" and devices["xpd_zero"][0][1] == "q_zero"
    assert devices["xpd_one"][1]["m"] == devices["xpd_zero"][1]["m"] == 7


@pytest.mark.parametrize("parity", [0, 1])
def test_other_rows_share_one_latch_a_bit(generated, parity):
    devices = {name: nodes for name, nodes, _, _ in subcircuit_devices(generated, critical_path.PATH_COLUMNS[parity])}
    for group, high, low in (("one", "q_one", "qb_one"), ("zero", "qb_zero", "q_zero")):
        driving_high = [nodes for name, nodes in devices.items() if nodes[0] == high and name.startswith("xp")]
        driving_low = [nodes for name, nodes in devices.items() if nodes[0] == low and name.startswith("xp")]
        # the high node's inverter takes vss for the low node, the low node's inverter the high node
        assert sorted(nodes[1] for nodes in driving_high) == ["vss", "vss"], group
        assert sorted(nodes[1] for nodes in driving_low) == [high, high], group
    # each row's write transistors reach its group's storage nodes
    for row in range(stimulus.WORDS):
        if row in stimulus.PATH_ROWS:
            continue
        group = "one" if critical_path.stored_bit(row, parity) else "zero"
        assert devices[f"xws{row}_wbl"][2] == f"q_{group}" and devices[f"xws{row}_wblb"][2] == f"qb_{group}"


@pytest.mark.parametrize("parity", [0, 1])
def test_every_row_loads_its_wordlines_in_every_column(generated, parity):
    name = critical_path.PATH_COLUMNS[parity]
    devices = subcircuit_devices(generated, name)
    cells = [words for words in critical_path.subcircuits(generated, "path")[name]["elements"]
             if words[-1] == "bitcell"]
    for row in range(stimulus.WORDS):
        for line, per_cell in (("rwl", 1), ("wwl", 2)):
            gates = [given for _, nodes, _, given in devices if nodes[1] == f"{line}{row}"]
            held = [words for words in cells if f"{line}{row}" in words]
            if row in stimulus.PATH_ROWS:
                assert not gates and len(held) == 1, (line, row)
            else:
                assert len(gates) == per_cell and not held, (line, row)
                assert all(given["w"] == pytest.approx(0.42) and given["l"] == pytest.approx(0.15)
                           and "m" not in given for given in gates)
    top = subcircuit_devices(generated, stimulus.PATH_TOP)
    assert not top


@pytest.mark.parametrize("parity", [0, 1])
def test_wiring_comes_from_the_extraction(generated, parity):
    column = critical_path.subcircuits(critical_path.EXTRACTED_COLUMN.read_text(), "extraction")["column"]
    total = sum(critical_path.number(words[3]) for words in column["elements"] if words[0][0] in "cC")
    body = critical_path.subcircuits(generated, "path")[critical_path.PATH_COLUMNS[parity]]["elements"]
    kept = sum(critical_path.number(words[3]) for words in body if words[0].startswith("cw"))
    # only capacitors between two nets that path_column drops are left out
    assert 0.5 * total < kept <= total
    rbl = sum(critical_path.number(words[3]) for words in body if words[0].startswith("cw") and "rbl" in words[1:3])
    drawn_rbl = sum(critical_path.number(words[3]) for words in column["elements"]
                    if words[0][0] in "cC" and "rbl" in words[1:3])
    assert rbl == pytest.approx(drawn_rbl, rel=1e-3)
    assert re.search(r"sha256 [0-9a-f]{64}", generated)


# what the generator cannot find

@pytest.fixture
def copied(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    extracted = tmp_path / "build" / "extracted" / "column.spice"
    extracted.parent.mkdir(parents=True)
    shutil.copy(critical_path.EXTRACTED_COLUMN, extracted)
    monkeypatch.setattr(critical_path, "ROOT", tmp_path)
    monkeypatch.setattr(critical_path, "CELLS", cells)
    monkeypatch.setattr(critical_path, "EXTRACTED_COLUMN", extracted)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_copy_generates(copied):
    assert ".subckt path_column_odd " in critical_path.netlist()


def test_missing_extraction(copied):
    (copied / "build" / "extracted" / "column.spice").unlink()
    with pytest.raises(PathError, match="make build/extracted/column.spice"):
        critical_path.netlist()


@pytest.mark.parametrize("path, old, new", [
    ("build/extracted/column.spice", ".subckt column", ".subckt columns"),
    ("build/extracted/column.spice", "Cw0 d vdda 1.13e-18", "Cw0 d vdda"),
    ("build/extracted/column.spice", "Cw0 d vdda 1.13e-18", "Cw0 d vdda 1.13q-18"),
    ("build/extracted/column.spice", " sout vdda vddp vss", " sout vdda vss"),
    ("cells/pukora.sp", "xcol7 ", "xcolumn7 "),
    ("cells/column.sp", "xcell10 ", "xcell11x "),
    ("cells/bitcell.sp", "xrd_ax rbl rwl rn vss", "xrd_ax rbl rwl rn2 vss"),
    ("cells/bitcell.sp", " ad=0.06 as=0.05 pd=0.7 ps=0.66", " as=0.05 pd=0.7 ps=0.66"),
    ("cells/writedriver.sp", "nand2 wn=1.26", "nand9 wn=1.26"),
], ids=["no column", "capacitor without value", "garbled value", "other ports", "column 7 missing",
        "row 10 missing", "no pull-down under the read transistor", "no drain junction", "unknown gate"])
def test_garbled_input(copied, path, old, new):
    edit(copied / path, old, new)
    with pytest.raises(PathError):
        critical_path.netlist()


def test_stimulus_stops_on_a_missing_extraction(copied, monkeypatch):
    (copied / "build" / "extracted" / "column.spice").unlink()
    monkeypatch.setattr(stimulus, "HERE", copied)
    with pytest.raises(SystemExit) as stop:
        stimulus.main(["stimulus.py"])
    assert "column.spice" in str(stop.value)
    assert not (copied / "path.sp").exists()


def test_storage_nets_of_the_other_rows():
    assert critical_path.stored_node("xcell3_q", 1) == "q_one"
    assert critical_path.stored_node("xcell3_qb", 1) == "qb_one"
    assert critical_path.stored_node("xcell3_rn", 1) == "rn_one"
    assert critical_path.stored_node("xcell3_q", 0) == "q_zero"
    assert critical_path.stored_node("xcell3_rn", 0) == "rn_zero"
    # the rows held as cells and the write driver's inner nets have no such node
    assert critical_path.stored_node("xcell5_q", 1) is None
    assert critical_path.stored_node("xcell10_qb", 0) is None
    assert critical_path.stored_node("xwrite_db", 0) is None


# the import runs one way

@pytest.mark.parametrize("module, absent", [("critical_path", "stimulus"), ("macro_array", "critical_path")])
def test_module_imports_alone(module, absent):
    code = (f"import sys; sys.path.insert(0, {str(ROOT / 'benches')!r}); import {module}; "
            f"print({absent!r} in sys.modules)")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


def test_stimulus_and_critical_path_share_the_array():
    assert critical_path.PATH_ROWS is stimulus.PATH_ROWS
    assert critical_path.ACCESS_ARRAY is stimulus.ACCESS_ARRAY
