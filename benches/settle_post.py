import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from efficiency import settling_error_pct
from frequency import carrier_frequency
from spectrum import amplitude_at
from waveforms import read_table

ENABLE = 10e-9
EARLY = ENABLE + 500e-9
END = ENABLE + 2000e-9

# 10 ns of carrier for each amplitude
PERIODS = 24

run = os.environ.get("SIGNOFF_DIR", ".")
wave = read_table(os.path.join(run, "settle.txt"), ["rfout"])
t, rfout = wave["time"], wave["rfout"]

# frequency from the last 200 ns, final amplitude from the last whole window
f_out = carrier_frequency(t, rfout, END - 200e-9, END)
a_final = amplitude_at(t, rfout, f_out, END - PERIODS / (2 * f_out), PERIODS)
a_early = amplitude_at(t, rfout, f_out, EARLY, PERIODS)
print(f"err_pct = {settling_error_pct(a_early, a_final):.3f}")
