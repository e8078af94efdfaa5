import math
import os
import re

import numpy as np

from decks import cell_deck, run
from fm import sine_phasor, sine_points, tone_deviation
from isf import (
    dbc,
    fm_ratio,
    gamma,
    largest_gap,
    on_grid,
    peak,
    phase_step,
    power_ratio,
    rising_crossings,
    rms_and_dc,
)
from noise import devices, gate_resistors, pair_devices, read_raw, referred, resistors_on, varactor_gates

# differential inductance of the tank coil, 2 x 1.6 nH x (1 + 0.5)
TANK_L = 4.8e-9

# the output's offset; the PA takes the tank's second harmonic, which doubles the tank's phase
# at the same offset, so the output's sidebands stand 20 log10(2) above the tank's
OFFSET = 2.5e6
DOUBLING = 4.0

# offsets of the plot, ten a decade with the output's offset among them
PLOT_POINTS = 10
PLOT_LOW = OFFSET * 10 ** (-14 / PLOT_POINTS)
PLOT_HIGH = 1.0e7

SETTLE = 1.0e-6
PHASES = 20
SHARE = 0.03

# modulation at the offset: each port in turn for two cycles, read over the last one and a half
CYCLES = 2
LEAD = 200e-9
SEGMENT = CYCLES / OFFSET

# static pushing, beside it: 50 uA more drawn from the tail node, then 50 nA into vtref, each
# read 200 to 300 ns after its step
PUSH = 50e-6
PUSH_REFERENCE = 50e-9
PUSH_SPAN = 300e-9
QUIET = 200e-9

# injection pulse: 10 ps edges and 20 ps flat, so q = I x 30 ps
RISE = 10e-12
FLAT = 20e-12

# fit windows about each injection; the amplitude's excursion turns into phase for some
# 30 ns (bias loop and AM-PM), so the shift is read well after it
BEFORE = 8e-9
SKIP = 40e-9
AFTER = 15e-9
SPACING = BEFORE + SKIP + AFTER + 2e-9

CELL = "xcell.xc."
CORE = "xcell.xc.xcore."
TP = "xcell.xc.tp"
TN = "xcell.xc.tn"
TAIL = "xcell.xc.tail"

# modulation peaks, each giving the tank some 50 to 400 kHz of deviation at tt, well above the
# read-out's floor of about 10 kHz and well inside a linear response
AMPLITUDES = {
    "tail": 20e-6,
    "vtref": 50e-9,
    "vctref": 40e-9,
    "vtune": 5e-6,
    "vmod": 100e-6,
    "tune_gate": 2e-6,
    "mod_gate": 6e-6,
}

# the shares, in the order of the tables
SHARES = ["reference", "mirror", "bias_loop", "headroom_loop", "tail_2f", "pair", "coil",
          "varactor_bias", "control_pins", "other"]

# the owners of sources that reach each low-frequency port, and the share they count in
PORT_OWNERS = {
    "tail": {"reference": "reference", "mirror": "mirror", "pair": "pair"},
    "vtref": {"string": "bias_loop", "bias_ota": "bias_loop", "bias_ib1": "bias_loop"},
    "vctref": {"string": "headroom_loop", "headroom_ota": "headroom_loop", "headroom_ib2": "headroom_loop"},
    "vtune": {"vtune_pin": "control_pins"},
    "vmod": {"vmod_pin": "control_pins"},
}

# the bias cell's nets that carry the reference to the tail mirror; the filter resistor
# between nb and nf counts here, never in the string
REFERENCE_NETS = {"nb", "nf", "diode", "shift"}

# the share of each owner's terms at the tank port
OWNER_SHARE = {
    "reference": "reference", "mirror": "mirror", "pair": "pair", "pair_gates": "pair", "coil": "coil",
    "string": "bias_loop", "bias_ota": "bias_loop", "bias_ib1": "bias_loop",
    "headroom_ota": "headroom_loop", "headroom_ib2": "headroom_loop",
    "varactor_bias": "varactor_bias", "vtune_pin": "control_pins", "vmod_pin": "control_pins",
}


class EstimateError(RuntimeError):
    pass


