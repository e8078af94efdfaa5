import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from efficiency import settling_error_pct
from frequency import carrier_frequency
from reference import filter_error_v, opening_time
from spectrum import amplitude_at, class_c_ratio, tone
from steps import bandwidth_ratio, step_figures, unity_gain_hz, worst_ripple_pct
from waveforms import read_point, read_table

ENABLE = 10e-9
EARLY = ENABLE + 500e-9
END = ENABLE + 2000e-9

# loop steps, as placed in the deck
VG_STEP = 2050e-9
VGPA_STEP = 2550e-9
STOP = 3050e-9

# 10 ns of carrier for each amplitude
PERIODS = 24

# the sensed nodes are smoothed over 6 tank periods, which removes f and 2f
TANK_PERIODS = 6

# envelope ripple is read over the last 100 ns before each step ends
RIPPLE_SPAN = 100e-9

run = os.environ.get("SIGNOFF_DIR", ".")
wave = read_table(os.path.join(run, "settle.txt"), ["rfout", "tank", "tail", "ct", "ipa", "nf", "nb", "win", "vsup"])
c_tail = read_point(os.path.join(run, "tail_ac.txt"), "ctail")
t, rfout = wave["time"], wave["rfout"]

# filtered reference: its node at the settling point against nb's final value, and the
# moment the start-up window's switch (nmos gate on win) lets go; a window still closed at
# the end of the run reads as the whole run
print(f"filter_error_mv = {filter_error_v(t, wave['nf'], wave['nb'], EARLY) * 1e3:.4f}")
opened = opening_time(t, wave["win"], wave["vsup"][-1] / 2, ENABLE)
print(f"window_open_ns = {((t[-1] if opened is None else opened) - ENABLE) * 1e9:.1f}")

# settling: frequency from the last 200 ns, final amplitude from the last whole window. A tank
# dead by then has lost all of the amplitude that it had at 500 ns, so its error reads 100 %,
# and the rows on what follows are not measured, which fails them.
try:
    f_out = carrier_frequency(t, rfout, END - 200e-9, END)
except ValueError as error:
    print(f"settle_post: no carrier at the end of the settling window ({error})", file=sys.stderr)
    print("err_pct = 100.000")
    print("tank_amp_v = 0.0000")
    sys.exit(0)
a_final = amplitude_at(t, rfout, f_out, END - PERIODS / (2 * f_out), PERIODS)
a_early = amplitude_at(t, rfout, f_out, EARLY, PERIODS)
print(f"err_pct = {settling_error_pct(a_early, a_final):.3f}")

# settled oscillator before the steps
settled = (END - 200e-9, END)
tank_periods = int((settled[1] - settled[0]) * f_out / 2)
print(f"fout_ghz = {f_out / 1e9:.5f}")
print(f"tank_amp_v = {abs(tone(t, wave['tank'], f_out / 2, settled[0], tank_periods)):.4f}")
print(f"ctail_pf = {c_tail * 1e12:.4f}")
# a tank that has collapsed by the settled window gives its settling figures only; the rows on
# what follows are then not measured, which fails them
try:
    ratio = class_c_ratio(t, wave['ipa'], wave['ct'], c_tail, f_out, *settled)
except ValueError as error:
    print(f"settle_post: tank collapsed in the settled window ({error})", file=sys.stderr)
    sys.exit(0)
print(f"class_c_ratio = {ratio:.4f}")

# loop steps, where the run holds them
if t[-1] < STOP - 1e-9:
    print(f"settle_post: the run ends at {t[-1] * 1e9:.0f} ns, before the loop steps", file=sys.stderr)
    sys.exit(0)
width = TANK_PERIODS * 2 / f_out
shift, overshoot, ring = step_figures(t, wave["tail"], VG_STEP, VGPA_STEP, width)
print(f"tail_step_mv = {shift * 1e3:.3f}")
print(f"vg_overshoot_pct = {overshoot:.2f}")
print(f"vg_ring_pct = {ring:.2f}")
shift, overshoot, ring = step_figures(t, wave["ct"], VGPA_STEP, STOP, width)
print(f"ct_step_mv = {shift * 1e3:.3f}")
print(f"vgpa_overshoot_pct = {overshoot:.2f}")
print(f"vgpa_ring_pct = {ring:.2f}")

# crossovers with the oscillator running, from the same steps
ugf_bias = unity_gain_hz(t, wave["tail"], VG_STEP, VGPA_STEP, width)
ugf_headroom = unity_gain_hz(t, wave["ct"], VGPA_STEP, STOP, width)
print(f"ugf_bias_mhz = {ugf_bias / 1e6:.3f}")
print(f"ugf_headroom_mhz = {ugf_headroom / 1e6:.3f}")
print(f"loop_separation = {bandwidth_ratio([ugf_bias, ugf_headroom]):.3f}")

windows = [(VGPA_STEP - RIPPLE_SPAN, VGPA_STEP), (STOP - RIPPLE_SPAN, STOP)]
print(f"ripple_pct = {worst_ripple_pct(t, rfout, f_out, windows, PERIODS):.4f}")
