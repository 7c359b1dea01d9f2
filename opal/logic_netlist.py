import os
import re
import sys
from collections import Counter
from pathlib import Path


class LogicNetlistError(ValueError):
    pass


def kit_folder(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_spice(pdk_root=None):
    return kit_folder(pdk_root) / "spice" / "sg13g2_stdcell.spice"


def kit_verilog(pdk_root=None):
    folder = kit_folder(pdk_root) / "verilog"
    return folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"


RAILS = {"VDD": "vdd", "VSS": "vss"}

# storage nodes of the kit's flops and latches: 1 where a node holds Q, 0 where it holds its complement
STORAGE = {
    "sg13g2_dfrbpq_1": {"net5": 1, "net2": 0, "net4": 1, "net6": 0},
    "sg13g2_dfrbpq_2": {"net5": 1, "net2": 0, "net4": 1, "net6": 0},
    "sg13g2_dfrbp_1": {"net5": 1, "net2": 0, "net4": 1, "net6": 0},
    "sg13g2_dfrbp_2": {"net5": 1, "net2": 0, "net4": 1, "net6": 0},
    "sg13g2_dlhq_1": {"qint": 1, "qint_b": 0},
    "sg13g2_dlhrq_1": {"qint": 1, "qint_b": 0},
    "sg13g2_dllrq_1": {"qint": 1, "qint_b": 0},
    "sg13g2_dlhr_1": {"qint": 1, "qint_b": 0},
    "sg13g2_dllr_1": {"qint": 1, "qint_b": 0},
}


# kit cells

def read_kit_cells(text):
    # every subcircuit of the kit's SPICE: its pins and the number of devices it holds
    cells = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise LogicNetlistError(f"kit SPICE line {number}: unexpected .subckt")
            current = words[1]
            cells[current] = {"pins": words[2:], "devices": 0, "nodes": set(words[2:])}
        elif keyword == ".ends":
            current = None
        elif current is not None and not line.startswith("+"):
            cells[current]["devices"] += 1
            cells[current]["nodes"].update(word for word in words[1:] if "=" not in word)
    if current is not None:
        raise LogicNetlistError(f"kit SPICE: {current} has no .ends")
    return cells


def read_kit_directions(text):
    # pin directions and whether a cell stores state, from the kit's Verilog models
    cells = {}
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, body = match.group(1), match.group(3)
        pins = {}
        for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in re.split(r"[\s,]+", names.strip()):
                if pin:
                    pins[pin] = direction
        stores = re.search(r"\bihp_(dff|latch)\w*\s*\(", body) is not None
        cells[name] = {"pins": pins, "stores": stores}
    return cells


# gate-level Verilog

TOKEN = re.compile(r"""\s*(?:
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-F_xXzZ]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
)""", re.X)


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    found = []
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if match is None:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise LogicNetlistError(f"line {line}: cannot read {rest[:30]!r}")
            return found
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
        position = match.end()


def constant_bits(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-F_xXzZ]+)", text)
    if match is None:
        raise LogicNetlistError(f"constant {text} has no base")
    width = int(match.group(1) or 32)
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise LogicNetlistError(f"constant {text} holds x or z")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()])
    return [("const", (value >> k) & 1) for k in reversed(range(width))]


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position][1] if self.position < len(self.items) else None

    def take(self, expected=None, kind=None):
        if self.position >= len(self.items):
            raise LogicNetlistError(f"netlist ends where {expected or kind or 'more'} was expected")
        found_kind, value = self.items[self.position]
        if (expected is not None and value != expected) or (kind is not None and found_kind != kind):
            raise LogicNetlistError(f"expected {expected or kind}, found {value!r}")
        self.position += 1
        return value

    def integer(self):
        return int(self.take(kind="number"))


