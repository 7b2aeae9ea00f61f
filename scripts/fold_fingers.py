#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


# Magic's m4 over m3 area capacitance, which it adds under every MIM although the top
# plate shields m3 there in silicon (sky130A.tech, defaultoverlap allm4 allm3)
MIM_OVERLAP_F_PER_UM2 = 84.03e-18
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
FINGER_TOLERANCE = 0.01
SIZE = re.compile(r"(?<![\w'])(W|L|nf)=([^\s']+)", re.IGNORECASE)


class FoldError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"{where}: {text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def number(x):
    return f"{x:.6g}"


# NETLIST INPUT

def read_netlist(path):
    """Return (subckt name, its lines) from the only .subckt of a flat netlist."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise FoldError(f"{path}: cannot read ({error.strerror})")

    lines = []
    for number_, line in enumerate(raw, start=1):
        text = line.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise FoldError(f"{path}: line {number_} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number_, text.strip()))

    subckts = [entry for entry in lines if entry[1].lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise FoldError(f"{path}: {len(subckts)} .subckt lines, expected one flat subcircuit")
    if not lines[-1][1].lower().startswith(".ends"):
        raise FoldError(f"{path}: the netlist does not end with .ends")
    start = lines.index(subckts[0])
    return subckts[0][1].split()[1], lines[start + 1:-1]


def split_device(line, where):
    tokens = line.split()
    params = {}
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            params[key.lower()] = text
        elif params:
            raise FoldError(f"{where}: {token!r} after the parameters")
        else:
            plain.append(token)
    if len(plain) < 3:
        raise FoldError(f"{where}: too few nodes for a device: {line[:60]!r}")
    return tokens[0], plain[:-1], plain[-1], params


# FOLDING

def fold(lines, path):
    """Return the output lines, with MOS fingers folded, and the set of nets seen."""
    groups = defaultdict(list)
    order = []
    others = []
    mims = []
    nets = set()
    for number_, line in lines:
        where = f"{path}: line {number_}"
        kind = line[0].upper()
        if kind == "C":
            tokens = line.split()
            if len(tokens) != 4:
                raise FoldError(f"{where}: a capacitor needs two nodes and a value: {line[:60]!r}")
            value(tokens[3], where)
            nets.update(tokens[1:3])
            others.append(line)
        elif kind == "X":
            name, nodes, model, params = split_device(line, where)
            nets.update(nodes)
            if model == MIM_MODEL:
                mims.append((where, nodes, params))
            if "fet" not in model:
                others.append(line)
                continue
            if len(nodes) != 4:
                raise FoldError(f"{where}: a MOS needs four nodes: {line[:60]!r}")
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in params:
                    raise FoldError(f"{where}: {name} has no {key}")
            if value(params.get("m", "1"), where) != 1:
                raise FoldError(f"{where}: {name} has m other than 1")
            sizes = {key: value(params[key], where) for key in ("w", "l", "ad", "as", "pd", "ps")}
            fingers = int(value(params.get("nf", "1"), where))
            drain, gate, source, bulk = nodes
            key = (model, gate, bulk, tuple(sorted((drain, source))), sizes["l"], sizes["w"] / fingers)
            if key not in groups:
                order.append(key)
            groups[key].append((drain, source, fingers, sizes))
        else:
            raise FoldError(f"{where}: unknown element {line.split()[0]!r}")

    out = []
    for index, key in enumerate(order):
        model, gate, bulk, (first, second), length, _ = key
        area = defaultdict(float)
        perimeter = defaultdict(float)
        fingers = 0
        width = 0.0
        for drain, source, count, sizes in groups[key]:
            fingers += count
            width += sizes["w"]
            if first == second:
                area["d"] += sizes["ad"]
                area["s"] += sizes["as"]
                perimeter["d"] += sizes["pd"]
                perimeter["s"] += sizes["ps"]
            else:
                area[drain] += sizes["ad"]
                area[source] += sizes["as"]
                perimeter[drain] += sizes["pd"]
                perimeter[source] += sizes["ps"]
        if first == second:
            ad, as_, pd, ps = area["d"], area["s"], perimeter["d"], perimeter["s"]
        else:
            ad, as_, pd, ps = area[first], area[second], perimeter[first], perimeter[second]
        out.append(f"XM{index} {first} {gate} {second} {bulk} {model} w={number(width)} l={number(length)} "
                   f"nf={fingers} ad={number(ad)} as={number(as_)} pd={number(pd)} ps={number(ps)}")
    others, dropped = drop_mim_overlap(others, mims)
    return out + others, nets, sum(len(group) for group in groups.values()), dropped


def drop_mim_overlap(others, mims):
    """Take Magic's m4 over m3 overlap under each MIM off the capacitance between its plates."""
    overlap = defaultdict(float)
    for where, nodes, params in mims:
        if len(nodes) != 2 or "w" not in params or "l" not in params:
            raise FoldError(f"{where}: a MIM needs two nodes, w and l")
        if value(params.get("m", "1"), where) != 1:
            raise FoldError(f"{where}: a MIM with m other than 1")
        width, length = value(params["w"], where), value(params["l"], where)
        if not (0.5 <= width <= 1000 and 0.5 <= length <= 1000):
            raise FoldError(f"{where}: MIM w={width:g} l={length:g} is not in um")
        overlap[frozenset(nodes)] += MIM_OVERLAP_F_PER_UM2 * width * length

    between = defaultdict(list)
    for index, line in enumerate(others):
        tokens = line.split()
        if tokens[0][0].upper() == "C":
            between[frozenset(tokens[1:3])].append(index)

    kept = list(others)
    for plates, area_cap in overlap.items():
        found = between.get(plates, [])
        total = sum(value(others[index].split()[3], "capacitor") for index in found)
        if total < area_cap:
            raise FoldError(f"{' '.join(sorted(plates))}: {total * 1e15:.3f} fF between the MIM plates, "
                            f"less than the {area_cap * 1e15:.3f} fF of Magic's overlap under them")
        first, *rest = found
        tokens = others[first].split()
        kept[first] = f"{tokens[0]} {tokens[1]} {tokens[2]} {number((total - area_cap) * 1e15)}f"
        for index in rest:
            kept[index] = None
    return [line for line in kept if line is not None], sum(overlap.values())


