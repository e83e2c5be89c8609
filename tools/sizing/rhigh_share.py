"""R_R's spread over -40, 27 and 125 C for several rhigh lengths at the three resistor corners (schematic)."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUN = os.path.join(ROOT, "build", "sizing", "rhigh_share")
RPPD_UNITS, RPPD_L = 27, 49.7
RHIGH_L = (15.0, 17.0, 19.06, 21.0, 23.0, 25.0)
RESISTORS = ("typ", "bcs", "wcs")
TEMPS = (-40, 27, 125)


def deck(res, models):
    lines = [f"* rhigh share at res_{res}", f".lib {models}/cornerRES.lib res_{res}"]
    for k, l in enumerate(RHIGH_L):
        nodes = [f"T{k}"] + [f"N{k}_{j}" for j in range(1, RPPD_UNITS)] + [f"B{k}"]
        lines.append(f"v{k} T{k} 0 1.2")
        for j in range(RPPD_UNITS):
            lines.append(f"xp{k}_{j} {nodes[j]} {nodes[j + 1]} 0 rppd w=1u l={RPPD_L}u b=0 m=1")
        lines.append(f"xh{k} B{k} 0 0 rhigh w=1u l={l}u b=0 m=1")
    lines += [".control"]
    for t in TEMPS:
        lines += [f"option temp = {t}", "op"]
        lines += [f'echo "{t} {k} $&i(v{k})"' for k in range(len(RHIGH_L))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    spice.prepare(RUN)
    models = spice.kit_models()
    print("| rhigh l um | rhigh share at typ % | R_R at typ kOhm | " + " | ".join(
        f"spread at {res} %" for res in RESISTORS) + " | worst % |")
    print("|---|---|---|" + "---|" * len(RESISTORS) + "---|")
    spreads = {}
    for res in RESISTORS:
        out = spice.run(f"share_{res}", deck(res, models), RUN)
        for t, k, value in re.findall(r"^(-?\d+) (\d+) (\S+)$", out, re.M):
            spreads.setdefault((res, int(k)), {})[int(t)] = -float(value)
    shares = share_at_typ(models)
    for k, l in enumerate(RHIGH_L):
        row = []
        for res in RESISTORS:
            current = spreads[(res, k)]
            row.append(100 * (max(current.values()) - min(current.values())) / current[27])
        r_total = 1.2 / spreads[("typ", k)][27] / 1e3
        print(f"| {l:g} | {shares[k]:.2f} | {r_total:.2f} | " + " | ".join(f"{v:.3f}" for v in row)
              + f" | {max(row):.3f} |")


def share_at_typ(models):
    lines = ["* rhigh share", f".lib {models}/cornerRES.lib res_typ", "vp P 0 1.2",
             f"xp P 0 0 rppd w=1u l={RPPD_L}u b=0 m=1"]
    for k, l in enumerate(RHIGH_L):
        lines += [f"v{k} H{k} 0 1.2", f"xh{k} H{k} 0 0 rhigh w=1u l={l}u b=0 m=1"]
    lines += [".control", "op", 'echo "p $&i(vp)"']
    lines += [f'echo "h {k} $&i(v{k})"' for k in range(len(RHIGH_L))]
    lines += [".endc", ".end"]
    out = spice.run("share_typ", "\n".join(lines) + "\n", RUN)
    r_unit = 1.2 / -float(re.search(r"^p (\S+)$", out, re.M).group(1))
    shares = []
    for k in range(len(RHIGH_L)):
        r_high = 1.2 / -float(re.search(rf"^h {k} (\S+)$", out, re.M).group(1))
        shares.append(100 * r_high / (r_high + RPPD_UNITS * r_unit))
    return shares


if __name__ == "__main__":
    main()