def read_netlist(text):
    # one flattened module: ports, nets, cell instances with named pins, and assigns
    reader = Reader(text)
    reader.take("module")
    module = {"name": reader.take(kind="name"), "ports": [], "nets": {}, "instances": [], "assigns": []}
    order = []
    if reader.peek() == "(":
        reader.take("(")
        while reader.peek() != ")":
            order.append(reader.take(kind="name"))
            if reader.peek() != ")":
                reader.take(",")
        reader.take(")")
    reader.take(";")
    directions = {}
    while reader.peek() != "endmodule":
        word = reader.take(kind="name")
        if word in ("input", "output", "inout", "wire"):
            if reader.peek() == "wire":
                reader.take("wire")
            width = None
            if reader.peek() == "[":
                reader.take("[")
                msb = reader.integer()
                reader.take(":")
                lsb = reader.integer()
                reader.take("]")
                width = (msb, lsb)
            while True:
                name = reader.take(kind="name")
                if name in module["nets"] and module["nets"][name] != width:
                    raise LogicNetlistError(f"net {name} declared twice with different widths")
                module["nets"][name] = width
                if word != "wire":
                    directions[name] = word
                if reader.peek() != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif word == "assign":
            left = expression(reader, module["nets"])
            reader.take("=")
            right = expression(reader, module["nets"])
            reader.take(";")
            if len(left) != len(right):
                raise LogicNetlistError(f"assign of {len(right)} bits to {len(left)}")
            module["assigns"].append((left, right))
        else:
            name = reader.take(kind="name")
            pins = {}
            reader.take("(")
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take(kind="name")
                reader.take("(")
                bits = [] if reader.peek() == ")" else expression(reader, module["nets"])
                reader.take(")")
                if pin in pins:
                    raise LogicNetlistError(f"{name}: pin {pin} connected twice")
                if len(bits) > 1:
                    raise LogicNetlistError(f"{name}: {len(bits)} bits on pin {pin}")
                pins[pin] = bits[0] if bits else None
                if reader.peek() != ")":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            module["instances"].append((word, name, pins))
    reader.take("endmodule")
    if reader.peek() is not None:
        raise LogicNetlistError(f"text after endmodule: {reader.peek()!r}; the netlist must be one flat module")
    for name in order:
        if name not in directions:
            raise LogicNetlistError(f"port {name} has no direction")
        module["ports"].append((name, directions[name]))
    return module


def expression(reader, nets):
    # the bits of a net, bit, part select, constant or concatenation, most significant first
    if reader.peek() == "{":
        reader.take("{")
        bits = []
        while True:
            bits += expression(reader, nets)
            if reader.peek() != ",":
                break
            reader.take(",")
        reader.take("}")
        return bits
    kind, value = reader.items[reader.position] if reader.position < len(reader.items) else (None, None)
    if kind == "number":
        reader.take()
        return constant_bits(value)
    name = reader.take(kind="name")
    if name not in nets:
        raise LogicNetlistError(f"net {name} is not declared")
    width = nets[name]
    if reader.peek() != "[":
        if width is None:
            return [("net", name, None)]
        step = -1 if width[0] >= width[1] else 1
        return [("net", name, k) for k in range(width[0], width[1] + step, step)]
    reader.take("[")
    first = reader.integer()
    last = first
    if reader.peek() == ":":
        reader.take(":")
        last = reader.integer()
    reader.take("]")
    if width is None:
        raise LogicNetlistError(f"net {name} is a single bit")
    low, high = sorted(width)
    for index in (first, last):
        if not low <= index <= high:
            raise LogicNetlistError(f"{name}[{index}] outside [{width[0]}:{width[1]}]")
    step = -1 if first >= last else 1
    return [("net", name, k) for k in range(first, last + step, step)]


def port_bits(module):
    bits = []
    for name, direction in module["ports"]:
        width = module["nets"][name]
        if width is None:
            bits.append((("net", name, None), direction))
        else:
            step = -1 if width[0] >= width[1] else 1
            bits += [(("net", name, k), direction) for k in range(width[0], width[1] + step, step)]
    return bits


def bit_name(bit):
    _, name, index = bit
    return name if index is None else f"{name}[{index}]"


def spice_name(text, taken):
    # ngspice folds case and reads brackets, dots and dollars as its own, so names are reduced to words
    base = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    if not base or base[0].isdigit():
        base = "n" + base
    name = base
    count = 1
    while name.lower() in taken:
        name = f"{base}_{count}"
        count += 1
    taken.add(name.lower())
    return name


# SPEF

CAP_UNITS = {"F": 1.0, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}


def read_spef_caps(text):
    # total wire capacitance of every net in farads, by its netlist name; the flow writes no pin caps
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text, re.M)
    if unit is None or unit.group(2).upper() not in CAP_UNITS:
        raise LogicNetlistError("SPEF: no readable *C_UNIT line")
    scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)\b", text, re.M | re.S)
    if section:
        names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", section.group(1), re.M))
    caps = {}
    for reference, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(reference[1:]) if reference.startswith("*") else reference
        if name is None:
            raise LogicNetlistError(f"SPEF: net {reference} is not in the name map")
        try:
            caps[name.replace("\\", "")] = float(total) * scale
        except ValueError:
            raise LogicNetlistError(f"SPEF: net {name} has no readable total capacitance") from None
    if not caps:
        raise LogicNetlistError("SPEF: no *D_NET section")
    return caps


# SPICE

