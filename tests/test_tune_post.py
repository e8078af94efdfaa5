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


HOLD = 250e-9
STEP = 20e-12


def tune_run(directory, frequency, skip=None, vdd=1.8, envelope=None):
    # every bank code at both vtune ends, held 250 ns each, the tank at the output frequency / 2
    # with a swing of 0.4 V times envelope(hold, time into the hold)
    blocks = []
    for code in range(16):
        for tune_high in (False, True):
            if (code, tune_high) == skip:
                continue
            start = len(blocks) * HOLD
            t = start + np.arange(0, HOLD, STEP)
            scale = 1.0 if envelope is None else envelope(len(blocks), t - start)
            tank = 0.4 * scale * np.sin(np.pi * frequency(code, tune_high) * t)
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
    output, ranges, steps = tune_post.measure(tmp_path)
    assert len(steps) == 31
    assert max(step[2] for step in steps) == pytest.approx(0, abs=0.01)
    assert min(step[3] for step in steps) == pytest.approx(1, abs=0.01)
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


def test_recovery_of_a_dip_and_of_an_overshoot():
    # the swing falls to half at the step and climbs linearly back by 100 ns: nothing is left
    # 150 ns on; an overshoot of 30 % decaying linearly to nothing at 200 ns leaves 7.5 % at 150 ns
    f = 2.44e9
    t = np.arange(0, 250e-9, 10e-12)
    carrier = np.sin(np.pi * f * t)
    dip = np.minimum(0.5 + 0.5 * t / 100e-9, 1.0)
    overshoot, least, late = tune_post.recovery(t, 0.4 * dip * carrier, 0, 250e-9, 0.4, f)
    assert overshoot == pytest.approx(0, abs=0.01)
    assert least == pytest.approx(0.5, abs=0.01)
    assert late == pytest.approx(0, abs=0.01)

    bump = 1 + 0.3 * np.maximum(1 - t / 200e-9, 0)
    overshoot, least, late = tune_post.recovery(t, 0.4 * bump * carrier, 0, 250e-9, 0.4, f)
    assert overshoot == pytest.approx(0.3, abs=0.01)
    assert least == pytest.approx(1, abs=0.01)
    assert late == pytest.approx(0.075, abs=0.005)


@pytest.mark.parametrize("first, second", [(5, 20), (20, 5)])
def test_measure_keeps_the_worst_step_in_either_order(tmp_path, first, second):
    # a 40 % overshoot in one hold and a dead spell of 60 ns in the other, each settled by
    # 100 ns into its hold, whichever comes first
    def envelope(hold, time):
        if hold == first:
            return 1 + 0.4 * np.maximum(1 - time / 100e-9, 0)
        if hold == second:
            return np.where(time < 60e-9, 0.0, np.minimum((time - 60e-9) / 40e-9, 1.0))
        return np.ones_like(time)

    tune_run(tmp_path, falling, envelope=envelope)
    _, _, steps = tune_post.measure(tmp_path)
    assert max(step[2] for step in steps) == pytest.approx(0.4, abs=0.01)
    assert min(step[3] for step in steps) == pytest.approx(0, abs=0.01)
    assert max(step[4] for step in steps) == pytest.approx(0, abs=0.01)


def test_recovery_refuses_short_holds_and_sparse_records():
    f = 2.44e9
    t = np.arange(0, 120e-9, 10e-12)
    v = 0.4 * np.sin(np.pi * f * t)
    with pytest.raises(TuneError, match="ends before"):
        tune_post.recovery(t, v, 0, 120e-9, 0.4, f)

    sparse = np.arange(0, 250e-9, 400e-12)
    with pytest.raises(TuneError, match="under 4 samples"):
        tune_post.recovery(sparse, np.sin(np.pi * f * sparse), 0, 250e-9, 1.0, f)

