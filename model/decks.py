import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def bits(code, count):
    return [(code >> k) & 1 for k in range(count)]


def cell_deck(title, header, netlist, pcode, div, bank, control, enable="pulse", extra=""):
    # the cell as the benches drive it: control pins through 1 kohm, 100 ps edges, 10 uA iref,
    # 50 ohm at rfout, a 1 fC kick into one tank node at enable
    lines = [
        f"stiltstack model: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/stiltstack.spice",
        f".include {ROOT}/spice/coils.spice",
        "",
        "vsup vdd 0 {vdd}",
        "iref vdd iref 10u",
        "rload rfout 0 50",
    ]
    sources = {"pulse": "pwl(0 0 10n 0 10.1n {vdd})", "high": "{vdd}", "low": "0"}
    lines.append(f"ven en_s 0 {sources[enable]}")
    lines.append("ren en_s en 1k")

    pins = [("pwr", bits(pcode, 2)), ("div", bits(div, 3)), ("bank", bits(bank, 4))]
    for name, values in pins:
        for k, value in enumerate(values):
            lines.append(f"v{name}{k} {name}{k}_s 0 {{vdd*{value}}}")
            lines.append(f"r{name}{k} {name}{k}_s {name}{k} 1k")
    lines += [
        "vtn vt_s 0 {vdd/2}",
        "rtn vt_s vtune 1k",
        "vmd vm_s 0 1.05",
        "rmd vm_s vmod 1k",
        "",
        "ikick 0 xcell.xc.tp pulse(0 10u 10n 10p 10p 80p 1)",
        extra,
        "xcell vdd 0 en iref pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod rfout stiltstack",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        control.strip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck, name, run_dir):
    path = os.path.join(run_dir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(run_dir, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {name}.sp, see {log}")
    with open(log) as handle:
        text = handle.read()
    for marker in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker}' on {name}.sp, see {log}")
    return log


def cpu_seconds(started):
    # CPU time of this process and its finished children since started, an os.times() reading
    used = os.times()
    return (used.children_user + used.children_system + used.user + used.system
            - started.children_user - started.children_system - started.user - started.system)
