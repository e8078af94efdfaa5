import re

import numpy as np


def read_raw(path):
    # ngspice's ascii raw file: {name: array over the points}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    fields = {}
    at = 0
    while at < len(lines) and lines[at].strip() != "Variables:":
        key, _, value = lines[at].partition(":")
        fields[key.strip()] = value.strip()
        at += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if at + count + 1 >= len(lines) or lines[at + count + 1].strip() != "Values:":
        raise ValueError(f"{path}: the variable list is damaged")
    names = [line.split()[1] for line in lines[at + 1:at + 1 + count]]

    numbers = []
    for line in lines[at + count + 2:]:
        parts = line.split()
        if not parts:
            continue
        # each point opens with its index
        if len(parts) == 2 and len(numbers) % count == 0:
            parts = parts[1:]
        for part in parts:
            try:
                numbers.append(float(part))
            except ValueError:
                raise ValueError(f"{path}: '{part}' is not a number") from None
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def sources(raw):
    # each noise source's total output density and its flicker part, keyed by the source's
    # name without the onoise prefix; a total is a vector that no other vector extends.
    # ngspice joins the parts of a kit device with '.' and those of a plain resistor with '_'
    names = {}
    for vector in raw:
        if vector[:7] in ("onoise.", "onoise_") and vector not in ("onoise_spectrum", "onoise_total"):
            names[vector[7:]] = vector
    if not names:
        raise ValueError("the noise run gives no contribution of any source")
    totals = {}
    for name, vector in names.items():
        if name.rpartition(".")[0] in names or name.rpartition("_")[0] in names:
            continue
        flicker = raw.get(f"{vector}.1overf", raw.get(f"{vector}_1overf"))
        totals[name] = (raw[vector], flicker if flicker is not None else np.zeros_like(raw[vector]))
    return totals


def referred(raw):
    # densities at the input port (A^2/Hz): each source's output density over |Z|^2 of the port
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in raw:
            raise ValueError(f"the noise run has no {name}")
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    if not np.all(gain > 0):
        raise ValueError("the port's transfer is zero at a noise frequency")
    return {name: (total / gain, flicker / gain) for name, (total, flicker) in sources(raw).items()}


def subcircuits(text):
    # {name: (ports, [instance lines])}, continuation lines joined
    joined = re.sub(r"\n\s*\+", " ", text)

    # quoted and braced expressions hold spaces; none of them names a net
    joined = re.sub(r"'[^'\n]*'|\{[^}\n]*\}", "0", joined)
    found = {}
    current = None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            found[current][1].append(words)
    return found


def devices(text, top="core"):
    # kit devices under one subcircuit: (path below it, model, nets at its level)
    cells = subcircuits(text)
    if top not in cells:
        raise ValueError(f"the netlist has no subcircuit '{top}'")
    found = []

    def walk(name, nets, prefix):
        ports, lines = cells[name]
        mapping = dict(zip(ports, nets))
        for words in lines:
            if not words[0].lower().startswith("x"):
                continue
            plain = [w for w in words[1:] if "=" not in w]
            if not plain:
                continue
            model = plain[-1].lower()
            nodes = [mapping.get(n.lower(), f"{prefix}{n.lower()}") for n in plain[:-1]]
            path = f"{prefix}{words[0].lower()}"
            if model in cells:
                walk(model, nodes, path + ".")
            else:
                found.append((path, model, nodes))

    walk(top, cells[top][0], "")
    return found


def pair_devices(text):
    # the cross-coupled pair: n-channel devices between a tank node and the tail
    pairs = []
    for path, model, nodes in devices(text):
        if "nfet" in model and len(nodes) >= 4:
            ends = {nodes[0], nodes[2]}
            if "tail" in ends and ends & {"tp", "tn"}:
                pairs.append((path, model, nodes))
    if len(pairs) < 2:
        raise ValueError(f"{len(pairs)} pair devices found between tp or tn and tail, at least 2 are needed")
    return pairs


def gate_resistors(text, gates):
    # resistors with one end on a pair gate, keyed by the gate net
    found = {}
    for path, model, nodes in devices(text):
        if "res" in model:
            for net in nodes[:2]:
                if net in gates:
                    found.setdefault(net, []).append(path)
    return found


def varactor_gates(text):
    # the varactors' gate nets, {(control pin, tank side): net}: a gate is a p-channel device's
    # gate whose source and drain sit on vtune or vmod, and its side is the tank node that its
    # coupling capacitor reaches
    found = devices(text)
    controls = {}
    for _, model, nodes in found:
        if "pfet" in model and len(nodes) >= 3 and nodes[0] == nodes[2] and nodes[0] in ("vtune", "vmod"):
            controls[nodes[1]] = nodes[0]
    gates = {}
    for _, model, nodes in found:
        if "cap" not in model:
            continue
        for gate, control in controls.items():
            if gate in nodes[:2]:
                for tank, side in (("tp", "p"), ("tn", "n")):
                    if tank in nodes[:2]:
                        gates[(control, side)] = gate
    wanted = [("vmod", "n"), ("vmod", "p"), ("vtune", "n"), ("vtune", "p")]
    if sorted(gates) != wanted:
        raise ValueError(f"varactor gates found for {sorted(gates)}, not one on each side for vtune and vmod")
    return gates


def resistors_on(text, nets):
    # paths of the resistors with an end on one of nets
    return [path for path, model, nodes in devices(text) if "res" in model and set(nodes[:2]) & set(nets)]
