import cmath
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

from class_c import BANK_CODE, WINDOW, centre_tap, code_run
from codes import divider_codes
from decks import ROOT, cell_deck, cpu_seconds, run
from efficiency import dc_power
from equations import dbm, pa_power, power_error_db, stack_efficiency
from phase_noise import estimate
from spectrum import carrier_power
from waveforms import read_point

TOP = 3

NETWORK = """
* drain impedance and transfer to the load at 2f, the pa off so that only its output capacitance loads the drain
ac lin 1 {f2} {f2}
let zd = v(xcell.xc.pa_d)
let zt = v(rfout)
let rd = real(zd)
let xd = imag(zd)
let rt = real(zt)
let xt = imag(zt)
wrdata network_ac.txt rd xd rt xt
"""


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = divider_codes(os.path.join(ROOT, "spice", "codes.spice"))
    start, stop = WINDOW

    # the transistors' output power at the top code; the class-C bench runs every code
    wave, _ = code_run(run_dir, header, netlist, TOP, codes[TOP])
    f_out, current, _ = centre_tap(wave, start, stop)
    t = wave["time"]
    p_transistors = carrier_power(t, wave["rfout"], f_out, start, stop)
    p_dc = dc_power(t, wave["vsup"], wave["isup"], start, stop)
    inside = (t >= start) & (t <= stop)
    v_ct = wave["ct"][inside].mean()
    i_dc = current[0].real
    i_2f = abs(current[2])

    # network at 2f with the pa's output in place
    control = NETWORK.format(f2=f"{f_out:.6e}")
    deck = cell_deck("network", header, netlist, TOP, codes[TOP], BANK_CODE, control, enable="low",
                     extra="inet 0 xcell.xc.pa_d dc 0 ac 1")
    run(deck, "network", run_dir)
    path = os.path.join(run_dir, "network_ac.txt")
    z_drain = complex(read_point(path, "rd"), read_point(path, "xd"))
    z_transfer = complex(read_point(path, "rt"), read_point(path, "xt"))
    r_nw = z_drain.real
    eta_nw = abs(z_transfer) ** 2 / 50 / r_nw

    # the coil's loss that etaNW = 1 - RNW/Rp implies
    r_p = r_nw / (1 - eta_nw)

    # the stack: pa output, its efficiency, and what the VCO's share of the rail costs
    p_pa = pa_power(i_2f, r_nw)
    p_model = p_pa * eta_nw
    eta_pa = p_pa / (i_dc * (vdd - v_ct))
    eta_stack = stack_efficiency(eta_pa, v_ct, vdd)

    print(f"idc_ma = {i_dc * 1e3:.4f}")
    print(f"i2f_ma = {i_2f * 1e3:.4f}")
    print(f"i2f_ratio = {i_2f / i_dc:.4f}")
    print(f"vct_v = {v_ct:.4f}")
    print(f"rnw_ohm = {r_nw:.2f}")
    print(f"rp_ohm = {r_p:.2f}")
    print(f"eta_nw = {eta_nw:.4f}")
    print(f"eta_pa = {eta_pa:.4f}")
    print(f"eta_stack = {eta_stack:.4f}")
    print(f"eff_model_pct = {100 * p_model / p_dc:.3f}")
    print(f"pout_model_dbm = {dbm(p_model):.3f}")
    print(f"pout_tx_dbm = {dbm(p_transistors):.3f}")
    print(f"pout_error_db = {power_error_db(p_model, p_transistors):.3f}")

    # phase noise, an estimate from the ISF, the densities of .noise and the transfers at the offset
    noise = estimate(run_dir, header, netlist, vdd, BANK_CODE, TOP)
    print(f"pn_dbc = {noise['pn_dbc']:.2f}")
    print(f"pn_tank_dbc = {noise['pn_tank_dbc']:.2f}")
    print(f"pn_gamma_rms = {noise['gamma_rms']:.4f}")
    print(f"pn_gamma_dc = {noise['gamma_dc']:.4f}")
    print(f"pn_qmax_pc = {noise['qmax_c'] * 1e12:.4f}")
    print(f"pn_linearity = {noise['linearity']:.3f}")
    for share, value in noise["shares_db"].items():
        print(f"pn_{share}_dbc = {value:.2f}")

    # pushing by the stack current at the offset and static, tank MHz per mA; the modulation
    # injects into the tail, which takes that much from the stack, hence the sign
    static = noise["static_hz_a"]["tail"]
    dynamic = -noise["transfers_hz_a"]["tail"]
    print(f"pn_push_mhz_ma = {abs(dynamic) * 1e-9:.3f}")
    print(f"pn_push_lag_deg = {-math.degrees(cmath.phase(dynamic / static)):.1f}")
    print(f"pn_push_static_mhz_ma = {static * 1e-9:.3f}")
    for port, transfer in noise["transfers_hz_a"].items():
        if port != "tail":
            print(f"pn_transfer_{port}_mhz_ua = {abs(transfer) * 1e-12:.5f}")

    # the measured ISF, the estimate against offset and every term, for the datasheet
    with open(os.path.join(run_dir, "isf.txt"), "w") as table:
        table.write("phase_rad gamma\n")
        for phase, value in noise["isf"]:
            table.write(f"{phase:.6f} {value:.6f}\n")
    shares = list(noise["curves_dbc"])
    with open(os.path.join(run_dir, "pn_offsets.txt"), "w") as table:
        table.write("offset_hz total " + " ".join(shares) + "\n")
        for k, offset in enumerate(noise["plot_hz"]):
            values = [noise["total_dbc"][k]] + [noise["curves_dbc"][share][k] for share in shares]
            table.write(f"{offset:.6e} " + " ".join(f"{value:.3f}" for value in values) + "\n")
    with open(os.path.join(run_dir, "pn_terms.txt"), "w") as table:
        table.write("share\tsource\tmechanism\tdensity\ttransfer\tdbc\n")
        for source, share, mechanism, density, transfer, level in sorted(noise["terms"], key=lambda term: -term[5]):
            table.write(f"{share}\t{source}\t{mechanism}\t{density:.4e}\t{transfer:.4e}\t{level:.2f}\n")


if __name__ == "__main__":
    started = os.times()
    main()
    print(f"model_cpu_s = {cpu_seconds(started):.1f}")