class Design:
    # the netlist's cells on SPICE nodes, nets joined through the assigns
    def __init__(self, module, kit_cells, kit_pins):
        self.module = module
        self.kit_cells = kit_cells
        self.kit_pins = kit_pins
        self.parent = {}
        for left, right in module["assigns"]:
            for a, b in zip(left, right):
                if a[0] == "const":
                    raise LogicNetlistError("assign to a constant")
                self.join(self.key(b), self.key(a))

        self.cells = []
        self.skipped = Counter()
        for cell, instance, pins in module["instances"]:
            if cell not in kit_cells:
                raise LogicNetlistError(f"{instance}: cell {cell} is not in the kit's SPICE")
            if cell not in kit_pins:
                raise LogicNetlistError(f"{instance}: cell {cell} is not in the kit's Verilog models")
            for pin in pins:
                if pin not in kit_pins[cell]["pins"]:
                    raise LogicNetlistError(f"{instance}: {cell} has no pin {pin}")
            if kit_cells[cell]["devices"] == 0:
                if any(bit is not None for bit in pins.values()):
                    raise LogicNetlistError(f"{instance}: {cell} holds no devices but has connections")
                self.skipped[cell] += 1
                continue
            for pin in kit_cells[cell]["pins"]:
                if pin not in RAILS and pins.get(pin) is None and kit_pins[cell]["pins"].get(pin) != "output":
                    raise LogicNetlistError(f"{instance}: input {pin} of {cell} is not connected")
            self.cells.append((cell, instance, pins))

        self.taken = {"vdd", "vss", "0"}
        self.names = {}
        self.ports = []
        self.aliases = []
        for rail in ("vdd", "vss"):
            self.names[self.find(("rail", rail))] = rail
        for bit, direction in port_bits(module):
            name = spice_name(bit_name(bit).replace("[", "_").replace("]", ""), self.taken)
            self.ports.append((name, direction))
            root = self.find(bit)
            if root in self.names:
                self.aliases.append((name, self.names[root]))
            else:
                self.names[root] = name
        instance_names = set()
        self.instances = {instance: "x" + spice_name(instance, instance_names) for _, instance, _ in self.cells}
        self.placed = {instance: self.pin_nodes(cell, instance, pins) for cell, instance, pins in self.cells}

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    @staticmethod
    def key(bit):
        return ("rail", "vdd" if bit[1] else "vss") if bit[0] == "const" else bit

    def node(self, bit):
        root = self.find(self.key(bit))
        if root not in self.names:
            self.names[root] = spice_name(bit_name(root), self.taken)
        return self.names[root]

    def pin_nodes(self, cell, instance, pins):
        nodes = []
        for pin in self.kit_cells[cell]["pins"]:
            if pin in RAILS:
                nodes.append((pin, RAILS[pin]))
            elif pins.get(pin) is not None:
                nodes.append((pin, self.node(pins[pin])))
            else:
                nodes.append((pin, spice_name(f"{instance}_{pin}_open", self.taken)))
        return nodes

    def net_nodes(self):
        # every declared net bit that a cell or port reaches, as its node
        found = {}
        for name, width in self.module["nets"].items():
            for index in [None] if width is None else range(min(width), max(width) + 1):
                root = self.find(("net", name, index))
                if root in self.names:
                    found[bit_name(("net", name, index))] = self.names[root]
        return found

    def devices(self, keep=None):
        return sum(self.kit_cells[cell]["devices"] for cell, instance, _ in self.cells
                   if keep is None or instance in keep)

    def subckt(self, keep=None, levels=None, name=None, wire_caps=None):
        # every cell, or those in keep with each net that no kept cell drives tied to its level;
        # wire_caps adds each driven net's routed capacitance to vss
        name = name or self.module["name"]
        placed = [(cell, instance, self.placed[instance]) for cell, instance, _ in self.cells
                  if keep is None or instance in keep]
        directions = dict(self.ports)
        if keep is None:
            ports = [port for port, _ in self.ports]
            ties = {}
            aliases = self.aliases
        else:
            driven = {node for cell, _, nodes in placed for pin, node in nodes
                      if self.kit_pins[cell]["pins"].get(pin) == "output"}
            used = {node for _, _, nodes in placed for pin, node in nodes if pin not in RAILS}
            ports, ties = [], {}
            for node in sorted(used):
                if directions.get(node) == "input" or (node in directions and node in driven):
                    ports.append(node)
                elif node not in driven and node not in ("vdd", "vss"):
                    if levels is None or levels.get(node) not in (0, 1):
                        raise LogicNetlistError(f"net {node} is not driven by the placed cells and has no level")
                    ties[node] = "vdd" if levels[node] else "vss"
            order = [port for port, _ in self.ports]
            ports.sort(key=order.index)
            aliases = []
        lines = [f".subckt {name} {' '.join(ports)} vdd vss"]
        inside = set()
        for cell, instance, nodes in placed:
            wired = [ties.get(node, node) for _, node in nodes]
            inside.update(wired)
            lines.append(f"{self.instances[instance]} {' '.join(wired)} {cell}")
        if wire_caps is not None:
            lines += self.wire_lines(placed, wire_caps)
        # a port that the netlist ties to another port or to a rail
        lines += [f"v{k}_alias {a} {b} 0" for k, (a, b) in enumerate(aliases)]
        lines.append(".ends")
        return {"text": "\n".join(lines) + "\n", "ports": ports,
                "nodes": sorted(inside - set(ports) - {"vdd", "vss"})}

    def wire_lines(self, placed, wire_caps):
        labels = {}
        for label, node in self.net_nodes().items():
            labels.setdefault(node, []).append(label)
        inputs = {port for port, direction in self.ports if direction == "input"}
        wired = sorted({node for cell, _, nodes in placed for pin, node in nodes
                        if node not in ("vdd", "vss")
                        and (self.kit_pins[cell]["pins"].get(pin) == "output" or node in inputs)})
        lines = []
        for node in wired:
            found = [wire_caps[label] for label in labels.get(node, []) if label in wire_caps]
            if not found:
                raise LogicNetlistError(f"net {node} has no capacitance in the SPEF")
            lines.append(f"cwire_{node} {node} vss {max(found):.4e}")
        return lines

    def input_levels(self, cell, pins, levels):
        found = []
        for pin in self.kit_cells[cell]["pins"]:
            if pin in RAILS or self.kit_pins[cell]["pins"].get(pin) != "input":
                continue
            node = self.node(pins[pin])
            level = {"vdd": 1, "vss": 0}.get(node, levels.get(node))
            if level not in (0, 1):
                raise LogicNetlistError(f"input {pin} of {cell} on {node} has no level")
            found.append((pin, level))
        return tuple(found)

    def leakage_cells(self, keep, levels, stored):
        # every cell outside keep, grouped by its input levels and, for a flop or latch, its stored value
        groups = Counter()
        for cell, instance, pins in self.cells:
            if instance in keep:
                continue
            value = stored.get(instance) if cell in STORAGE else None
            if cell in STORAGE and value not in (0, 1):
                raise LogicNetlistError(f"{instance}: no stored value for {cell}")
            groups[(cell, self.input_levels(cell, pins, levels), value)] += 1
        return sorted(groups.items())

    def leakage_text(self, groups, vdd):
        # one cell of each group on its own supply leak<k>, inputs tied to that supply or to vss
        lines = []
        for k, ((cell, inputs, value), count) in enumerate(groups):
            supply = f"leak{k}"
            levels = dict(inputs)
            described = "".join(f" {pin}={level}" for pin, level in inputs)
            lines.append(f"* {count} of {cell}{described}" + ("" if value is None else f", stored {value}"))
            nodes = []
            for pin in self.kit_cells[cell]["pins"]:
                if pin == "VDD" or levels.get(pin) == 1:
                    nodes.append(supply)
                elif pin == "VSS" or levels.get(pin) == 0:
                    nodes.append("vss")
                else:
                    nodes.append(f"{supply}_{pin.lower()}")
            lines.append(f"v{supply} {supply} 0 {{vdd}}")
            lines.append(f"x{supply} {' '.join(nodes)} {cell}")
            if value is not None:
                lines += storage_presets(f"x{supply}", cell, value, vdd, ".nodeset")
        lines.append(".save " + " ".join(f"i(vleak{k})" for k in range(len(groups))))
        return "\n".join(lines) + "\n"


def storage_presets(instance, cell, value, vdd, keyword=".ic"):
    # the lines that start a flop or latch holding value
    return [f"{keyword} v({instance}.{node})={vdd if value == sign else 0:g}" for node, sign in STORAGE[cell].items()]


def load(netlist_text, pdk_root=None):
    kit_cells = read_kit_cells(kit_spice(pdk_root).read_text())
    kit_pins = read_kit_directions(kit_verilog(pdk_root)[0].read_text())
    return Design(read_netlist(netlist_text), kit_cells, kit_pins)


def summary(design):
    cells = len(design.cells)
    left = ", ".join(f"{count} {cell}" for cell, count in sorted(design.skipped.items())) or "none"
    return f"{cells} cells with {design.devices()} devices; cells without devices left out: {left}"


def main(arguments):
    if len(arguments) != 2:
        raise LogicNetlistError("usage: python3 -m opal.logic_netlist NETLIST.v OUT.spice")
    source, target = (Path(argument) for argument in arguments)
    design = load(source.read_text())
    text = design.subckt()["text"]
    Path(target).write_text(f"* {design.module['name']} from {source}: {summary(design)}\n" + text)
    print(summary(design))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogicNetlistError, OSError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        sys.exit(1)
