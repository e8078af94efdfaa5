import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT


def post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / f"{bench}_post.py")],
        env=environment, capture_output=True, text=True, timeout=60,
    )


@pytest.mark.parametrize("bench", ["settle", "tx"])
def test_post_fails_without_waveforms(tmp_path, bench):
    result = post(bench, tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("bench", ["settle", "tx"])
def test_post_fails_on_garbled_waveforms(tmp_path, cases, bench):
    shutil.copy(cases / "garbled.txt", tmp_path / f"{bench}.txt")
    result = post(bench, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout



def settle_record(folder, t, rfout, tank, ct=None, ipa=None):
    # a settle record with the reference and window nodes at settled values, and Ctail 7 pF
    flat = np.full_like(t, 0.7)
    ct = flat if ct is None else ct
    ipa = np.zeros_like(t) if ipa is None else ipa
    window = np.where(t < 400e-9, 0.0, 1.8)
    columns = [t, rfout, tank, flat, ct, ipa, flat, flat, window, np.full_like(t, 1.8)]
    np.savetxt(folder / "settle.txt", np.column_stack(columns),
               header="time rfout tank tail ct ipa nf nb win vsup", comments="")
    (folder / "tail_ac.txt").write_text("frequency ctail\n2.44e9 7e-12\n")


def test_settle_post_reads_a_dead_tank_as_a_whole_error(tmp_path):
    # the carrier runs until 1 us and is gone from then on, so there is nothing to read at the
    # end of the settling window
    t = np.arange(0, 3050e-9, 25e-12)
    alive = t < 1000e-9
    settle_record(tmp_path, t, np.where(alive, 0.2 * np.sin(2 * np.pi * 2.44e9 * t), 0.0),
                  np.where(alive, 0.9 * np.sin(2 * np.pi * 1.22e9 * t), 0.0))

    result = post("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "err_pct = 100.000" in result.stdout
    assert "tank_amp_v = 0.0000" in result.stdout
    assert "no carrier" in result.stderr


def test_settle_post_stops_at_a_collapsed_centre_tap(tmp_path):
    # the carrier runs to the end, but the centre tap carries no tone, as when the tank
    # collapses inside the settled window: the settling figures stand and nothing later is read
    t = np.arange(0, 3050e-9, 25e-12)
    settle_record(tmp_path, t, 0.2 * np.sin(2 * np.pi * 2.44e9 * t), 0.9 * np.sin(2 * np.pi * 1.22e9 * t))

    result = post("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "err_pct = 0.000" in result.stdout
    assert "tank_amp_v = 0.9000" in result.stdout
    assert "class_c_ratio" not in result.stdout
    assert "collapsed" in result.stderr


def test_settle_post_reads_a_run_without_loop_steps(tmp_path):
    # a run that ends at 2050 ns, as with steps=0: settling and class C are read, no step figures
    t = np.arange(0, 2050e-9, 25e-12)
    tone = np.sin(2 * np.pi * 2.44e9 * t)
    settle_record(tmp_path, t, 0.2 * tone, 0.9 * np.sin(2 * np.pi * 1.22e9 * t),
                  ct=0.7 + 0.01 * tone, ipa=1e-3 * tone)

    result = post("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "err_pct = 0.000" in result.stdout
    # 1 mA over 10 mV at 2f against 2 pi 2.44 GHz 7 pF
    assert "class_c_ratio = 0.9318" in result.stdout
    assert "vg_overshoot_pct" not in result.stdout
    assert "before the loop steps" in result.stderr
