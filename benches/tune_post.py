#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from frequency import carrier_frequency, least_overlap  # noqa: E402
from waveforms import WaveformError, read_table  # noqa: E402

WAVES = "tune_waves.txt"
CODES = 16
MEASURE = 40e-9
GUARD = 1e-9
LEAST_AMPLITUDE = 0.05

# a squegging tank still crosses zero, so the envelope must also hold still over the window;
# squegging moves it by several times, while a tank still recovering from the largest bank
# step moves it by tens of percent and keeps its frequency
QUARTERS = 4
MOST_SPREAD = 0.5


class TuneError(ValueError):
    pass


def holds(t, bits, vtune):
    """Split the run into spans of constant bank code and vtune end."""
    supply = max(float(np.max(bit)) for bit in bits)
    if supply <= 0:
        raise TuneError("bank controls never go high")
    code = sum((bit > supply / 2).astype(int) << index for index, bit in enumerate(bits))
    low, high = float(np.min(vtune)), float(np.max(vtune))
    if high - low < 0.1:
        raise TuneError(f"vtune spans only {low:.3f} to {high:.3f} V")
    tune_high = vtune > (low + high) / 2

    state = code * 2 + tune_high
    change = np.nonzero(np.diff(state))[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(t)]))
    spans = []
    for start, stop in zip(starts, stops):
        # edges are 100 ps, so a span this short is a sample caught mid-edge
        if t[stop - 1] - t[start] < 2 * MEASURE:
            continue
        spans.append((int(code[start]), bool(tune_high[start]), t[start], t[stop - 1]))
    return spans


def envelope_spread(t, v, start, stop):
    """Largest over least peak swing of the window's quarters, less one."""
    edges = np.linspace(start, stop, QUARTERS + 1)
    swings = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (t >= low) & (t <= high)
        if np.count_nonzero(inside) < 2:
            raise TuneError(f"no samples between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
        swings.append(np.ptp(v[inside]) / 2)
    if min(swings) <= 0:
        return np.inf
    return max(swings) / min(swings) - 1


def measure(directory):
    waves = read_table(directory / WAVES, ["tank", "bank0", "bank1", "bank2", "bank3", "vtune"])
    t = waves["time"]
    spans = holds(t, [waves[f"bank{bit}"] for bit in range(4)], waves["vtune"])

    found = sorted((code, tune_high) for code, tune_high, _, _ in spans)
    expected = [(code, tune_high) for code in range(CODES) for tune_high in (False, True)]
    if found != expected:
        raise TuneError(
            f"expected every bank code at both vtune ends once, found {len(spans)} holds: "
            + ", ".join(f"{code}{'h' if tune_high else 'l'}" for code, tune_high in found)
        )

    # carrier over the settled end of each hold
    output = {}
    for code, tune_high, start, stop in spans:
        stop -= GUARD
        window = (t >= stop - MEASURE) & (t <= stop)
        swing = np.ptp(waves["tank"][window]) / 2
        end = "high" if tune_high else "low"
        if swing < LEAST_AMPLITUDE:
            raise TuneError(f"code {code}, vtune {end}: tank swing {swing * 1e3:.1f} mV, not oscillating")
        spread = envelope_spread(t, waves["tank"], stop - MEASURE, stop)
        if spread > MOST_SPREAD:
            raise TuneError(f"code {code}, vtune {end}: tank envelope moves {spread:.0%} in the window, not settled")
        lo = carrier_frequency(t, waves["tank"], stop - MEASURE, stop)
        output[code, tune_high] = 2 * lo

    ranges = []
    for code in range(CODES):
        ends = output[code, False], output[code, True]
        ranges.append((min(ends), max(ends)))
    return output, ranges


def main():
    directory = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        output, ranges = measure(directory)
        overlap = least_overlap(ranges)
    except (WaveformError, ValueError) as error:
        print(f"tune_post: {error}", file=sys.stderr)
        return 1

    with open(directory / "tune_codes.txt", "w") as table:
        table.write("code f_vtune_low_ghz f_vtune_high_ghz\n")
        for code in range(CODES):
            table.write(f"{code} {output[code, False] / 1e9:.5f} {output[code, True] / 1e9:.5f}\n")

    print(f"fmin_ghz = {min(low for low, _ in ranges) / 1e9:.5f}")
    print(f"fmax_ghz = {max(high for _, high in ranges) / 1e9:.5f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