def printed(log, names):
    # scalars that the deck printed as 'name = value'
    with open(log) as handle:
        text = handle.read()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise EstimateError(f"{log}: no printed value of {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise EstimateError(f"{log}: {name} = '{found[-1]}' is not a number") from None
        if not math.isfinite(values[name]):
            raise EstimateError(f"{log}: {name} is not finite")
    return values


def instance(path, model):
    # ngspice's name of a kit device inside its wrapper subcircuit
    return f"m.{CORE}{path}.m{model}"


def line_period(crossings, start, stop):
    inside = crossings[(crossings > start) & (crossings < stop)]
    if len(inside) < 20:
        raise EstimateError(f"{len(inside)} rising crossings from {start:g} to {stop:g} s, the tank is not running")
    counts = np.arange(len(inside))
    period, first = np.polyfit(counts, inside, 1)
    spread = np.std(inside - (first + period * counts))
    if spread > 0.01 * period:
        raise EstimateError(f"the tank's crossings wander {spread / period:.3f} of a period from {start:g} to {stop:g} s")
    return period, inside[-1]


# the cell's structure

def ports(text):
    # {port: node below the bench}; a varactor's gate is modulated on the tp side alone, and the
    # tn side takes its transfer, the cell being symmetric
    gates = varactor_gates(text)
    nodes = {
        "tail": TAIL,
        "vtref": CELL + "vtref",
        "vctref": CELL + "vctref",
        "vtune": "vtune",
        "vmod": "vmod",
        "tune_gate": CORE + gates[("vtune", "p")],
        "mod_gate": CORE + gates[("vmod", "p")],
    }
    return nodes, gates


def owners(text, pairs, gates):
    # {device path below the bench: owner}, with the pair device that each pair gate resistor
    # biases and the port of each varactor gate resistor
    found, pair_of, port_of = {}, {}, {}
    for path, _, _ in pairs:
        found[CORE + path] = "pair"
    pair_gates = {nodes[1]: k for k, (_, _, nodes) in enumerate(pairs)}
    for net, paths in gate_resistors(text, pair_gates).items():
        for path in paths:
            found[CORE + path] = "pair_gates"
            pair_of[CORE + path] = pair_gates[net]
    for (control, side), net in gates.items():
        for path in resistors_on(text, [net]):
            found[CORE + path] = "varactor_bias"
            port_of[CORE + path] = f"{'tune' if control == 'vtune' else 'mod'}_gate_{side}"
    for path, model, nodes in devices(text, "core"):
        ends = [nodes[0], nodes[2]] if "fet" in model else nodes[:2]
        if CORE + path not in found and any(net == "tail" or net.startswith("xtail") for net in ends):
            found[CORE + path] = "mirror"
    for path, model, nodes in devices(text, "bias"):
        ends = [nodes[0], nodes[2]] if "fet" in model else nodes[:2]
        if REFERENCE_NETS & set(ends):
            found[CELL + "xbias." + path] = "reference"
        elif "res" in model:
            found[CELL + "xbias." + path] = "string"
        elif "ib1" in ends:
            found[CELL + "xbias." + path] = "bias_ib1"
        elif "ib2" in ends:
            found[CELL + "xbias." + path] = "headroom_ib2"
    found[CELL + "xotab"] = "bias_ota"
    found[CELL + "xotah"] = "headroom_ota"
    found[CELL + "xltank"] = "coil"
    found["rtn"] = "vtune_pin"
    found["rmd"] = "vmod_pin"
    return found, pair_of, port_of


def owned(source, table):
    # the device path that a noise source's name holds, the longest if several, and its owner
    name = f".{source}."
    best = (None, None)
    for path, who in table.items():
        if f".{path}." in name and (best[0] is None or len(path) > len(best[0])):
            best = (path, who)
    return best


def owner_of(source, table):
    return owned(source, table)[1]


# stage 1: the running tank, its transfers at the offset and its static pushing

def modulation_sources(nodes, start):
    # one pwl current into each port in turn, whole cycles at the offset
    lines, onsets = [], {}
    for k, (name, node) in enumerate(nodes.items()):
        onset = start + k * SEGMENT
        points = [(0.0, 0.0)] + sine_points(AMPLITUDES[name], OFFSET, onset, CYCLES)
        text = " ".join(f"{t:.9e} {v:.6e}" for t, v in points)
        lines.append(f"imod_{name} 0 {node} pwl({text})")
        onsets[name] = onset
    return "\n".join(lines), onsets


def running_tank(run_dir, header, netlist, pcode, div, bank, nodes):
    static = SETTLE + len(nodes) * SEGMENT + QUIET
    second = static + PUSH_SPAN
    stop = second + PUSH_SPAN
    sources, onsets = modulation_sources(nodes, SETTLE)
    extra = (f"{sources}\n"
             f"ipush {TAIL} 0 pwl(0 0 {static:.9e} 0 {static + 10e-9:.9e} {PUSH:.6e})\n"
             f"ipushref 0 {nodes['vtref']} pwl(0 0 {second:.9e} 0 {second + 10e-9:.9e} {PUSH_REFERENCE:.6e})")
    control = f"""
save v({TP}) v({TN}) v({TAIL})
tran 10p {stop:.9e} {SETTLE - 200e-9:.9e} 10p
let vd = v({TP}) - v({TN})
let vtail = v({TAIL})
set filetype=ascii
write isf_settle.raw vd vtail
"""
    run(cell_deck("isf_settle", header, netlist, pcode, div, bank, control, extra=extra), "isf_settle", run_dir)
    wave = read_raw(os.path.join(run_dir, "isf_settle.raw"))

    # ngspice names a copy of a node voltage v(name)
    tail_voltage = wave.get("vtail", wave.get("v(vtail)"))
    if "time" not in wave or "vd" not in wave or tail_voltage is None:
        raise EstimateError("isf_settle.raw has no tank or tail voltage")
    t, vd = wave["time"], wave["vd"]
    crossings = rising_crossings(t, vd)
    period, reference = line_period(crossings, SETTLE - 100e-9, SETTLE)
    window = (t > SETTLE - 50e-9) & (t < SETTLE)
    amplitude = 0.5 * (vd[window].max() - vd[window].min())

    # each port's transfer in Hz of the tank per A into the port
    transfers = {}
    for name, onset in onsets.items():
        try:
            deviation, _ = tone_deviation(crossings, OFFSET, onset + LEAD, onset + SEGMENT)
        except ValueError as error:
            raise EstimateError(f"modulation of {name}: {error}") from None
        transfers[name] = deviation / sine_phasor(AMPLITUDES[name], OFFSET, onset)

    # static steps, the tail's per A of extra stack current and vtref's per A into vtref
    before, _ = line_period(crossings, static - 100e-9, static)
    pushed, _ = line_period(crossings, second - 100e-9, second)
    moved, _ = line_period(crossings, stop - 100e-9, stop)

    def tail_mean(end, span):
        inside = (t > end - span) & (t <= end)
        return np.trapezoid(tail_voltage[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    step = tail_mean(stop, 100e-9) - tail_mean(second, 100e-9)
    if not abs(step) > 1e-5:
        raise EstimateError(f"the vtref step moved V(tail) by {step:.3g} V, too little to read the pushing")
    static_transfers = {
        "tail": (1 / pushed - 1 / before) / PUSH,
        "vtref": (1 / moved - 1 / pushed) / PUSH_REFERENCE,
    }
    return period, reference, amplitude, transfers, static_transfers


# stage 2: the impulse sensitivity function

def schedule(period, reference):
    # injection centres: PHASES phases over one period, then half the charge at the two
    # zero crossings to check that the response is linear
    fractions = [k / PHASES for k in range(PHASES)] + [0.25, 0.75]
    charges = [1.0] * PHASES + [0.5, 0.5]
    times = []
    for k, fraction in enumerate(fractions):
        wanted = SETTLE + BEFORE + 1e-9 + k * SPACING
        # phase 0 is the positive peak, a quarter period after a rising crossing
        cycles = math.ceil((wanted - reference) / period)
        times.append(reference + (cycles + 0.25 + fraction) * period)
    return times, charges


def injection_source(times, charges, current):
    points = ["0 0"]
    for centre, share in zip(times, charges):
        start = centre - RISE - FLAT / 2
        level = current * share
        points += [f"{start:.6e} 0", f"{start + RISE:.6e} {level:.6e}",
                   f"{start + RISE + FLAT:.6e} {level:.6e}", f"{start + 2 * RISE + FLAT:.6e} 0"]
    return f"iisf {TN} {TP} pwl(" + " ".join(points) + ")"


def isf_run(run_dir, header, netlist, pcode, div, bank, pairs, times, charges, current):
    stop = times[-1] + SKIP + AFTER + 1e-9
    keep = times[0] - BEFORE - 2e-9
    quantities = []
    saves = [f"v({TP})", f"v({TN})"]
    for k, (path, model, _) in enumerate(pairs):
        for quantity in ("gm", "gds", "gmbs"):
            saves.append(f"@{instance(path, model)}[{quantity}]")
            quantities.append((f"{quantity}{k}", saves[-1]))
    lets = "\n".join(f"let {name} = {vector}" for name, vector in quantities)
    names = " ".join(name for name, _ in quantities)
    control = f"""
save {' '.join(saves)}
tran 10p {stop:.6e} {keep:.6e} 10p
let vd = v({TP}) - v({TN})
{lets}
set filetype=ascii
write isf.raw vd {names}
"""
    deck = cell_deck("isf", header, netlist, pcode, div, bank, control,
                     extra=injection_source(times, charges, current))
    run(deck, "isf", run_dir)
    wave = read_raw(os.path.join(run_dir, "isf.raw"))
    missing = [n for n in ["time", "vd"] + [n for n, _ in quantities] if n not in wave]
    if missing:
        raise EstimateError(f"isf.raw has no vector {', '.join(missing)}")
    return wave


def phase_weight(t, values, start, period):
    # a waveform over the cycles before the first injection as a function of tank phase
    phases = (1.5 * math.pi + 2 * math.pi * (t - start) / period) % (2 * math.pi)
    grid, table = on_grid(phases, values, count=512)
    return lambda phase: np.interp(np.asarray(phase) % (2 * math.pi), grid, table, period=2 * math.pi)


def impulse_sensitivity(run_dir, header, netlist, pcode, div, bank, pairs, period, reference, qmax):
    charge = SHARE * qmax
    current = charge / (RISE + FLAT)
    times, shares = schedule(period, reference)
    wave = isf_run(run_dir, header, netlist, pcode, div, bank, pairs, times, shares, current)
    t = wave["time"]
    crossings = rising_crossings(t, wave["vd"])
    steps = [phase_step(crossings, centre, (centre - BEFORE, centre - 0.5e-9), (centre + SKIP, centre + SKIP + AFTER))
             for centre in times]
    phases = np.array([s[0] for s in steps[:PHASES]])
    shifts = np.array([s[1] for s in steps[:PHASES]])
    values = gamma(shifts, charge, qmax)
    if largest_gap(phases) > 2 * (2 * math.pi / PHASES):
        raise EstimateError(f"the injections leave a gap of {largest_gap(phases):.2f} rad in phase")

    # linearity: half the charge at the two zero crossings
    ratios = []
    for k, fraction in ((PHASES, 0.25), (PHASES + 1, 0.75)):
        full = shifts[int(round(fraction * PHASES))]
        ratios.append(steps[k][1] / full)
    if not all(0.4 <= ratio <= 0.6 for ratio in ratios):
        raise EstimateError(f"half the charge gives {ratios[0]:.2f} and {ratios[1]:.2f} of the shift, not 0.5: the response is not linear")

    # pair conduction over the cycles before the first injection
    first_phase, first_period = steps[0][0], steps[0][2]
    window = (t >= times[0] - BEFORE) & (t <= times[0] - 1e-9)
    start = times[0] - (first_phase - 1.5 * math.pi) % (2 * math.pi) / (2 * math.pi) * first_period
    weights = {}
    for k in range(len(pairs)):
        for quantity in ("gm", "gds", "gmbs"):
            weights[f"{quantity}{k}"] = phase_weight(t[window], wave[f"{quantity}{k}"][window], start, first_period)
    return phases, values, float(np.mean(ratios)), charge, weights


# stage 3: the densities, each referred to its port

def noise_deck(nodes, gates, f_tank, pairs):
    # the operating point with the cell enabled and both loops closed, then .noise of each port:
    # a 1 A ac current into the port refers every source to it. The output's offset is read on
    # its own, and the tank and tail ports at the tank too; the sweeps are for the plot
    analyses = [
        ("tank", f"iport_tank {TN} {TP} dc 0 ac 1", f"v({TP}, {TN})"),
        ("tail", f"iport_tail 0 {TAIL} dc 0 ac 1", f"v({TAIL})"),
        ("vtref", f"iport_vtref 0 {nodes['vtref']} dc 0 ac 1", f"v({TAIL})"),
        ("vctref", f"iport_vctref 0 {nodes['vctref']} dc 0 ac 1", f"v({CELL}ct)"),
        ("vtune", "iport_vtune 0 vtune dc 0 ac 1", "v(vtune)"),
        ("vmod", "iport_vmod 0 vmod dc 0 ac 1", "v(vmod)"),
    ]
    for (control, side), net in sorted(gates.items()):
        name = f"{'tune' if control == 'vtune' else 'mod'}_gate_{side}"
        analyses.append((name, f"iport_{name} 0 {CORE}{net} dc 0 ac 1", f"v({CORE}{net})"))

    ops = []
    for k, (path, model, _) in enumerate(pairs):
        for quantity in ("gm", "gds", "gmbs"):
            ops.append(f"let op_{quantity}{k} = @{instance(path, model)}[{quantity}]")
    names = [line.split()[1] for line in ops]
    lines = ["op", *ops, f"print {' '.join(names)}", "set sqrnoise", "set filetype=ascii"]
    files = {}
    plot = 1
    for name, _, output in analyses:
        # two points a sweep, so that every analysis leaves a spectrum and an integrated plot
        second = f_tank if name in ("tank", "tail") else 2 * OFFSET
        sweeps = [("offset", f"lin 2 {OFFSET:.6e} {second:.6e}"), ("plot", f"dec {PLOT_POINTS} {PLOT_LOW:.6e} {PLOT_HIGH:.6e}")]
        for kind, sweep in sweeps:
            lines += [f"noise {output} iport_{name} {sweep} 1", f"setplot noise{plot}", f"write noise_{name}_{kind}.raw"]
            files[(name, kind)] = (f"noise_{name}_{kind}.raw", second if kind == "offset" else None)
            plot += 2
    extra = "\n".join(source for _, source, _ in analyses)
    return "\n".join(lines), extra, files, names


def densities(run_dir, header, netlist, pcode, div, bank, nodes, gates, f_tank, pairs):
    control, extra, files, names = noise_deck(nodes, gates, f_tank, pairs)
    log = run(cell_deck("noise", header, netlist, pcode, div, bank, control, enable="high", extra=extra), "noise", run_dir)
    found = {}
    for (name, kind), (file, second) in files.items():
        raw = read_raw(os.path.join(run_dir, file))
        frequency = raw.get("frequency")
        if frequency is None:
            raise EstimateError(f"{file} has no frequency")
        if kind == "offset" and not np.allclose(frequency, [OFFSET, second], rtol=1e-6):
            raise EstimateError(f"{file} does not hold the offset and {second:g} Hz")
        if kind == "plot" and not np.any(np.isclose(frequency, OFFSET, rtol=1e-4)):
            raise EstimateError(f"{file} does not reach the output's offset")
        found[(name, kind)] = (frequency, referred(raw))
    return found, printed(log, names)


# stage 4: what each source's density becomes at the tank

def one_pole(static, dynamic, frequencies):
    # a transfer's magnitude over the plot's offsets, through one pole that takes the static
    # value at zero and the measured one at the offset; held flat where no pole fits
    frequencies = np.asarray(frequencies, dtype=float)
    ratio = abs(dynamic) / abs(static) if static else 1.0
    if not 0 < ratio < 1:
        return abs(dynamic) * np.ones_like(frequencies)
    pole = OFFSET / math.sqrt(1 / ratio ** 2 - 1)
    return abs(static) / np.sqrt(1 + (frequencies / pole) ** 2)


def effective_isfs(isf_grid, weights, ops, pairs):
    # cyclostationary weights: a pair device's channel noise follows its gm + gds, a gate
    # resistor's noise reaches the drain through gm squared; both are normalised to the
    # operating point that .noise used
    grid = np.arange(len(isf_grid)) * 2 * math.pi / len(isf_grid)
    pair, gate = [], []
    for k in range(len(pairs)):
        conduction = (weights[f"gm{k}"](grid) + weights[f"gds{k}"](grid)) / (ops[f"op_gm{k}"] + ops[f"op_gds{k}"])
        pair.append(isf_grid * np.sqrt(np.clip(conduction, 0, None)))
        gate.append(isf_grid * np.abs(weights[f"gm{k}"](grid) / ops[f"op_gm{k}"]))
    return pair, gate


def tail_isf(isf_grid, weights, pairs):
    # the tail's noise splits between the pair devices as their source conductances do, and
    # the difference of the two shares reaches the tank; none is taken as lost to Ctail, so the
    # term is an upper bound, and its mean is left to the pushing
    grid = np.arange(len(isf_grid)) * 2 * math.pi / len(isf_grid)
    source_side = [weights[f"gm{k}"](grid) + weights[f"gmbs{k}"](grid) + weights[f"gds{k}"](grid) for k in range(len(pairs))]
    total = np.sum(source_side, axis=0)
    floor = 1e-3 * total.max()
    signs = [-0.5 if "tp" in (nodes[0], nodes[2]) else 0.5 for _, _, nodes in pairs]
    effective = isf_grid * sum(sign * np.where(total > floor, part / np.maximum(total, floor), 0)
                               for sign, part in zip(signs, source_side))
    return math.sqrt(max(np.mean(effective ** 2) - np.mean(effective) ** 2, 0.0))


def white(gamma_rms, density, qmax, frequencies):
    return np.array([power_ratio(gamma_rms, density, qmax, f) for f in frequencies])


def terms(found, table, pair_of, port_of, transfers, statics, isf_grid, weights, ops, pairs, qmax):
    # every source's terms at the tank, before the doubling: (source, share, mechanism, density
    # at the offset, transfer, ratio at the offset, ratios over the plot's offsets)
    plot = found[("tank", "plot")][0]
    pair_isfs, gate_isfs = effective_isfs(isf_grid, weights, ops, pairs)
    pair_index = {CORE + path: k for k, (path, _, _) in enumerate(pairs)}
    found_terms = []

    # the tank port: white noise near the carrier through Gamma rms, flicker through its mean
    offset = found[("tank", "offset")][1]
    sweep = found[("tank", "plot")][1]
    for source, (total, _) in offset.items():
        path, who = owned(source, table)
        if who == "pair":
            effective = pair_isfs[pair_index[path]]
        elif who == "pair_gates":
            effective = gate_isfs[pair_of[path]]
        else:
            effective = isf_grid
        share = OWNER_SHARE.get(who, "other")
        rms, mean = math.sqrt(np.mean(effective ** 2)), abs(np.mean(effective))
        density = float(total[1])
        found_terms.append((source, share, "tank, white near the carrier", density, rms,
                            power_ratio(rms, density, qmax, OFFSET), white(rms, density, qmax, plot)))
        flicker = float(offset[source][1][0])
        if flicker > 0:
            curve = np.array([power_ratio(mean, d, qmax, f) for d, f in zip(sweep[source][1], plot)])
            found_terms.append((source, share, "tank, flicker through the ISF's mean", flicker, mean,
                                power_ratio(mean, flicker, qmax, OFFSET), curve))

    # the tail node near 2f, through the pair's switching
    gamma_tail = tail_isf(isf_grid, weights, pairs)
    for source, (total, _) in found[("tail", "offset")][1].items():
        if owner_of(source, table) not in ("pair", "pair_gates", "coil"):
            density = float(total[1])
            found_terms.append((source, "tail_2f", "tail node near 2f", density, gamma_tail,
                                power_ratio(gamma_tail, density, qmax, OFFSET), white(gamma_tail, density, qmax, plot)))

    # low-frequency noise at each port moves the frequency: L = |K|^2 S / (2 df^2)
    ports = dict(PORT_OWNERS)
    for port in port_of.values():
        ports[port] = {"varactor_bias": "varactor_bias"}
    for port, wanted in ports.items():
        measured = transfers[port.rsplit("_", 1)[0] if "gate" in port else port]
        if port in statics:
            magnitude = one_pole(statics[port], measured, plot)
        else:
            magnitude = abs(measured) * np.ones_like(plot)
        offset = found[(port, "offset")][1]
        sweep = found[(port, "plot")][1]
        for source, (total, _) in offset.items():
            path, who = owned(source, table)
            if who not in wanted or (who == "varactor_bias" and port_of[path] != port):
                continue
            density = float(total[0])
            curve = np.array([fm_ratio(k, d, f) for k, d, f in zip(magnitude, sweep[source][0], plot)])
            found_terms.append((source, wanted[who], f"frequency modulation through {port}", density, abs(measured),
                                fm_ratio(abs(measured), density, OFFSET), curve))
    return plot, found_terms


# stage 5: the sum, and the output's offset

def total(plot, found_terms):
    shares = {share: 0.0 for share in SHARES}
    curves = {share: np.zeros_like(plot) for share in SHARES}
    for _, share, _, _, _, ratio, curve in found_terms:
        shares[share] += ratio
        curves[share] = curves[share] + curve
    return shares, curves


def output_dbc(ratio):
    # the tank's noise-to-carrier ratio at an offset, as the output's in dBc/Hz
    return dbc(DOUBLING * ratio)


def estimate(run_dir, header, netlist, vdd, bank_code, pcode, div=None):
    started = os.times()
    if div is None:
        from codes import divider_codes
        from decks import ROOT
        div = divider_codes(os.path.join(ROOT, "spice", "codes.spice"))[pcode]
    with open(netlist) as handle:
        text = handle.read()
    pairs = pair_devices(text)
    nodes, gates = ports(text)
    table, pair_of, port_of = owners(text, pairs, gates)

    # the running tank; qmax takes the coil's inductance, and only Gamma's scale depends on it,
    # never the estimate
    period, reference, amplitude, transfers, statics = running_tank(run_dir, header, netlist, pcode, div, bank_code, nodes)
    f_tank = 1 / period
    qmax = amplitude / ((2 * math.pi * f_tank) ** 2 * TANK_L)

    phases, values, linearity, charge, weights = impulse_sensitivity(
        run_dir, header, netlist, pcode, div, bank_code, pairs, period, reference, qmax)
    _, isf_grid = on_grid(phases, values, count=512)
    gamma_rms, gamma_dc = rms_and_dc(phases, values)

    found, ops = densities(run_dir, header, netlist, pcode, div, bank_code, nodes, gates, f_tank, pairs)
    plot, found_terms = terms(found, table, pair_of, port_of, transfers, statics, isf_grid, weights, ops, pairs, qmax)
    shares, curves = total(plot, found_terms)
    tank_ratio = sum(shares.values())

    result = {
        "pn_dbc": output_dbc(tank_ratio),
        "pn_tank_dbc": dbc(tank_ratio),
        "f_tank_hz": f_tank,
        "amplitude_v": amplitude,
        "qmax_c": qmax,
        "charge_c": charge,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "gamma_peak": peak(phases, values),
        "linearity": linearity,
        "vdd": vdd,
        "transfers_hz_a": transfers,
        "static_hz_a": statics,
        "shares_db": {share: output_dbc(ratio) for share, ratio in shares.items() if ratio > 0},
        "terms": [(source, share, mechanism, density, transfer, output_dbc(ratio) if ratio > 0 else -math.inf)
                  for source, share, mechanism, density, transfer, ratio, _ in found_terms],
        "plot_hz": plot,
        "curves_dbc": {share: 10 * np.log10(DOUBLING * np.maximum(curve, 1e-300)) for share, curve in curves.items()},
        "total_dbc": 10 * np.log10(DOUBLING * sum(curves.values())),
        "isf": sorted(zip(phases.tolist(), values.tolist())),
    }
    used = os.times()
    result["cpu_s"] = sum(used[:4]) - sum(started[:4])
    return result
