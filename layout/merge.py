"""Merges the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a multi-finger MOS and every kit npn13G2 cell as its own device, so
the buffer's two tail switches come out as 126 sg13_lv_nmos of 0.5 um, each one simulated on its own.
MOS devices of one model and length with the same gate and body and the same pair of source and drain
nets (in either order) become one device whose w, ng, ad, as, pd and ps are the sums. npn13g2 devices on the
same four nets become devices of at most 8 emitters each (nx summed), as the schematic draws them: the
kit's model stopped with a too-small time step at nx = 16 (buffer deck, ss). Every other line, the
wiring capacitance included, is copied as it is.

    python3 layout/merge.py build/extracted/buffer.spice build/extracted/buffer.merged.spice
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
NX_MAX = 8
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    """A SPICE number with an optional scale suffix; anything else is an error."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not m:
        raise ValueError("not a number: %r" % text)
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def parse_device(line):
    """(name, nets, model, params) of an X line of a kit device, else None."""
    words = line.split()
    params = {}
    plain = []
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = v
        else:
            plain.append(w)
    if not plain:
        return None
    model = plain[-1].lower()
    if (model in MOS or model == "npn13g2") and len(plain) == 5:
        return words[0], plain[:4], model, params
    return None


def merge(lines):
    out, groups, order, current = [], {}, [], {}
    for line in lines:
        dev = parse_device(line) if line[:1] in "Xx" else None
        if dev is None:
            out.append(line)
            continue
        name, nets, model, params = dev
        if model in MOS:
            d, g, s, b = nets
            key = (model, g, b, tuple(sorted((d, s))), params.get("l"))
        else:
            base = (model, tuple(nets))
            key = current.get(base, base)
            emitters = int(value(params.get("nx", "1")))
            if key in groups and sum(int(value(p.get("nx", "1"))) for *_, p in groups[key]) + emitters > NX_MAX:
                key = base + (len(order),)           # the group is full: a new device on the same nets
            current[base] = key
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)          # the merged device takes the first finger's place
        groups[key].append(dev)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        devs = groups[item]
        name, nets, model, params = devs[0]
        params = dict(params)
        if model in MOS:
            if "w" not in params:
                raise ValueError("%s has no w" % name)
            for k in SUMMED:
                if k in params or k == "ng":
                    total = sum(value(p.get(k, "1" if k == "ng" else "0")) for _, _, _, p in devs)
                    params[k] = "%d" % round(total) if k == "ng" else "%.6g" % total
        else:
            params["nx"] = "%d" % sum(int(value(p.get("nx", "1"))) for _, _, _, p in devs)
        body = " ".join([name] + nets + [model] + ["%s=%s" % kv for kv in params.items()])
        text.append(body + "\n")
    return text


if __name__ == "__main__":
    src, dst = sys.argv[1], sys.argv[2]
    with open(src) as f:
        lines = f.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit("%s holds no subcircuit" % src)
    merged = merge(lines)
    with open(dst, "w") as f:
        f.write("* %s with parallel fingers merged by layout/merge.py (generated)\n" % src)
        f.writelines(merged)
