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

# recovery after each step of the sequence: the envelope is read a tank period at a time
# against the hold's settled swing, and from this long after the step it must stay close
RECOVERED_AFTER = 150e-9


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


def cycle_envelope(t, v, start, stop, period):
    """Half the peak-to-peak swing of each whole tank period in the span, with its start."""
    edges = np.arange(start, stop - period / 2, period)
    if len(edges) < 2:
        raise TuneError(f"span {start * 1e9:.1f} to {stop * 1e9:.1f} ns holds under two tank periods")
    index = np.searchsorted(t, np.append(edges, edges[-1] + period))
    swings = []
    for first, last in zip(index[:-1], index[1:]):
        if last - first < 4:
            raise TuneError(f"under 4 samples in the tank period at {t[min(first, len(t) - 1)] * 1e9:.2f} ns")
        swings.append(np.ptp(v[first:last]) / 2)
    return edges, np.array(swings)


def recovery(t, tank, start, stop, settled, frequency):
    """Peak overshoot, least swing and the largest error from RECOVERED_AFTER on, each against
    the settled swing, for the hold that a step starts at start."""
    edges, swings = cycle_envelope(t, tank, start, stop, 2 / frequency)
    late = edges >= start + RECOVERED_AFTER
    if not np.any(late):
        raise TuneError(f"hold at {start * 1e9:.1f} ns ends before {RECOVERED_AFTER * 1e9:.0f} ns")
    ratio = swings / settled
    return ratio.max() - 1, ratio.min(), np.abs(ratio[late] - 1).max()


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

    # carrier over the settled end of each hold, and the recovery after every step but the
    # start-up
    output = {}
    steps = []
    first = min(start for _, _, start, _ in spans)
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
        if start > first:
            steps.append((code, tune_high, *recovery(t, waves["tank"], start, stop, swing, 2 * lo)))

    ranges = []
    for code in range(CODES):
        ends = output[code, False], output[code, True]
        ranges.append((min(ends), max(ends)))
    return output, ranges, steps


def main():
    directory = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        output, ranges, steps = measure(directory)
        overlap = least_overlap(ranges)
    except (WaveformError, ValueError) as error:
        print(f"tune_post: {error}", file=sys.stderr)
        return 1

    with open(directory / "tune_codes.txt", "w") as table:
        table.write("code f_vtune_low_ghz f_vtune_high_ghz\n")
        for code in range(CODES):
            table.write(f"{code} {output[code, False] / 1e9:.5f} {output[code, True] / 1e9:.5f}\n")

    with open(directory / "tune_steps.txt", "w") as table:
        table.write("code vtune overshoot_pct least_pct late_error_pct\n")
        for code, tune_high, overshoot, least, late in steps:
            end = "high" if tune_high else "low"
            table.write(f"{code} {end} {overshoot * 100:.2f} {least * 100:.1f} {late * 100:.2f}\n")

    print(f"fmin_ghz = {min(low for low, _ in ranges) / 1e9:.5f}")
    print(f"fmax_ghz = {max(high for _, high in ranges) / 1e9:.5f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    print(f"step_overshoot_pct = {max(step[2] for step in steps) * 100:.2f}")
    print(f"step_least_pct = {min(step[3] for step in steps) * 100:.1f}")
    print(f"step_error_pct = {max(step[4] for step in steps) * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
