import math

import numpy as np
import pytest

from isf import (
    dbc,
    fm_ratio,
    gamma,
    largest_gap,
    on_grid,
    peak,
    phase_noise_dbc,
    phase_step,
    rising_crossings,
    rms_and_dc,
)
from noise import devices, gate_resistors, pair_devices, read_raw, referred, resistors_on, sources, varactor_gates
from phase_noise import owned

F_TANK = 1.22e9
OMEGA = 2 * math.pi * F_TANK


def lc_response(t, amplitude, instant, step, phase):
    # ideal LC tank, v = A cos(wt + theta), with a charge that lifts v by step at instant;
    # theta puts the tank at phase at that instant. Returns v and the exact phase shift.
    theta = phase - OMEGA * instant
    v = amplitude * np.cos(OMEGA * t + theta)
    lifted_cos = amplitude * math.cos(phase) + step
    lifted_sin = amplitude * math.sin(phase)
    new_phase = math.atan2(lifted_sin, lifted_cos)
    new_amplitude = math.hypot(lifted_sin, lifted_cos)
    after = t >= instant
    v[after] = new_amplitude * np.cos(OMEGA * (t[after] - instant) + new_phase)
    shift = (new_phase - phase + math.pi) % (2 * math.pi) - math.pi
    return v, shift


@pytest.mark.parametrize("phase", np.arange(16) * 2 * math.pi / 16)
def test_lc_tank_isf_is_minus_sine(time_grid, phase):
    t = time_grid(2e-12, 6e-12, 30e-9)
    amplitude, step = 1.2, 0.024
    v, exact = lc_response(t, amplitude, 12e-9, step, phase)
    crossings = rising_crossings(t, v)
    found, shift, period = phase_step(crossings, 12e-9, (2e-9, 11.5e-9), (14e-9, 28e-9))

    assert period == pytest.approx(1 / F_TANK, rel=1e-6)
    assert (found - phase + math.pi) % (2 * math.pi) - math.pi == pytest.approx(0, abs=2e-3)
    assert shift == pytest.approx(exact, abs=2e-4)

    # q / qmax = step / A for a tank of one capacitance
    value = gamma([shift], charge=step, qmax=amplitude)[0]
    assert value == pytest.approx(-math.sin(phase), abs=0.03)


def test_half_charge_halves_shift(time_grid):
    t = time_grid(2e-12, 6e-12, 30e-9)
    shifts = []
    for step in (0.024, 0.012):
        v, _ = lc_response(t, 1.2, 12e-9, step, 1.5 * math.pi)
        shifts.append(phase_step(rising_crossings(t, v), 12e-9, (2e-9, 11.5e-9), (14e-9, 28e-9))[1])
    assert shifts[1] / shifts[0] == pytest.approx(0.5, abs=0.01)
    assert shifts[0] > 0


def test_sine_isf_rms_and_dc_in_either_order():
    phases = np.arange(20) * 2 * math.pi / 20
    values = -np.sin(phases)
    rms, dc = rms_and_dc(phases, values)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert dc == pytest.approx(0, abs=1e-3)

    order = np.random.default_rng(3).permutation(len(phases))
    assert rms_and_dc(phases[order], values[order]) == pytest.approx((rms, dc))
    assert rms_and_dc(phases[::-1], values[::-1]) == pytest.approx((rms, dc))


def test_modulated_isf_rms():
    # Gamma = -sin weighted by 1 + cos: sin^2 (1 + cos)^2 averages 1/2 + 1/8
    phases = np.arange(64) * 2 * math.pi / 64
    rms, dc = rms_and_dc(phases, -np.sin(phases), weight=lambda p: 1 + np.cos(p))
    assert rms == pytest.approx(math.sqrt(5 / 8), rel=0.01)
    assert dc == pytest.approx(0, abs=1e-3)


def test_peak_and_gap_in_either_order():
    phases = np.array([0.1, 1.6, 3.0, 4.7, 5.5])
    values = np.array([0.2, -0.9, 0.1, 1.1, 0.4])
    assert peak(phases, values) == (4.7, 1.1)
    assert peak(phases[::-1], values[::-1]) == (4.7, 1.1)
    assert largest_gap(phases) == pytest.approx(1.7)
    assert largest_gap(phases[::-1]) == pytest.approx(1.7)

    # the gap that wraps through zero
    assert largest_gap([0.5, 1.0, 2.0]) == pytest.approx(2 * math.pi - 1.5)


