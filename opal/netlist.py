import re


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _nodes_of(tokens):
    # an instance's nodes end where the first parameter or the subcircuit name begins
    words = [token for token in tokens[1:] if "=" not in token]
    return words[:-1], words[-1]


def parse_subcircuits(text):
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {"ports": [t for t in tokens[2:] if "=" not in t], "instances": []}
            subcircuits[tokens[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes, model = _nodes_of(tokens)
            current["instances"].append((tokens[0], model, nodes))
    return subcircuits


def devices(subcircuits, top, kinds, path="", mapping=None):
    # every instance of a kit device in kinds, with its hierarchical node names as ngspice prints them
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    mapping = mapping or {}
    found = []
    for name, model, nodes in subcircuits[top]["instances"]:
        full = [mapping.get(node, node if node == "0" else path + node) for node in nodes]
        if model in kinds:
            found.append((path + name, model, full))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(full):
                raise NetlistError(f"{path}{name}: {len(full)} nodes for {len(ports)} ports of {model}")
            found += devices(subcircuits, model, kinds, path + name + ".", dict(zip(ports, full)))
    return found


def lv_devices(text, top, instance, nodes):
    subcircuits = parse_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports = subcircuits[top]["ports"]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {top}")
    return devices(subcircuits, top, {"sg13_lv_nmos", "sg13_lv_pmos"}, instance + ".", dict(zip(ports, nodes)))
