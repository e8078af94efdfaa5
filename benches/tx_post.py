import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from efficiency import dc_power, efficiency_pct
from frequency import carrier_frequency
from spectrum import carrier_power, feedthrough_dbc, harmonic_ratio, tone
from waveforms import read_table

# enable at 10 ns; the window starts once the loops have settled
WINDOW = (600e-9, 1000e-9)

run = os.environ.get("SIGNOFF_DIR", ".")
wave = read_table(os.path.join(run, "tx.txt"),
                  ["rfout", "vsup", "isup", "tank", "ct", "tail", "pa_d", "vds1", "vds2", "ipa"])
t = wave["time"]
start, stop = WINDOW
inside = (t >= start) & (t <= stop)

# carrier
f_out = carrier_frequency(t, wave["rfout"], start, stop)
p_out = carrier_power(t, wave["rfout"], f_out, start, stop)
p_dc = dc_power(t, wave["vsup"], wave["isup"], start, stop)

print(f"pout_dbm = {10 * math.log10(p_out / 1e-3):.3f}")
print(f"fout_ghz = {f_out / 1e9:.5f}")
print(f"eff_pct = {efficiency_pct(p_out, p_dc):.3f}")
print(f"pdc_mw = {p_dc * 1e3:.4f}")
print(f"ft_dbc = {feedthrough_dbc(t, wave['rfout'], f_out, start, stop):.2f}")

# operating point for the review
tank_periods = int((stop - start) * f_out / 2)
print(f"tank_amp_v = {abs(tone(t, wave['tank'], f_out / 2, start, tank_periods)):.4f}")
print(f"pair_vds_min_v = {min(wave['vds1'][inside].min(), wave['vds2'][inside].min()):.4f}")
print(f"ct_v = {wave['ct'][inside].mean():.4f}")
print(f"pa_vds_max_v = {(wave['pa_d'] - wave['ct'])[inside].max():.4f}")
print(f"tail_min_v = {wave['tail'][inside].min():.4f}")
print(f"i2f_ratio = {harmonic_ratio(t, wave['ipa'], f_out, start, stop):.4f}")
