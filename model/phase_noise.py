import math
import os
import re

import numpy as np

from decks import cell_deck, run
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
from noise import devices, gate_resistors, owner, pair_devices, read_raw, referred

# differential inductance of the tank coil, 2 x 1.6 nH x (1 + 0.5)
TANK_L = 4.8e-9

# output offset, and the tank's offset before the doubling
OFFSET = 2.5e6
TANK_OFFSET = OFFSET / 2

SETTLE = 1.0e-6
PHASES = 20
SHARE = 0.03

# frequency pushing: 50 uA more drawn from the tail node, then 50 nA into vtref, each read
# 200 to 300 ns after its step, once the bias loop has settled
PUSH = 50e-6
PUSH_REFERENCE = 50e-9
PUSH_SPAN = 300e-9

# injection pulse: 10 ps edges and 20 ps flat, so q = I x 30 ps
RISE = 10e-12
FLAT = 20e-12

# fit windows about each injection; the amplitude's excursion turns into phase for some
# 30 ns (bias loop and AM-PM), so the shift is read well after it
BEFORE = 8e-9
SKIP = 40e-9
AFTER = 15e-9
SPACING = BEFORE + SKIP + AFTER + 2e-9

CORE = "xcell.xc.xcore."
TP = "xcell.xc.tp"
TN = "xcell.xc.tn"
TAIL = "xcell.xc.tail"
VTREF = "xcell.xc.vtref"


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


