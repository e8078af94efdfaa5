import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from frequency import carrier_frequency
from waveforms import read_table

# the last 150 ns of each 300 ns hold, as placed in the deck
MID = (1050e-9, 1200e-9)
UP = (1350e-9, 1500e-9)
DOWN = (1650e-9, 1800e-9)
BACK = (1950e-9, 2100e-9)
STEP = 0.2

run = os.environ.get("SIGNOFF_DIR", ".")
wave = read_table(os.path.join(run, "gfsk.txt"), ["rfout"])
t, rfout = wave["time"], wave["rfout"]
f_before, f_up, f_down, f_after = (carrier_frequency(t, rfout, *window) for window in (MID, UP, DOWN, BACK))
f_mid = (f_before + f_after) / 2

print(f"fout_ghz = {f_mid / 1e9:.5f}")
print(f"drift_khz = {(f_after - f_before) / 1e3:.1f}")
print(f"dev_up_khz = {(f_up - f_mid) / 1e3:.1f}")
print(f"dev_down_khz = {(f_down - f_mid) / 1e3:.1f}")
print(f"kmod_mhz_per_v = {(f_up - f_down) / (2 * STEP) / 1e6:.3f}")
