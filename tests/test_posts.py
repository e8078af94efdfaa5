import os
import shutil
import subprocess
import sys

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
