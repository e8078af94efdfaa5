import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tune_post  # noqa: E402
from tune_post import TuneError, envelope_spread  # noqa: E402

F_TANK = 1.22e9


def test_steady_tank_has_no_spread():
    t = np.arange(0, 40e-9, 5e-12)
    v = 0.5 * np.sin(2 * np.pi * F_TANK * t)
    assert envelope_spread(t, v, 0, 40e-9) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_spread_of_a_moving_envelope(rising):
    # quarter swings 0.5, 0.7, 0.9 and 1.1 V in either order, so the spread is 1.1/0.5 - 1;
    # no sample falls on a quarter's edge
    t = np.arange(2.5e-12, 40e-9, 5e-12)
    steps = np.array([0.5, 0.7, 0.9, 1.1])
    if not rising:
        steps = steps[::-1]
    amplitude = steps[np.minimum((t / 10e-9).astype(int), 3)]
    v = amplitude * np.sin(2 * np.pi * F_TANK * t)
    assert envelope_spread(t, v, 0, 40e-9) == pytest.approx(1.2, rel=0.02)


def test_dead_quarter_and_missing_samples():
    t = np.arange(0, 40e-9, 5e-12)
    v = np.where(t < 30e-9, 0.5 * np.sin(2 * np.pi * F_TANK * t), 0.0)
    assert envelope_spread(t, v, 0, 40e-9) == np.inf

    sparse = np.array([0.0, 1e-9, 39e-9])
    with pytest.raises(TuneError, match="no samples"):
        envelope_spread(sparse, np.zeros(3), 0, 40e-9)


HOLD = 100e-9
STEP = 20e-12


def tune_run(directory, frequency, skip=None, vdd=1.8):
    # every bank code at both vtune ends, held 100 ns each, the tank at the output frequency / 2
    blocks = []
    for code in range(16):
        for tune_high in (False, True):
            if (code, tune_high) == skip:
                continue
            start = len(blocks) * HOLD
            t = start + np.arange(0, HOLD, STEP)
            tank = 0.4 * np.sin(np.pi * frequency(code, tune_high) * t)
            bits = [np.full_like(t, vdd * ((code >> k) & 1)) for k in range(4)]
            vtune = np.full_like(t, 1.4 if tune_high else 0.4)
            blocks.append(np.column_stack([t, tank, *bits, vtune]))
    table = np.vstack(blocks)
    path = directory / "tune_waves.txt"
    np.savetxt(path, table, header="time tank bank0 bank1 bank2 bank3 vtune", comments="")
    return path


def falling(code, tune_high):
    # each code 2 % below the last, vtune low 3 % below vtune high
    return 2.75e9 * 0.98**code * (1.0 if tune_high else 0.97)


def test_measure_reads_every_hold(tmp_path):
    tune_run(tmp_path, falling)
    output, ranges = tune_post.measure(tmp_path)
    assert output[0, True] == pytest.approx(2.75e9, rel=1e-4)
    assert output[15, False] == pytest.approx(2.75e9 * 0.98**15 * 0.97, rel=1e-4)
    assert min(low for low, _ in ranges) == pytest.approx(2.75e9 * 0.98**15 * 0.97, rel=1e-4)
    assert all(high > low for low, high in ranges)


def test_measure_rejects_missing_hold_and_file(tmp_path):
    tune_run(tmp_path, falling, skip=(7, True))
    with pytest.raises(TuneError, match="expected every bank code"):
        tune_post.measure(tmp_path)
    with pytest.raises(ValueError, match="no such file"):
        tune_post.measure(tmp_path / "absent")
