import argparse
import ast
import operator
import os
import pathlib
import re
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
TOP = "rx_lane"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"

# kit cells for the fin area
CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R")
GATE_PITCH_UM = 0.054
CELL_HEIGHT_UM = 0.27

# assumed densities
LAYOUT_FACTOR = 2.0
MOS_CAP_FF_PER_UM2 = 10.0
MOM_CAP_FF_PER_UM2 = 2.0
RESISTOR_UM2_PER_KOHM = 0.5
SUPPLIES = frozenset({"vss", "vdd", "vddr", "0"})
SOLVER_HINTS = frozenset({".nodeset", ".ic"})
SCALES = {"rscale": 1.0, "cscale": 1.0, "wscale": 1.0}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?(?![\w.])")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(ValueError):
    pass


@dataclass
class Tally:
    fins: float = 0.0
    ohms: float = 0.0
    mos_farads: float = 0.0
    mom_farads: float = 0.0

    def add(self, other):
        self.fins += other.fins
        self.ohms += other.ohms
        self.mos_farads += other.mos_farads
        self.mom_farads += other.mom_farads

    @property
    def farads(self):
        return self.mos_farads + self.mom_farads


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list
    where: str


def evaluate(text, scope, where="value"):
    """A SPICE number or a braced expression of numbers and names in scope, with scale suffixes."""
    body = text.strip().lower()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    elif not NUMBER.fullmatch(body):
        raise NetlistError(f"{where}: cannot read the value '{text}'")

    def number(match):
        mantissa, exponent, suffix = match.groups()
        return repr(float(mantissa + (exponent or "")) * SUFFIX.get(suffix, 1.0))

    try:
        tree = ast.parse(NUMBER.sub(number, body), mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: cannot read the expression '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise NetlistError(f"{where}: '{node.id}' is not defined")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"{where}: cannot read the expression '{text}'")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise NetlistError(f"{where}: division by zero in '{text}'") from None


def tokens(line):
    """Whitespace-separated fields, keeping a braced expression whole and joining name = value."""
    found = re.findall(r"\{[^{}]*\}|[^\s=]+|=", line)
    if line.count("{") != line.count("}"):
        raise NetlistError("unbalanced braces")
    fields = []
    index = 0
    while index < len(found):
        if index + 2 < len(found) and found[index + 1] == "=":
            fields.append(f"{found[index]}={found[index + 2]}")
            index += 3
        elif found[index] == "=":
            raise NetlistError("'=' without a name and a value")
        else:
            fields.append(found[index])
            index += 1
    return fields


def split_fields(fields):
    positional = [field for field in fields if "=" not in field]
    named = dict(field.split("=", 1) for field in fields if "=" in field)
    if fields[:len(positional)] != positional:
        raise NetlistError("a positional field follows a parameter")
    return positional, named


def logical_lines(path):
    """(where, text) of each line, continuations joined, comments and blank lines dropped, in lower case."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise NetlistError(f"{path} cannot be read: {problem}") from None
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        text = re.split(r"\s\$", " " + raw, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path.name}:{number}: continuation without a line to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((f"{path.name}:{number}", text))
    return joined


def read(paths):
    """Every subcircuit of the files, by name."""
    found = {}
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        current = None
        for where, text in logical_lines(path):
            try:
                fields = tokens(text)
            except NetlistError as problem:
                raise NetlistError(f"{where}: {problem}") from None
            if fields[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                try:
                    positional, named = split_fields(fields[1:])
                except NetlistError as problem:
                    raise NetlistError(f"{where}: {problem}") from None
                if not positional:
                    raise NetlistError(f"{where}: .subckt without a name")
                if positional[0] in found:
                    raise NetlistError(f"{where}: {positional[0]} is defined twice")
                current = Subcircuit(positional[0], positional[1:], named, [], where)
            elif fields[0] == ".ends":
                if current is None or (len(fields) > 1 and fields[1] != current.name):
                    raise NetlistError(f"{where}: .ends without its .subckt")
                found[current.name] = current
                current = None
            elif current is None:
                raise NetlistError(f"{where}: cannot parse '{text}' outside a subcircuit")
            else:
                current.lines.append((where, fields))
        if current is not None:
            raise NetlistError(f"{current.where}: {current.name} has no .ends")
    return found


def wire_load(name, value):
    return name.startswith("cw") or "wscale" in value


def count(subcircuits, name, scope=None, stack=()):
    """Tally of one instance of the subcircuit, its children counted as often as they are placed."""
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} is missing")
    if name in stack:
        raise NetlistError(f"{name} instantiates itself")
    cell = subcircuits[name]
    local = dict(SCALES)
    for key, value in cell.defaults.items():
        local[key] = evaluate(value, SCALES, f"{cell.where}: {key}")
    local |= scope or {}
    tally = Tally()
    for where, fields in cell.lines:
        if fields[0].lower() in SOLVER_HINTS:
            continue
        try:
            positional, named = split_fields(fields)
        except NetlistError as problem:
            raise NetlistError(f"{where}: {problem}") from None
        if not positional:
            raise NetlistError(f"{where}: cannot parse '{' '.join(fields)}'")
        kind = positional[0][0]
        if "m" in named:
            raise NetlistError(f"{where}: multipliers (m=) are not counted")
        if kind in "nm":
            if len(positional) < 6 or "nfin" not in named:
                raise NetlistError(f"{where}: a transistor needs four nodes, a model and nfin")
            tally.fins += evaluate(named["nfin"], local, f"{where}: nfin")
        elif kind in "rc":
            if len(positional) != 4 or named:
                part = "resistor" if kind == "r" else "capacitor"
                raise NetlistError(f"{where}: a {part} needs two nodes and a value")
            value = evaluate(positional[3], local, where)
            if kind == "r":
                tally.ohms += value
            elif wire_load(positional[0], positional[3]):
                continue
            elif SUPPLIES & set(positional[1:3]):
                tally.mos_farads += value
            else:
                tally.mom_farads += value
        elif kind == "x":
            if len(positional) < 3:
                raise NetlistError(f"{where}: an instance needs nodes and a subcircuit")
            child = positional[-1]
            values = {key: evaluate(value, local, f"{where}: {key}") for key, value in named.items()}
            if child not in subcircuits:
                raise NetlistError(f"{where}: subcircuit {child} is missing")
            known = subcircuits[child]
            if len(positional) - 2 != len(known.ports):
                raise NetlistError(f"{where}: {child} has {len(known.ports)} ports, not {len(positional) - 2}")
            unknown = sorted(set(values) - set(known.defaults))
            if unknown:
                raise NetlistError(f"{where}: {child} has no parameter {', '.join(unknown)}")
            tally.add(count(subcircuits, child, values, stack + (name,)))
        else:
            raise NetlistError(f"{where}: cannot parse '{' '.join(fields)}'")
    return tally


def blocks(subcircuits, top=TOP):
    """[(block, instances, tally of all of them)] for each subcircuit placed in the top, in order of first placement,
    then the top's own devices under its name."""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is missing")
    parent = subcircuits[top]
    order, placed = [], {}
    own = Subcircuit(top, parent.ports, parent.defaults, [], parent.where)
    for where, fields in parent.lines:
        if fields[0].startswith("x"):
            child = [field for field in fields if "=" not in field][-1]
            if child not in placed:
                order.append(child)
                placed[child] = Subcircuit(top, parent.ports, parent.defaults, [], where)
            placed[child].lines.append((where, fields))
        else:
            own.lines.append((where, fields))
    rows = []
    for child in order:
        group = dict(subcircuits) | {top: placed[child]}
        rows.append((child, len(placed[child].lines), count(group, top)))
    if own.lines:
        rows.append((top, 1, count(dict(subcircuits) | {top: own}, top)))
    return rows


def cell_fin_area(path, names=CELLS):
    """[(cell, fins, width um, um2 a fin)] of standard cells in the kit's extracted netlist. A cell is taken to be
    its columns of gates plus one gate pitch at each edge wide, and CELL_HEIGHT_UM high."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    text = path.read_text()
    rows = []
    for name in names:
        body = re.search(rf"(?ims)^\.subckt {re.escape(name)}\s.*?^\.ends", text)
        if body is None:
            raise NetlistError(f"{path.name} has no cell {name}")
        devices = re.findall(r"(?im)^m\S*\s.*?\bnfin=(\d+)\s+\$x=([\d.]+)", body.group(0))
        if not devices:
            raise NetlistError(f"{name} in {path.name} holds no transistor with nfin and a position")
        fins = sum(int(fin) for fin, _ in devices)
        columns = [float(x) for _, x in devices]
        gates = round((max(columns) - min(columns)) / GATE_PITCH_UM) + 1
        width = (gates + 2) * GATE_PITCH_UM
        rows.append((name, fins, width, width * CELL_HEIGHT_UM / fins))
    return rows


def area_um2(tally, fin_um2):
    return (tally.fins * fin_um2 + tally.ohms / 1e3 * RESISTOR_UM2_PER_KOHM
            + tally.mos_farads / 1e-15 / MOS_CAP_FF_PER_UM2 + tally.mom_farads / 1e-15 / MOM_CAP_FF_PER_UM2)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="*")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--kit", default=str(KIT_CELLS))
    parser.add_argument("--cells", default=",".join(CELLS))
    args = parser.parse_args(argv)
    paths = args.netlists or sorted(ANALOG.glob("*.sp"))
    cells = cell_fin_area(args.kit, args.cells.split(","))
    rows = blocks(read(paths), args.top)

    cell_um2 = sum(row[3] for row in cells) / len(cells)
    fin_um2 = LAYOUT_FACTOR * cell_um2
    for name, fins, width, each in cells:
        print(f"note: {name}, {fins} fins, {width:.3f} x {CELL_HEIGHT_UM} um, {each * 1e3:.2f}e-3 um2 a fin")
    print(f"note: {cell_um2 * 1e3:.2f}e-3 um2 a fin in the kit's cells above, taken {LAYOUT_FACTOR:g} times for "
          f"dummies, guard rings and local routing: {fin_um2 * 1e3:.2f}e-3 um2 a fin (assumed)")
    print(f"note: capacitors with a terminal on vss, vdd or vddr as MOS at {MOS_CAP_FF_PER_UM2:g} fF/um2, others as "
          f"MOM at {MOM_CAP_FF_PER_UM2:g} fF/um2, resistors at {RESISTOR_UM2_PER_KOHM:g} um2/kohm (assumed)")
    print("note: rscale, cscale and wscale at 1; wire loads (cw*, or wscale in the value) left out")

    print(f"{'block':<14}{'count':>6}{'fins':>9}{'kohm':>10}{'MOS pF':>10}{'MOM pF':>10}{'area um2':>12}")
    total = Tally()
    for name, placed, tally in rows:
        total.add(tally)
        print(f"{name:<14}{placed:>6}{tally.fins:>9.0f}{tally.ohms / 1e3:>10.2f}{tally.mos_farads / 1e-12:>10.3f}"
              f"{tally.mom_farads / 1e-12:>10.3f}{area_um2(tally, fin_um2):>12.0f}")
    print(f"{'total':<14}{'':>6}{total.fins:>9.0f}{total.ohms / 1e3:>10.2f}{total.mos_farads / 1e-12:>10.3f}"
          f"{total.mom_farads / 1e-12:>10.3f}{area_um2(total, fin_um2):>12.0f}")
    print(f"fins = {total.fins:.0f}")
    print(f"resistance_kohm = {total.ohms / 1e3:.2f}")
    print(f"capacitance_pf = {total.farads / 1e-12:.3f}")
    print(f"area_mm2 = {area_um2(total, fin_um2) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as problem:
        print(f"area failed: {problem}", file=sys.stderr)
        sys.exit(1)
