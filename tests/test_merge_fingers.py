import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

from merge_fingers import merge, read_lines  # noqa: E402

EXTRACTED = """\
* core, extracted by Magic
.subckt core tp tail g vss
X0 tp g tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=1.5 ps=10.6 w=5 l=0.15
X1 tail g tp vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.8 ps=5.3
+ w=5 l=0.15
X2 tp g tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.25
X3 tp tail sky130_fd_pr__cap_mim_m3_1 l=10.2 w=10.2
C0 tp vss 1.2f
.ends core
"""


@pytest.fixture
def merged(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    return merge(read_lines(path))


def fields(line):
    parts = line.split()
    return parts[:6], dict(p.split("=") for p in parts[6:])


def test_fingers_in_parallel_become_one_device(merged):
    devices = [line for line in merged if "fet" in line]
    assert len(devices) == 2
    nets, params = fields(devices[0])
    assert nets[1:5] == ["tp", "g", "tail", "vss"]
    assert float(params["w"]) == pytest.approx(10)
    assert params["nf"] == "2"


def test_junction_areas_stay_on_their_nets(merged):
    _, params = fields(next(line for line in merged if "fet" in line))
    assert float(params["ad"]) == pytest.approx(0.8 + 0.8)
    assert float(params["as"]) == pytest.approx(1.5 + 0.8)
    assert float(params["ps"]) == pytest.approx(10.6 + 5.3)


def test_other_lengths_and_lines_are_kept(merged):
    assert any("l=0.25" in line and "nf=1" in line for line in merged)
    assert "X3 tp tail sky130_fd_pr__cap_mim_m3_1 l=10.2 w=10.2" in merged
    assert "C0 tp vss 1.2f" in merged
    assert merged[-1] == ".ends core"
