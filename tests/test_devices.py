import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import critical_path  # noqa: E402

CELLS = ROOT / "cells"

ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
JUNCTIONS = ("ad", "as", "pd", "ps")
# the schematics' estimated wire loads are capacitors named cw_ from a net to vss; a decoupling
# capacitor is gate capacitance, so anything larger than a wire is a device
WIRE_PREFIX = "cw_"
WIRE_MAX_FF = 50.0
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def logical_lines(text):
    """Lines in lower case with continuations joined, comments and blank lines dropped."""
    return critical_path.logical_lines(text.lower())


def words_of(line):
    """The words of an element line, name=value parameters joined whatever their spacing."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\S+=\{[^}]*\}|\S+", line)


def femtofarads(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?", text)
    if not match:
        return None
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0) / 1e-15


def is_wire(words):
    if not words[0].startswith(WIRE_PREFIX) or len(words) != 4 or "vss" not in words[1:3]:
        return False
    value = femtofarads(words[3])
    return value is not None and value <= WIRE_MAX_FF


def devices(text):
    """Every device line of a netlist as (subcircuit, element, model), and the subcircuits it defines.

    An instance names its model last among its nodes; an instance of a subcircuit is no device of
    its own. Every other element line is a device named by its kind, and an include is one too,
    since what it brings in is not read here.
    """
    found, defined, current = [], set(), None
    for line in logical_lines(text):
        words = words_of(line)
        keyword = words[0]
        if keyword == ".subckt":
            current = words[1]
            defined.add(current)
        elif keyword == ".ends":
            current = None
        elif keyword in (".include", ".inc", ".lib"):
            found.append((current, keyword, " ".join(words[1:])))
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            found.append((current, keyword, plain[-1] if plain else "?"))
        elif not is_wire(words):
            found.append((current, keyword, f"element {keyword[0]}"))
    return found, defined


def disallowed(text, known=()):
    """Devices outside nfet_01v8 and pfet_01v8, and instances of subcircuits defined nowhere."""
    found, defined = devices(text)
    subcircuits = defined | set(known)
    return [(cell, name, model) for cell, name, model in found
            if model not in ALLOWED and model not in subcircuits]


def missing_junctions(text):
    """Kit devices without every one of ad, as, pd and ps."""
    missing = []
    for line in logical_lines(text):
        words = words_of(line)
        if words[0].startswith("x") and any(w in ALLOWED for w in words):
            given = {w.split("=", 1)[0] for w in words if "=" in w}
            if not given.issuperset(JUNCTIONS):
                missing.append(words[0])
    return missing


def cell_files():
    files = sorted(CELLS.glob("*.sp"))
    if not files:
        pytest.fail(f"no netlists under {CELLS}")
    return files


def library_subcircuits():
    return set().union(*(devices(path.read_text())[1] for path in cell_files()))


# the cells

def test_every_device_in_cells_is_an_nfet_or_a_pfet():
    known = library_subcircuits()
    found = {path.name: disallowed(path.read_text(), known) for path in cell_files()}
    assert not any(found.values()), {name: bad for name, bad in found.items() if bad}


def test_cells_hold_devices():
    counted = [model for path in cell_files() for _, _, model in devices(path.read_text())[0]]
    assert set(ALLOWED) <= set(counted)


def test_every_device_has_junctions():
    found = {path.name: missing_junctions(path.read_text()) for path in cell_files()}
    assert not any(found.values()), {name: bad for name, bad in found.items() if bad}


# known answers

CLEAN = """* a clean cell
.subckt pair a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_y y vss 3f
.ends
.subckt top a y vdd vss
x1 a y vdd vss pair
.ends
"""


def test_clean_netlist_passes():
    assert disallowed(CLEAN) == []
    assert missing_junctions(CLEAN) == []
    models = [model for _, _, model in devices(CLEAN)[0]]
    assert models == ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "pair"]


@pytest.mark.parametrize("line, caught", [
    ("xdc_a vdda vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22", "sky130_fd_pr__cap_mim_m3_1"),
    ("XDC_A VDDA VSS SKY130_FD_PR__CAP_MIM_M3_1 W=22 L=22", "sky130_fd_pr__cap_mim_m3_1"),
    ("xdc_a vdda\n+ vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22", "sky130_fd_pr__cap_mim_m3_1"),
    ("cdc vdda vss 1p", "element c"),
    ("cw_dc vdda vss 1p", "element c"),
    ("cw_y y vdda 3f", "element c"),
    ("rpoly a y 10k", "element r"),
    ("m1 y a vss vss nmos w=1u l=0.15u", "element m"),
    ("d1 vss a diode", "element d"),
    ("xhv y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6",
     "sky130_fd_pr__nfet_g5v0d10v5"),
    ("xlvt y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6",
     "sky130_fd_pr__nfet_01v8_lvt"),
    ("xbuf a y vss vss vdd vdd sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_2"),
    (".include other.sp", "other.sp"),
], ids=["mim", "mim in upper case", "mim on a continuation", "capacitor", "capacitor named as a wire",
        "wire to another rail", "resistor", "spice mosfet", "diode", "5 V nfet", "low-threshold nfet",
        "standard cell", "include"])
def test_other_devices_are_caught(line, caught):
    text = CLEAN.replace(".ends\n", line + "\n.ends\n", 1)
    assert [model for _, _, model in disallowed(text)] == [caught]


def test_comments_hold_no_devices():
    text = CLEAN.replace(".ends\n", "* xdc_a vdda vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22\n"
                         "xq y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; c1 a b 1p\n.ends\n", 1)
    assert disallowed(text) == []


def test_device_without_junctions_is_caught():
    text = CLEAN.replace(" ad=0.24 as=0.24 pd=2.26", " as=0.24 pd=2.26")
    assert missing_junctions(text) == ["xp"]


def test_wire_limit():
    assert femtofarads("50f") == pytest.approx(50.0)
    assert femtofarads("0.05p") == pytest.approx(50.0)
    assert femtofarads("4.5e-15") == pytest.approx(4.5)
    assert is_wire(["cw_a", "a", "vss", "50f"])
    assert not is_wire(["cw_a", "a", "vss", "51f"])
    assert not is_wire(["cw_a", "a", "vss", "1q"])