def test_phase_noise_closed_form():
    # Gamma_rms 1/sqrt(2), 1e-22 A^2/Hz, qmax 1 pC, 1 MHz: 0.5e-22 / (2e-24 (2 pi 1e6)^2)
    expected = 10 * math.log10(0.5e-22 / (2e-24 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise_dbc(1 / math.sqrt(2), 1e-22, 1e-12, 1e6) == pytest.approx(expected)
    assert expected == pytest.approx(-121.98, abs=0.01)

    # four times the density is 6 dB more
    assert phase_noise_dbc(1 / math.sqrt(2), 4e-22, 1e-12, 1e6) - expected == pytest.approx(6.02, abs=0.01)


def test_pushing_closed_form():
    # 1 GHz/A, 1e-20 A^2/Hz at 1 MHz: 1e18 x 1e-20 / 2e12
    assert dbc(fm_ratio(1e9, 1e-20, 1e6)) == pytest.approx(10 * math.log10(5e-15))
    assert dbc(fm_ratio(-1e9, 1e-20, 1e6)) == dbc(fm_ratio(1e9, 1e-20, 1e6))
    with pytest.raises(ValueError, match="positive"):
        fm_ratio(1e9, 1e-20, 0)
    with pytest.raises(ValueError, match="finite"):
        fm_ratio(float("nan"), 1e-20, 1e6)


def test_bad_waveforms_raise(time_grid):
    t = time_grid(2e-12, 6e-12, 10e-9)
    v = np.cos(OMEGA * t)
    with pytest.raises(ValueError, match="equal counts"):
        rising_crossings(t, v[:-1])
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        rising_crossings(t, bad)
    with pytest.raises(ValueError, match="does not rise"):
        rising_crossings(t[::-1], v)

    crossings = rising_crossings(t, v)
    with pytest.raises(ValueError, match="at least 5"):
        phase_step(crossings, 5e-9, (4e-9, 4.9e-9), (5.5e-9, 9e-9))
    with pytest.raises(ValueError, match="between its two windows"):
        phase_step(crossings, 9.5e-9, (0, 4e-9), (5e-9, 9e-9))


def test_bad_isf_input_raises():
    with pytest.raises(ValueError, match="positive"):
        gamma([0.01], charge=0, qmax=1e-12)
    with pytest.raises(ValueError, match="at least 4"):
        on_grid([0.1, 0.2, 0.3], [1, 2, 3])
    with pytest.raises(ValueError, match="not finite"):
        on_grid([0.1, 0.2, 0.3, float("nan")], [1, 2, 3, 4])
    with pytest.raises(ValueError, match="phases and"):
        on_grid([0.1, 0.2, 0.3, 0.4], [1, 2, 3])
    with pytest.raises(ValueError, match="no ISF samples"):
        peak([], [])
    with pytest.raises(ValueError, match="not positive"):
        dbc(0)


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tcurrent^2-density
\t2\tonoise.m.x1.xm8.mnfet\tvoltage^2-density
\t3\tonoise.m.x1.xm8.mnfet.1overf\tvoltage^2-density
\t4\tonoise_r.x1.r1\tvoltage^2-density
\t5\tonoise_r.x1.r1_thermal\tvoltage^2-density
\t6\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.0e6
\t1.0e-22
\t3.0e-20
\t2.0e-20
\t1.0e-20
\t1.0e-20
\t4.0e-20
 1\t1.0e9
\t2.0e-22
\t6.0e-20
\t0.0
\t2.0e-20
\t2.0e-20
\t8.0e-20
"""


def test_raw_densities_referred_to_port(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    raw = read_raw(path)
    assert list(raw["frequency"]) == [1e6, 1e9]

    # both ways that ngspice names a source's parts
    assert sorted(sources(raw)) == ["m.x1.xm8.mnfet", "r.x1.r1"]

    # |Z|^2 = onoise / inoise = 400 at both points
    found = referred(raw)
    total, flicker = found["m.x1.xm8.mnfet"]
    assert total == pytest.approx([7.5e-23, 1.5e-22])
    assert flicker == pytest.approx([5e-23, 0])
    assert found["r.x1.r1"][1] == pytest.approx([0, 0])


def test_damaged_raw_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        read_raw(tmp_path / "missing.raw")

    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError, match="values, expected"):
        read_raw(path)

    path = tmp_path / "garbled.raw"
    path.write_text(RAW.replace("6.0e-20", "6.0e-2O"))
    with pytest.raises(ValueError, match="not a number"):
        read_raw(path)

    path = tmp_path / "headless.raw"
    path.write_text("Title: test\nValues:\n 0 1\n")
    with pytest.raises(ValueError, match="count"):
        read_raw(path)

    with pytest.raises(ValueError, match="no contribution"):
        sources({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})
    with pytest.raises(ValueError, match="inoise_spectrum"):
        referred({"onoise_spectrum": np.ones(2)})


NETLIST = """* two levels, as the schematic gives them
.subckt pair d1 d2 g s vss
XM1 d1 gate1 s vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15
XM2 d2 gate2 s vss sky130_fd_pr__nfet_01v8_lvt
+ w=200 l=0.15
XR1 g gate1 vss sky130_fd_pr__res_high_po_0p35 l=14
XR2 g gate2 vss sky130_fd_pr__res_high_po_0p35 l=14
.ends pair
.subckt core tp tn tail vg vss
xpair tp tn vg tail vss pair
XM9 tail nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad='int((nf+1)/2) * W/nf * 0.29' nf={2 * 5}
.ends core
"""


def test_pair_found_through_hierarchy():
    assert len(devices(NETLIST)) == 5
    assert devices(NETLIST)[-1] == ("xm9", "sky130_fd_pr__nfet_01v8", ["tail", "nb", "vss", "vss"])
    pairs = pair_devices(NETLIST)
    assert [(path, nodes[0], nodes[2]) for path, _, nodes in pairs] == [
        ("xpair.xm1", "tp", "tail"), ("xpair.xm2", "tn", "tail")]
    gates = {nodes[1] for _, _, nodes in pairs}
    assert gates == {"xpair.gate1", "xpair.gate2"}
    assert gate_resistors(NETLIST, gates) == {"xpair.gate1": ["xpair.xr1"], "xpair.gate2": ["xpair.xr2"]}

    table = {"xcell.xc.xcore.xpair.xm1": "pair", "xcell.xc.xcore.xpair.xm2": "pair"}
    assert owned("m.xcell.xc.xcore.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt", table) == ("xcell.xc.xcore.xpair.xm2", "pair")
    assert owned("m.xcell.xc.xcore.xm9.msky130_fd_pr__nfet_01v8", table) == (None, None)


def test_netlist_without_pair_raises():
    with pytest.raises(ValueError, match="no subcircuit 'core'"):
        devices(NETLIST.replace("core", "nocore"))
    with pytest.raises(ValueError, match="pair devices"):
        pair_devices(NETLIST.replace("s vss sky130", "vss vss sky130"))


VARACTORS = """* the varactors flat, as the extraction gives them
.subckt core tp tn vtune vmod vdd vss
XM7 vtune xvar_tune_gate_p vtune vdd sky130_fd_pr__pfet_01v8 w=264 l=0.5
XM9 vtune xvar_tune_gate_n vtune vdd sky130_fd_pr__pfet_01v8 w=264 l=0.5
XM18 vmod xvar_mod_gate_n vmod vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.5
XM32 vmod xvar_mod_gate_p vmod vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.5
X1 tp xvar_tune_gate_p sky130_fd_pr__cap_mim_m3_1 l=27.9 w=27.9
X2 tn xvar_tune_gate_n sky130_fd_pr__cap_mim_m3_1 l=27.9 w=27.9
X3 xvar_mod_gate_p tp sky130_fd_pr__cap_mim_m3_1 l=6.6 w=6.6
X4 tn xvar_mod_gate_n sky130_fd_pr__cap_mim_m3_1 l=6.6 w=6.6
X5 vss xvar_tune_gate_p vss sky130_fd_pr__res_high_po_0p35 l=7.6
X6 vss xvar_mod_gate_n vss sky130_fd_pr__res_high_po_0p35 l=52
.ends core
"""


def test_varactor_gates_by_control_and_side():
    gates = varactor_gates(VARACTORS)
    assert gates == {("vtune", "p"): "xvar_tune_gate_p", ("vtune", "n"): "xvar_tune_gate_n",
                     ("vmod", "p"): "xvar_mod_gate_p", ("vmod", "n"): "xvar_mod_gate_n"}
    assert resistors_on(VARACTORS, ["xvar_tune_gate_p"]) == ["x5"]
    assert resistors_on(VARACTORS, ["xvar_tune_gate_n"]) == []

    # a coupling capacitor that misses its tank node leaves that side without a gate
    with pytest.raises(ValueError, match="not one on each side"):
        varactor_gates(VARACTORS.replace("X4 tn", "X4 vss"))
