import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

from codes import divider_codes
from decks import ROOT, cell_deck, cpu_seconds, run
from equations import class_c_ratio, harmonics, worst
from frequency import carrier_frequency
from waveforms import read_point, read_table

# the bank code that tx's coarse tuning chooses at tt, held here so that one run serves
BANK_CODE = 9

# the tx window; the lower codes settle by the same time
WINDOW = (600e-9, 1000e-9)

TAIL_AC = """
* tail node's capacitance with the cell disabled, where pcode alone sets Ctail's segments
ac lin 1 2.44g 2.44g
let ctail = imag(1/v(xcell.xc.tail))/(2*pi*real(frequency))
wrdata {name}_ac.txt ctail
destroy all
"""

TRANSIENT = """
save v(vdd) v(rfout) i(vsup) v(xcell.xc.ct)
save l.xcell.xc.xltank.l1#branch l.xcell.xc.xltank.l2#branch
tran 10p 1u 0 10p
let rfout = v(rfout)
let vsup = v(vdd)
let isup = -i(vsup)
let ct = v(xcell.xc.ct)
let ict = i(l.xcell.xc.xltank.l2) - i(l.xcell.xc.xltank.l1)
wrdata {name}.txt rfout vsup isup ct ict
"""


def code_run(run_dir, header, netlist, pcode, div):
    name = f"pcode{pcode}"
    control = TAIL_AC.format(name=name) + TRANSIENT.format(name=name)
    extra = "itail_ac 0 xcell.xc.tail dc 0 ac 1"
    run(cell_deck(name, header, netlist, pcode, div, BANK_CODE, control, extra=extra), name, run_dir)
    wave = read_table(os.path.join(run_dir, f"{name}.txt"), ["rfout", "vsup", "isup", "ct", "ict"])
    c_tail = read_point(os.path.join(run_dir, f"{name}_ac.txt"), "ctail")
    return wave, c_tail


def centre_tap(wave, start, stop):
    # carrier, and the centre tap's current and voltage terms at DC and 2f
    t = wave["time"]
    f_out = carrier_frequency(t, wave["rfout"], start, stop)
    current = harmonics(t, wave["ict"], f_out / 2, start, stop, orders=(2,))
    voltage = harmonics(t, wave["ct"], f_out / 2, start, stop, orders=(2,))
    return f_out, current, voltage


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    codes = divider_codes(os.path.join(ROOT, "spice", "codes.spice"))

    # each power code with its divider code: g2 against the tail node's capacitance
    ratios = {}
    for pcode in range(4):
        wave, c_tail = code_run(run_dir, header, netlist, pcode, codes[pcode])
        f_out, current, voltage = centre_tap(wave, *WINDOW)
        g2 = abs(current[2]) / abs(voltage[2])
        ratios[pcode] = class_c_ratio(g2, f_out / 2, c_tail)
        print(f"idc_ma_p{pcode} = {current[0].real * 1e3:.4f}")
        print(f"g2_ms_p{pcode} = {g2 * 1e3:.3f}")
        print(f"ctail_pf_p{pcode} = {c_tail * 1e12:.4f}")
        print(f"class_c_p{pcode} = {ratios[pcode]:.4f}")
    print(f"class_c_min = {worst(ratios)[1]:.4f}")


if __name__ == "__main__":
    started = os.times()
    main()
    print(f"class_c_cpu_s = {cpu_seconds(started):.1f}")
