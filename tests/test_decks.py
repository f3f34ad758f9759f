import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import critical_path  # noqa: E402
import stimulus  # noqa: E402

EXTRACTED_COLUMN = ROOT / "build" / "extracted" / "column.spice"


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, in lower case."""
    return critical_path.logical_lines(text.lower())


def element_nodes(words):
    """The nodes an element line connects, and the subcircuit of an instance (or None)."""
    name = words[0]
    plain = [w for w in words[1:] if "=" not in w]
    if name.startswith("x"):
        return plain[:-1], plain[-1]
    count = {"m": 4, "q": 3}.get(name[0], 2)
    return plain[:count], None


class Netlist:
    """Subcircuits by name: ports, instances and every net named inside."""

    def __init__(self):
        self.subcircuits = {}

    def read(self, text, replace=False):
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                if name in self.subcircuits and not replace:
                    current = None
                    continue
                current = {"ports": ports, "nets": set(ports), "instances": {}, "sources": set()}
                self.subcircuits[name] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                nodes, subcircuit = element_nodes(words)
                current["nets"].update(nodes)
                if subcircuit:
                    current["instances"][words[0]] = subcircuit
                if words[0].startswith("v"):
                    current["sources"].add(words[0])

    def inner_net(self, subcircuit, path):
        """True when the dotted path names a net inside subcircuit that is not one of its ports."""
        cell = self.subcircuits.get(subcircuit)
        if cell is None:
            return False
        head, _, rest = path.partition(".")
        if not rest:
            return head in cell["nets"] and head not in cell["ports"]
        child = cell["instances"].get(head)
        return child is not None and self.inner_net(child, rest)


def included(deck):
    """The project files that a deck includes, in order."""
    files = []
    for line in deck.split("\n"):
        match = re.match(r"(?i)\.include\s+\$ROOT/(\S+)", line)
        if match:
            files.append(ROOT / match.group(1))
    return files


def drawn_cells():
    """The cells that the macro's configuration simulates from their extraction."""
    with open(ROOT / "signoff" / "pukora.toml", "rb") as config:
        cells = tomllib.load(config).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


def deck_netlist(name):
    """The cells of the run, then every file the deck includes, the harness as the deck's own top level."""
    netlist = Netlist()
    if not EXTRACTED_COLUMN.is_file():
        pytest.fail(f"{EXTRACTED_COLUMN.relative_to(ROOT)} is missing: make build/extracted/column.spice")
    for cell in drawn_cells():
        extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not extracted.is_file():
            pytest.fail(f"{extracted.relative_to(ROOT)} is missing: make {extracted.relative_to(ROOT)}")
        netlist.read(extracted.read_text())
    for path in sorted((ROOT / "cells").glob("*.sp")):
        netlist.read(path.read_text())
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    top = ""
    for path in included(deck):
        if path.name.endswith("harness.sp"):
            top += path.read_text()
        else:
            netlist.read(path.read_text())
    top += deck
    netlist.read(".subckt deck\n" + "\n".join(line for line in top.split("\n")
                                               if not line.lower().startswith((".include", ".control")))
                 + "\n.ends\n")
    return netlist


def probed(text):
    """Every node that an .ic or .nodeset line sets and every vector that save names."""
    nodes, currents = [], []
    for line in logical_lines(text):
        if line.startswith((".ic", ".nodeset")):
            nodes += re.findall(r"v\(([^)]+)\)", line)
        elif line.startswith("save "):
            nodes += re.findall(r"v\(([^)]+)\)", line)
            currents += re.findall(r"i\(([^)]+)\)", line)
    return nodes, currents


GENERATED = list(stimulus.benches())


@pytest.mark.parametrize("name", GENERATED)
def test_every_probed_node_exists(name):
    netlist = deck_netlist(name)
    nodes, currents = probed((ROOT / "benches" / f"{name}.sp").read_text())
    assert nodes
    missing = [node for node in nodes if not netlist.inner_net("deck", node)]
    assert not missing, f"{name}: no such node in the netlist of the run: {missing[:5]}"
    unknown = [source for source in currents if source not in netlist.subcircuits["deck"]["sources"]]
    assert not unknown, f"{name}: no such source: {unknown}"


def test_cell_nodes_follow_the_column_view():
    assert stimulus.cell_node(3, 14, "q", drawn=True) == "xdut.xcol3.xcell14_q"
    assert stimulus.cell_node(3, 14, "q", drawn=False) == "xdut.xcol3.xcell14.q"


def test_decks_hold_the_subcircuit_they_name():
    for name, bench in stimulus.benches().items():
        files = [path.relative_to(ROOT).as_posix() for path in included((ROOT / "benches" / f"{name}.sp").read_text())]
        netlist = deck_netlist(name)
        assert netlist.subcircuits["deck"]["instances"]["xdut"] == bench.top, name
        if bench.top == stimulus.PATH_TOP:
            assert files == ["benches/path.sp", "benches/path_harness.sp"], name
        else:
            assert files == ["cells/pukora.sp", "benches/harness.sp"], name


@pytest.mark.parametrize("name", ["access_whole", "access"])
def test_lookup_finds_a_wrong_node(name):
    netlist = deck_netlist(name)
    assert netlist.inner_net("deck", "xdut.xcol3.rbl")
    assert netlist.inner_net("deck", "xdut.xio.xla2.s")
    # a port is not a node of its own, and the schematic path is gone once the column is drawn
    assert not netlist.inner_net("deck", "xdut.xcol3.sout")
    drawn = stimulus.column_drawn()
    assert netlist.inner_net("deck", "xdut.xcol0.xcell14_q") == drawn
    assert netlist.inner_net("deck", "xdut.xcol0.xcell14.q") != drawn
    assert not netlist.inner_net("deck", "xdut.xcol0.xcell16_q")


def test_critical_path_holds_two_rows_as_cells():
    netlist = deck_netlist("access")
    for row in range(stimulus.WORDS):
        held = row in stimulus.PATH_ROWS
        assert netlist.inner_net("deck", f"xdut.xcol3.xcell{row}.q") == held, row
        assert not netlist.inner_net("deck", f"xdut.xcol3.xcell{row}_q"), row


def test_every_deck_starts_the_replica_with_q_low():
    rows = stimulus.replica_rows()
    separator = "_" if stimulus.cell_drawn("replica") else "."
    for name in GENERATED:
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        for row in rows:
            node = f"xdut.xrep.xcell{row}{separator}q"
            assert f".ic v({node})=0 v({node}b)=" in deck, (name, row)
