"""The macro's critical path, as benches/stimulus.py writes it to benches/path.sp.

pukora_path is cells/pukora.sp with column 0 drawn and columns 1 to 15
reduced: the cells of the rows that the decks read, the read path and the
write driver, each other row's read and write transistors on its own
wordline, and one latch for the other rows that hold the same bit. Sizes come
from the cells' own netlists, and the bitline junctions and the wiring from
the drawn column's extraction. A missing or garbled file, cell or device
stops the generator.
"""

import hashlib
import re
from pathlib import Path

from macro_array import ACCESS_ARRAY, BITS, PATH_ROWS, PATH_TOP, WHOLE_TOP, WORDS

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
EXTRACTED_COLUMN = ROOT / "build" / "extracted" / "column.spice"
# columns 1 to 15 by the parity of their bit, which sets the checkerboard their other rows hold
PATH_COLUMNS = {0: "path_column_even", 1: "path_column_odd"}
BITLINES = ("rbl", "wbl", "wblb")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class PathError(Exception):
    pass


# netlist reading

def logical_lines(text):
    """Lines with continuations joined and comments and blanks dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_text(path):
    if not path.is_file():
        hint = " (make build/extracted/column.spice)" if path == EXTRACTED_COLUMN else ""
        raise PathError(f"{path.relative_to(ROOT)} is missing{hint}")
    return path.read_text()


def subcircuits(text, source):
    """Subcircuits of a netlist by name: ports, default parameters and element lines as words."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise PathError(f"{source}: .subckt without a name")
            current = {"ports": [w for w in words[2:] if "=" not in w],
                       "defaults": dict(w.split("=", 1) for w in words[2:] if "=" in w),
                       "elements": []}
            found[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current["elements"].append(words)
    return found


def library():
    """Every subcircuit of the cells' schematics."""
    cells = {}
    for path in sorted(CELLS.glob("*.sp")):
        cells.update(subcircuits(read_text(path), path.relative_to(ROOT)))
    return cells


def subcircuit(cells, name):
    if name not in cells:
        raise PathError(f"no subcircuit {name} under {CELLS.relative_to(ROOT)}")
    return cells[name]


def instance(words):
    """Nodes, model or subcircuit, and parameters of an instance line."""
    plain = [w for w in words[1:] if "=" not in w]
    given = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if not plain:
        raise PathError(f"not an instance: {' '.join(words)}")
    return plain[:-1], plain[-1], given


def is_device(model):
    return model.startswith("sky130_fd_pr__")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise PathError(f"not a number: {text}")
    return float(match.group(1)) * PREFIXES.get(match.group(2), 1.0)


def value(text, parameters):
    """A parameter as written: a number, or a braced expression of the subcircuit's parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)
    expression = text[1:-1]

    def known(match):
        name = match.group(0)
        if name not in parameters:
            raise PathError(f"unknown parameter {name} in {text}")
        return repr(parameters[name])
    expression = re.sub(r"[A-Za-z_]\w*", known, expression)
    if not re.fullmatch(r"[-+*/(). 0-9e]+", expression):
        raise PathError(f"not an arithmetic expression: {text}")
    return float(eval(expression, {"__builtins__": {}}))


def junctions(cells, name, port, kind, parameters=None):
    """Total drain and source area (um2) and perimeter (um) of devices of kind ('nfet', 'pfet') on port of name."""
    cell = subcircuit(cells, name)
    values = {key: value(text, {}) for key, text in cell["defaults"].items()}
    values.update(parameters or {})
    area = perimeter = 0.0
    for words in cell["elements"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes, model, given = instance(words)
        if is_device(model):
            if f"__{kind}_" not in model:
                continue
            drain, _, source, _ = nodes
            for terminal, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal == port:
                    if area_key not in given or perimeter_key not in given:
                        raise PathError(f"{name}: {words[0]} has no {area_key} or {perimeter_key}")
                    area += value(given[area_key], values)
                    perimeter += value(given[perimeter_key], values)
        else:
            child = subcircuit(cells, model)
            passed = {key: value(text, values) for key, text in given.items()}
            for child_port, node in zip(child["ports"], nodes):
                if node == port:
                    more = junctions(cells, model, child_port, kind, passed)
                    area, perimeter = area + more[0], perimeter + more[1]
    return area, perimeter


# the drawn column's extraction

def extracted_devices(elements):
    devices = []
    for words in elements:
        if words[0].lower().startswith("x"):
            nodes, model, given = instance(words)
            if is_device(model):
                devices.append((nodes, model, given))
    return devices


def extracted_junctions(devices, net, kind):
    area = perimeter = 0.0
    for (drain, _, source, _), model, given in devices:
        if f"__{kind}_" not in model:
            continue
        for terminal, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == net:
                area += number(given[area_key])
                perimeter += number(given[perimeter_key])
    return area, perimeter


def group(one):
    return "one" if one else "zero"


def group_node(node, one):
    """The shared node of the other rows holding one (1 or 0) for a storage node of the cell (q, qb or rn)."""
    return f"{node}_{group(one)}"


def stored_node(net, parity):
    """The node that a path column puts a storage net of the drawn column on, or None.

    The other rows holding the same bit share one latch, so their q, qb and
    read stack node are that latch's.
    """
    match = re.fullmatch(r"xcell(\d+)_(q|qb|rn)", net)
    if not match or int(match.group(1)) in PATH_ROWS:
        return None
    return group_node(match.group(2), stored_bit(int(match.group(1)), parity))


def wiring(elements, kept, parity):
    """The extraction's capacitors in fF by net pair; the other rows' storage nets on the nodes
    their stored bits give them, and every other net outside kept on vss."""
    pairs = {}
    for words in elements:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise PathError(f"capacitor without a value: {' '.join(words)}")
        first, second = (net if net in kept else stored_node(net, parity) or "vss" for net in words[1:3])
        if first == second:
            continue
        pair = tuple(sorted((first, second)))
        pairs[pair] = pairs.get(pair, 0.0) + number(words[3]) * 1e15
    if not pairs:
        raise PathError(f"{EXTRACTED_COLUMN.relative_to(ROOT)} holds no capacitors")
    return pairs


# the cell's own devices

def cell_devices(cells):
    """The bit cell's kit devices by instance name, as (nodes, model, parameters)."""
    devices = {}
    for words in subcircuit(cells, "bitcell")["elements"]:
        nodes, model, given = instance(words)
        if is_device(model):
            devices[words[0]] = (nodes, model, given)
    return devices


def device_on(devices, terminal_net, what):
    """The one device with its drain or source on terminal_net."""
    found = [name for name, (nodes, _, _) in devices.items() if terminal_net in (nodes[0], nodes[2])]
    if len(found) != 1:
        raise PathError(f"bitcell: expected one {what} on {terminal_net}, found {len(found)}")
    return found[0]


def load_device(name, nodes, model, given, multiplier, drain_junction=None):
    """A kit device line with the cell's size, m copies if more than one, and the drain's junction replaced if given."""
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in given:
            raise PathError(f"bitcell: {model} has no {key}")
    ad, pd = (f"{drain_junction[0]:.5g}", f"{drain_junction[1]:.5g}") if drain_junction else (given["ad"], given["pd"])
    copies = f" m={multiplier}" if multiplier > 1 else ""
    return (f"{name} {' '.join(nodes)} {model} w={given['w']} l={given['l']}{copies} "
            f"ad={ad} as={given['as']} pd={pd} ps={given['ps']}")


def stored_bit(row, parity):
    """The bit that row holds in the columns of the access array whose bit has this parity."""
    return (ACCESS_ARRAY[row] >> parity) & 1


# the netlist

def column_lines(cells, column, extraction, digest, parity):
    ports = column["ports"]
    other_rows = [row for row in range(WORDS) if row not in PATH_ROWS]
    devices = cell_devices(cells)
    read_access = device_on(devices, "rbl", "read transistor")
    drain, _, source, _ = devices[read_access][0]
    inner = source if drain == "rbl" else drain
    pull_down = next((name for name, (nodes, _, _) in devices.items()
                      if name != read_access and inner in (nodes[0], nodes[2])), None)
    if pull_down is None or devices[pull_down][0][1] != "q":
        raise PathError("bitcell: no read pull-down gated by q under the read transistor")
    write_access = {net: device_on(devices, net, "write transistor") for net in ("wbl", "wblb")}
    if any(devices[name][0][2] not in ("q", "qb") for name in write_access.values()):
        raise PathError("bitcell: a write transistor does not reach q or qb")
    latch = [name for name, (nodes, _, _) in devices.items()
             if nodes[0] in ("q", "qb") and nodes[1] in ("q", "qb") and nodes[0] != nodes[1]]
    if len(latch) != 4:
        raise PathError(f"bitcell: expected a latch of four devices between q and qb, found {len(latch)}")

    # instances kept from the column
    kept = {}
    for words in column["elements"]:
        nodes, model, _ = instance(words)
        if model == "bitcell":
            match = re.fullmatch(r"xcell(\d+)", words[0])
            if match and int(match.group(1)) in PATH_ROWS:
                kept[words[0]] = " ".join(words)
        elif model in ("readpath", "writedriver"):
            kept[words[0]] = " ".join(words)
    wanted = [f"xcell{row}" for row in PATH_ROWS] + ["xread", "xwrite"]
    if sorted(kept) != sorted(wanted):
        raise PathError(f"cells/column.sp: expected {', '.join(wanted)}, found {', '.join(kept) or 'none'}")

    # drawn junctions on each bitline, less those of the kept instances
    drawn = extracted_devices(extraction["elements"])
    load_junction = {}
    for net in BITLINES:
        total = list(extracted_junctions(drawn, net, "nfet"))
        if not total[0]:
            raise PathError(f"the extraction has no nfet junction on {net}")
        for name, line in kept.items():
            nodes, model, _ = instance(line.split())
            for port, node in zip(subcircuit(cells, model)["ports"], nodes):
                if node == net:
                    area, perimeter = junctions(cells, model, port, "nfet")
                    total[0] -= area
                    total[1] -= perimeter
        if total[0] <= 0 or total[1] <= 0:
            raise PathError(f"the kept instances carry more nfet junction on {net} than the drawn column")
        load_junction[net] = (total[0] / len(other_rows), total[1] / len(other_rows))

    ones = [row for row in other_rows if stored_bit(row, parity)]
    zeros = [row for row in other_rows if not stored_bit(row, parity)]
    lines = [f".subckt {PATH_COLUMNS[parity]} {' '.join(ports)}",
             "",
             "* the rows that the decks read, the read path and the write driver, as in the column"]
    lines += [kept[name] for name in wanted]
    lines += ["",
              f"* the other {len(other_rows)} rows hold the access array's checkerboard as its "
              f"{('even', 'odd')[parity]} columns do:",
              "* the latches of the rows holding the same bit as one latch of that many copies, its",
              "* inverter on the high node fed from vss so that it needs no starting state"]
    for rows, one in ((ones, 1), (zeros, 0)):
        if not rows:
            continue
        high = "q" if one else "qb"
        for name in latch:
            nodes, model, given = devices[name]
            mapped = [group_node(node, one) if node in ("q", "qb") else node for node in nodes]
            if nodes[0] == high:
                mapped[1] = "vss"
            lines.append(load_device(f"{name}_{group(one)}", mapped, model, given, len(rows)))
        _, model, given = devices[pull_down]
        lines.append(load_device(f"xpd_{group(one)}", [group_node("rn", one), group_node("q", one), "vss", "vss"],
                                 model, given, len(rows)))
    lines += ["* and each row's read and write transistors on its own wordline, their drain junctions those",
              "* of the drawn bitlines less the cells above"]
    _, model, given = devices[read_access]
    for row in other_rows:
        one = stored_bit(row, parity)
        lines.append(load_device(f"xrs{row}", ["rbl", f"rwl{row}", group_node("rn", one), "vss"], model, given, 1,
                                 load_junction["rbl"]))
    for row in other_rows:
        one = stored_bit(row, parity)
        for net, name in write_access.items():
            nodes, model, given = devices[name]
            lines.append(load_device(f"xws{row}_{net}", [net, f"wwl{row}", group_node(nodes[2], one), "vss"],
                                     model, given, 1, load_junction[net]))
    lines += ["",
              f"* wiring of the drawn column, {EXTRACTED_COLUMN.relative_to(ROOT)} (sha256 {digest[:16]}),",
              "* the other rows' storage nets on their shared latch, the rest of the nets left out on vss"]
    pairs = wiring(extraction["elements"], set(ports) | set(BITLINES), parity)
    for k, ((first, second), femto) in enumerate(sorted(pairs.items())):
        lines.append(f"cw{k} {first} {second} {femto:.5g}f")
    lines.append(".ends")
    return lines


def top_lines(top):
    """cells/pukora.sp's top level with columns 1 to 15 replaced."""
    replaced, lines = set(), []
    for words in top["elements"]:
        match = re.fullmatch(r"xcol(\d+)", words[0])
        if match:
            if words[-1] != "column":
                raise PathError(f"cells/pukora.sp: {words[0]} is not a column")
            if int(match.group(1)) > 0:
                words = words[:-1] + [PATH_COLUMNS[int(match.group(1)) % 2]]
                replaced.add(int(match.group(1)))
        lines.append(" ".join(words))
    if replaced != set(range(1, BITS)):
        raise PathError("cells/pukora.sp does not hold columns 0 to 15 as xcol0 to xcol15")
    return lines


def netlist():
    cells = library()
    top = subcircuit(cells, WHOLE_TOP)
    column = subcircuit(cells, "column")
    text = read_text(EXTRACTED_COLUMN)
    extraction = subcircuits(text, EXTRACTED_COLUMN.relative_to(ROOT)).get("column")
    if extraction is None:
        raise PathError(f"{EXTRACTED_COLUMN.relative_to(ROOT)} holds no column")
    if extraction["ports"] != column["ports"]:
        raise PathError("the extracted column's ports differ from cells/column.sp")
    digest = hashlib.sha256(text.encode()).hexdigest()
    lines = ["* pukora critical path (generated by python3 benches/stimulus.py)",
             f"* from cells/pukora.sp, the cells' schematics and {EXTRACTED_COLUMN.relative_to(ROOT)},",
             f"* sha256 {digest}",
             "",
             f".subckt {PATH_TOP} {' '.join(top['ports'])}"]
    lines += top_lines(top)
    lines += [".ends"]
    for parity in PATH_COLUMNS:
        lines += [""] + column_lines(cells, column, extraction, digest, parity)
    return "\n".join(lines) + "\n"