def settle_run(run_dir, header, netlist, pcode, div, bank):
    # settles from enable, then steps the tail current and vtref to measure the pushing
    second = SETTLE + PUSH_SPAN
    control = f"""
save v({TP}) v({TN}) v({TAIL})
tran 10p {SETTLE + 2 * PUSH_SPAN:.6e} {SETTLE - 200e-9:.6e} 10p
let vd = v({TP}) - v({TN})
let vtail = v({TAIL})
set filetype=ascii
write isf_settle.raw vd vtail
"""
    extra = (f"ipush {TAIL} 0 pwl(0 0 {SETTLE:.6e} 0 {SETTLE + 10e-9:.6e} {PUSH:.6e})\n"
             f"ipushref 0 {VTREF} pwl(0 0 {second:.6e} 0 {second + 10e-9:.6e} {PUSH_REFERENCE:.6e})")
    run(cell_deck("isf_settle", header, netlist, pcode, div, bank, control, extra=extra), "isf_settle", run_dir)
    wave = read_raw(os.path.join(run_dir, "isf_settle.raw"))
    # ngspice names a copy of a node voltage v(name)
    tail_voltage = wave.get("vtail", wave.get("v(vtail)"))
    if "time" not in wave or "vd" not in wave or tail_voltage is None:
        raise EstimateError("isf_settle.raw has no tank or tail voltage")
    t, vd = wave["time"], wave["vd"]
    crossings = rising_crossings(t, vd)
    period, reference = line_period(crossings, SETTLE - 100e-9, SETTLE)
    pushed, _ = line_period(crossings, second - 100e-9, second)
    moved, _ = line_period(crossings, second + PUSH_SPAN - 100e-9, second + PUSH_SPAN)
    amplitude = 0.5 * (vd[(t > SETTLE - 50e-9) & (t < SETTLE)].max() - vd[(t > SETTLE - 50e-9) & (t < SETTLE)].min())

    # tail voltage averaged over whole periods before and after the vtref step
    def tail_mean(stop, span):
        inside = (t > stop - span) & (t <= stop)
        return np.trapezoid(tail_voltage[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    step = tail_mean(second + PUSH_SPAN, 100e-9) - tail_mean(second, 100e-9)
    if not abs(step) > 1e-5:
        raise EstimateError(f"the vtref step moved V(tail) by {step:.3g} V, too little to read the pushing")
    current_pushing = (1 / pushed - 1 / period) / PUSH
    voltage_pushing = (1 / moved - 1 / pushed) / step
    return period, reference, amplitude, current_pushing, voltage_pushing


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


def noise_run(run_dir, header, netlist, pcode, div, bank, name, port, output, frequencies, pairs):
    # .noise at the operating point with the cell enabled; a 1 A ac current through the port
    # (from its second node into its first) refers every source to that port
    low, high = frequencies
    ops = []
    for k, (path, model, _) in enumerate(pairs):
        for quantity in ("gm", "gds", "gmbs"):
            ops.append(f"let op_{quantity}{k} = @{instance(path, model)}[{quantity}]")
    printed_names = " ".join(line.split()[1] for line in ops)
    control = f"""
op
{chr(10).join(ops)}
print {printed_names}
set sqrnoise
noise {output} iport lin 2 {low:.6e} {high:.6e} 1
setplot noise1
set filetype=ascii
write {name}.raw
"""
    deck = cell_deck(name, header, netlist, pcode, div, bank, control, enable="high",
                     extra=f"iport {port[1]} {port[0]} dc 0 ac 1")
    log = run(deck, name, run_dir)
    raw = read_raw(os.path.join(run_dir, f"{name}.raw"))
    frequency = raw.get("frequency")
    if frequency is None or len(frequency) != 2 or not np.allclose(frequency, [low, high], rtol=1e-6):
        raise EstimateError(f"{name}.raw does not hold the two noise frequencies")
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    return referred(raw), gain, printed(log, printed_names.split())


def current_sources(text):
    # paths below the cell of the devices that feed the tail as a current: the tail mirror
    # and its switches in the core, and the nb reference in the bias cell
    feeds = []
    for top, prefix in (("core", "xcore."), ("bias", "xbias.")):
        for path, model, nodes in devices(text, top):
            ends = [nodes[0], nodes[2]] if "fet" in model else nodes[:2]
            if any(net in ("nb", "tail") or net.startswith("xtail") for net in ends):
                feeds.append(prefix + path)
    return feeds


def phase_weight(t, values, start, period):
    # a waveform over the cycles before the first injection as a function of tank phase
    phases = (1.5 * math.pi + 2 * math.pi * (t - start) / period) % (2 * math.pi)
    grid, table = on_grid(phases, values, count=512)
    return lambda phase: np.interp(np.asarray(phase) % (2 * math.pi), grid, table, period=2 * math.pi)


def estimate(run_dir, header, netlist, vdd, bank_code, pcode, div=None):
    started = os.times()
    if div is None:
        from codes import divider_codes
        from decks import ROOT
        div = divider_codes(os.path.join(ROOT, "spice", "codes.spice"))[pcode]
    with open(netlist) as handle:
        text = handle.read()
    pairs = pair_devices(text)
    gates = {nodes[1]: k for k, (_, _, nodes) in enumerate(pairs)}
    gate_paths = gate_resistors(text, gates)
    side = {k: "tp" if "tp" in (nodes[0], nodes[2]) else "tn" for k, (_, _, nodes) in enumerate(pairs)}

    # the running tank: period, a crossing to time from, amplitude, charge swing and pushing;
    # qmax takes the coil's inductance, and only Gamma's scale depends on it, never the estimate
    settled = settle_run(run_dir, header, netlist, pcode, div, bank_code)
    period, reference, amplitude, pushing, voltage_pushing = settled
    f_tank = 1 / period
    omega = 2 * math.pi * f_tank
    qmax = amplitude / (omega ** 2 * TANK_L)
    charge = SHARE * qmax
    current = charge / (RISE + FLAT)

    # one transient with every injection
    times, shares = schedule(period, reference)
    wave = isf_run(run_dir, header, netlist, pcode, div, bank_code, pairs, times, shares, current)
    t = wave["time"]
    crossings = rising_crossings(t, wave["vd"])
    steps = [phase_step(crossings, centre, (centre - BEFORE, centre - 0.5e-9), (centre + SKIP, centre + SKIP + AFTER))
             for centre in times]
    phases = np.array([s[0] for s in steps[:PHASES]])
    shifts = np.array([s[1] for s in steps[:PHASES]])
    values = gamma(shifts, charge, qmax)
    if largest_gap(phases) > 2 * (2 * math.pi / PHASES):
        raise EstimateError(f"the injections leave a gap of {largest_gap(phases):.2f} rad in phase")
    gamma_rms, gamma_dc = rms_and_dc(phases, values)

    # linearity: half the charge at the two zero crossings
    ratios = []
    for k, fraction in ((PHASES, 0.25), (PHASES + 1, 0.75)):
        full = shifts[int(round(fraction * PHASES))]
        ratios.append(steps[k][1] / full)
    if not all(0.4 <= ratio <= 0.6 for ratio in ratios):
        raise EstimateError(f"half the charge gives {ratios[0]:.2f} and {ratios[1]:.2f} of the shift, not 0.5: the response is not linear")
    linearity = float(np.mean(ratios))

    # pair conduction over the cycles before the first injection
    first_phase, first_period = steps[0][0], steps[0][2]
    window = (t >= times[0] - BEFORE) & (t <= times[0] - 1e-9)
    start = times[0] - (first_phase - 1.5 * math.pi) % (2 * math.pi) / (2 * math.pi) * first_period
    weights = {}
    for k in range(len(pairs)):
        for quantity in ("gm", "gds", "gmbs"):
            weights[f"{quantity}{k}"] = phase_weight(t[window], wave[f"{quantity}{k}"][window], start, first_period)

    # densities referred to the tank port (tp to tn) and to the tail node, at the tank's offset
    # and at the tank; the operating point is the silent one with both loops closed
    frequencies = (TANK_OFFSET, f_tank)
    tank, _, ops = noise_run(run_dir, header, netlist, pcode, div, bank_code, "noise_tank", (TP, TN),
                             f"v({TP}, {TN})", frequencies, pairs)
    tail, tail_gain, _ = noise_run(run_dir, header, netlist, pcode, div, bank_code, "noise_tail", (TAIL, "0"),
                                   f"v({TAIL})", frequencies, pairs)

    grid = np.arange(512) * 2 * math.pi / 512
    _, isf_grid = on_grid(phases, values, count=512)

    # cyclostationary weights: a pair device's channel noise follows its gm + gds, a gate
    # resistor's noise reaches the drain through gm squared; both are normalised to the
    # operating point that .noise used
    modulation = {}
    for k in range(len(pairs)):
        conduction = (weights[f"gm{k}"](grid) + weights[f"gds{k}"](grid)) / (ops[f"op_gm{k}"] + ops[f"op_gds{k}"])
        modulation[("pair", k)] = np.clip(conduction, 0, None)
        modulation[("gate", k)] = (weights[f"gm{k}"](grid) / ops[f"op_gm{k}"]) ** 2

    # the tail's noise splits between the pair devices as their source conductances do, and
    # the difference of the two shares reaches the tank; none is taken as lost to Ctail, so the
    # tail term is an upper bound, and its common mode is left out
    source_side = [weights[f"gm{k}"](grid) + weights[f"gmbs{k}"](grid) + weights[f"gds{k}"](grid) for k in range(len(pairs))]
    total = np.sum(source_side, axis=0)
    floor = 1e-3 * total.max()
    signs = {"tp": -0.5, "tn": 0.5}
    tail_isf = isf_grid * sum(signs[side[k]] * np.where(total > floor, part / np.maximum(total, floor), 0)
                              for k, part in enumerate(source_side))

    pair_paths = [path for path, _, _ in pairs]
    gate_owner = {path: gates[net] for net, paths in gate_paths.items() for path in paths}
    tail_rms, tail_dc = math.sqrt(np.mean(tail_isf ** 2)), abs(np.mean(tail_isf))
    terms = []
    for name, (total_density, flicker) in tank.items():
        white, low = float(total_density[1]), float(flicker[0])
        device = owner(name, pair_paths, CORE)
        resistor = owner(name, list(gate_owner), CORE)
        if device is not None:
            effective = isf_grid * np.sqrt(modulation[("pair", pair_paths.index(device))])
            group = "pair"
        elif resistor is not None:
            effective = isf_grid * np.sqrt(modulation[("gate", gate_owner[resistor])])
            group = "pair_gates"
        elif ".xltank." in f".{name}.":
            effective = isf_grid
            group = "tank_coil"
        else:
            effective = isf_grid
            group = "other"
        ratio = (power_ratio(math.sqrt(np.mean(effective ** 2)), white, qmax, TANK_OFFSET)
                 + power_ratio(abs(np.mean(effective)), low, qmax, TANK_OFFSET))
        terms.append((name, group, white, low, ratio))

    # the tail node's sources near 2f reach the tank through the pair's switching, without the
    # ISF's mean, which the pushing below holds; pair and coil reach the tank directly
    tail_ac = math.sqrt(max(tail_rms ** 2 - tail_dc ** 2, 0.0))
    for name, (total_density, flicker) in tail.items():
        if owner(name, pair_paths, CORE) is None and ".xltank." not in f".{name}.":
            white = float(total_density[1])
            terms.append((name, "tail", white, 0.0, power_ratio(tail_ac, white, qmax, TANK_OFFSET)))

    # low-frequency noise at the tail node moves the bias point and so the frequency, which an
    # injection into the tank does not show: L = K^2 S / (2 df^2). Sources that drive the tail
    # as a current (pair, tail mirror and its nb reference) take the pushing by tail current;
    # those inside the bias loop (ota_bias, the vtref ladder) move V(tail) with vtref and take
    # the pushing by V(tail)
    feeds = current_sources(text)
    for name, (total_density, _) in tail.items():
        if ".xltank." in f".{name}.":
            continue
        low = float(total_density[0])
        if owner(name, pair_paths, CORE) is not None or owner(name, feeds, "xcell.xc.") is not None:
            terms.append((name, "tail_current", 0.0, low, fm_ratio(pushing, low, TANK_OFFSET)))
        else:
            volts = low * float(tail_gain[0])
            terms.append((name, "bias_loop", 0.0, volts, fm_ratio(voltage_pushing, volts, TANK_OFFSET)))

    groups, densities, flickers = {}, {}, {}
    for name, group, white, low, ratio in terms:
        groups[group] = groups.get(group, 0.0) + ratio
        densities[group] = densities.get(group, 0.0) + white
        flickers[group] = flickers.get(group, 0.0) + low
    largest = sorted(terms, key=lambda term: term[4], reverse=True)[:5]

    tank_ratio = sum(groups.values())
    pn_tank = dbc(tank_ratio)
    result = {
        "pn_dbc": pn_tank + 20 * math.log10(2),
        "pn_tank_dbc": pn_tank,
        "f_tank_hz": f_tank,
        "amplitude_v": amplitude,
        "qmax_c": qmax,
        "charge_c": charge,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "gamma_peak": peak(phases, values),
        "linearity": linearity,
        "vdd": vdd,
        "densities_a2_hz": densities,
        # at the tank's offset; bias_loop in V^2/Hz at the tail, the others in A^2/Hz
        "low_frequency_density": flickers,
        "tail_gamma_rms": tail_rms,
        "tail_gamma_dc": tail_dc,
        "pushing_hz_a": pushing,
        "pushing_hz_v": voltage_pushing,
        "largest": [(name, group, dbc(ratio) + 20 * math.log10(2)) for name, group, _, _, ratio in largest],
        "shares_db": {group: dbc(ratio) + 20 * math.log10(2) for group, ratio in groups.items() if ratio > 0},
        "isf": sorted(zip(phases.tolist(), values.tolist())),
    }
    used = os.times()
    result["cpu_s"] = sum(used[:4]) - sum(started[:4])
    return result
