import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def time_grid():
    def make(shortest, longest, stop, seed=7):
        rng = np.random.default_rng(seed)
        steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
        t = np.concatenate(([0.0], np.cumsum(steps)))
        return t[t <= stop]

    return make
