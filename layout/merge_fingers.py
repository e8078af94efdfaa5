"""Merge the parallel fingers of Magic's extraction: merge_fingers.py EXTRACTED OUT

Magic writes each finger as its own transistor, which makes the core simulate
about ten times slower than the schematic. Fingers with the same model, gate,
body, width, length and source/drain nets become one device with W summed and
nf counted, as in the schematic; junction areas stay on their own nets.
"""
import re
import sys
from collections import OrderedDict


def read_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    number, unit = match.groups()
    return float(number) * scale.get(unit.lower(), 1.0)


def merge(lines):
    out = []
    groups = OrderedDict()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "fet" not in line:
            out.append(line)
            continue
        model_at = next(i for i, f in enumerate(fields) if "fet" in f and "=" not in f)
        drain, gate, source, body = fields[1:5]
        model = fields[model_at]
        params = dict(f.split("=", 1) for f in fields[model_at + 1:])
        width = parse_value(params["w"])
        length = params["l"]
        nets = tuple(sorted((drain, source)))
        key = (model, gate, body, nets, params["w"], length)
        if key not in groups:
            groups[key] = {"fingers": 0, "width": 0.0, "area": {}, "perimeter": {}, "drain": drain,
                           "slot": len(out)}
            out.append(None)
        group = groups[key]
        fingers = int(parse_value(params.get("nf", "1")))
        group["fingers"] += fingers
        group["width"] += width * fingers
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + parse_value(params.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + parse_value(params.get(perimeter, "0"))

    for index, ((model, gate, body, nets, _, length), group) in enumerate(groups.items()):
        drain = group["drain"]
        source = nets[1] if nets[0] == drain else nets[0]
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perim_d = perim_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perim_d, perim_s = group["perimeter"][drain], group["perimeter"][source]
        out[group["slot"]] = (
            f"XM{index} {drain} {gate} {source} {body} {model} "
            f"ad={area_d:.6g} pd={perim_d:.6g} as={area_s:.6g} ps={perim_s:.6g} "
            f"w={group['width']:.6g} l={length} nf={group['fingers']}"
        )
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    lines = merge(read_lines(sys.argv[1]))
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