def schematic_fingers(path, cell):
    """Finger widths of the schematic's MOS devices, by model and length."""
    widths = defaultdict(list)
    inside = False
    try:
        with open(path) as handle:
            for number_, line in enumerate(handle, start=1):
                tokens = line.split()
                if not tokens:
                    continue
                if tokens[0].lower() == ".subckt":
                    inside = len(tokens) > 1 and tokens[1] == cell
                elif tokens[0].lower() == ".ends":
                    inside = False
                elif inside and tokens[0][0].upper() == "X" and "fet" in line:
                    # xschem writes the junction areas as quoted expressions with spaces,
                    # so only the plain W, L and nf are read.
                    where = f"{path}: line {number_}"
                    model = next((token for token in tokens if "=" not in token and "fet" in token), None)
                    params = {key.lower(): text for key, text in SIZE.findall(line)}
                    for key in ("w", "l"):
                        if key not in params:
                            raise FoldError(f"{where}: {tokens[0]} has no {key}")
                    fingers = value(params.get("nf", "1"), where)
                    widths[(model, value(params["l"], where))].append(value(params["w"], where) / fingers)
    except OSError as error:
        raise FoldError(f"{path}: cannot read ({error.strerror})")
    return widths


def check_fingers(body, widths, path):
    """Every folded device's finger width must be one that the schematic draws at its model and length."""
    for line in body:
        if not line.startswith("XM"):
            continue
        tokens = line.split()
        params = dict(token.split("=", 1) for token in tokens[6:])
        model, length = tokens[5], value(params["l"], path)
        finger = value(params["w"], path) / int(params["nf"])
        drawn = [width for (kind, size), found in widths.items() if kind == model
                 and abs(size - length) <= FINGER_TOLERANCE * length for width in found]
        if not any(abs(width - finger) <= FINGER_TOLERANCE * width for width in drawn):
            listed = ", ".join(f"{width:g}" for width in sorted(set(drawn))) or "none"
            raise FoldError(f"{path}: {tokens[0]} ({model}, L {length:g}) has fingers of {finger:g} um, "
                            f"the schematic's at that model and length: {listed}")


def schematic_ports(path, cell):
    try:
        with open(path) as handle:
            for line in handle:
                tokens = line.split()
                if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
                    return tokens[2:]
    except OSError as error:
        raise FoldError(f"{path}: cannot read ({error.strerror})")
    raise FoldError(f"{path}: no .subckt {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fold the parallel MOS fingers of a flat Magic netlist into one device each.")
    parser.add_argument("flat", help="flat netlist from layout/extract.tcl")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="netlist whose .subckt CELL gives the port order")
    args = parser.parse_args(argv)
    try:
        _, lines = read_netlist(args.flat)
        ports = schematic_ports(args.schematic, args.cell)
        body, nets, fingers, dropped = fold(lines, args.flat)
        missing = [port for port in ports if port not in nets]
        if missing:
            raise FoldError(f"{args.flat}: no net for port {', '.join(missing)}")
        check_fingers(body, schematic_fingers(args.schematic, args.cell), args.flat)
    except FoldError as error:
        print(f"fold_fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in body if not line.startswith("C"))
    with open(args.output, "w") as handle:
        handle.write(f"* {args.cell}, extracted by Magic, parallel MOS fingers folded\n")
        handle.write(f".subckt {args.cell} {' '.join(ports)}\n")
        handle.write("\n".join(body) + "\n.ends\n")
    print(f"{args.cell}: {fingers} MOS fingers folded, {devices} devices written, "
          f"{dropped * 1e15:.1f} fF of MIM overlap dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
