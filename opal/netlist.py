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


def spice_number(text):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def sized_subcircuits(text):
    # every subcircuit's instances with their parameters, for device sizes
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = subcircuits.setdefault(tokens[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            _, model = _nodes_of(tokens)
            parameters = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, _, value = token.partition("=")
                    parameters[key.lower()] = value
            current.append((tokens[0], model, parameters))
    return subcircuits


def flat_devices(subcircuits, top, path=""):
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    found = []
    for name, model, parameters in subcircuits[top]:
        if model in subcircuits:
            found += flat_devices(subcircuits, model, path + name + ".")
        else:
            found.append((path + name, model, parameters))
    return found


def top_level_models(text):
    # the models that a deck places outside any subcircuit
    models = set()
    inside = False
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and keyword.startswith("x"):
            models.add(_nodes_of(tokens)[1])
    return models
