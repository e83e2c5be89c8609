"""Operating points and knees of one-finger sg13_hv_nmos unit candidates; run from the project root."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FOLDER = "build/sizing"
CANDIDATES = [(10, 4.5), (8, 5.5), (7, 6.5), (6, 8), (5, 8), (5, 9), (4.5, 10), (5, 10), (4, 10), (4, 12),
              (3.5, 13), (3, 15), (2.5, 18)]
CORNERS = [("tt", 27, 3.2e-6), ("tt", 27, 3.584e-6), ("ss", 125, 3.584e-6), ("sf", 125, 3.584e-6),
           ("ff", 125, 3.584e-6), ("ss", -40, 3.584e-6), ("ff", -40, 3.584e-6), ("fs", -40, 3.584e-6)]
OPERATING_POINT = ["vth", "vgt", "vdss", "gm", "ids"]


def deck(tag, process, temp, unit_current, kit_models):
    """Each candidate twice: a servo copy at 1.0 V read at .op, and a copy swept on the same gate."""
    lines = [f"* unit char {tag}", f".lib {kit_models}/cornerMOShv.lib mos_{process}", f".temp {temp}",
             f".param im={unit_current}", "vsw sw 0 1.0", "vone one 0 1.0"]
    for i, (w, l) in enumerate(CANDIDATES):
        lines += [f"vs{i} one ds{i} 0", f"ir{i} 0 g{i} {{im}}", f"fs{i} g{i} 0 vs{i} 1",
                  f"xs{i} ds{i} g{i} 0 0 sg13_hv_nmos w={w}u l={l}u ng=1 m=1",
                  f"vk{i} sw dk{i} 0", f"xk{i} dk{i} g{i} 0 0 sg13_hv_nmos w={w}u l={l}u ng=1 m=1"]
    lines += [".nodeset " + " ".join(f"v(g{i})=1.0" for i in range(len(CANDIDATES))),
              ".control", "set num_threads=1", "op"]
    for i in range(len(CANDIDATES)):
        values = " ".join(f"{name} $&@n.xs{i}.nsg13_hv_nmos[{name}]" for name in OPERATING_POINT)
        lines.append(f"echo cand {i} vg $&v(g{i}) i $&i(vs{i}) " + values)
    lines += ["dc vsw 0 1.0 0.001", "set wr_singlescale", "set wr_vecnames",
              f"wrdata char/sw_{tag}.txt " + " ".join(f"i(vk{i})" for i in range(len(CANDIDATES))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def knee_voltage(drain, current, full):
    """Drain voltage where the current crosses 0.99 of its value at 1.0 V, linearly interpolated."""
    return next(drain[k - 1]
                + (0.99 * full - current[k - 1]) / (current[k] - current[k - 1]) * (drain[k] - drain[k - 1])
                for k in range(len(drain) - 1, 0, -1) if current[k - 1] < 0.99 * full <= current[k])


def main():
    spice.prepare(FOLDER)
    os.makedirs(os.path.join(FOLDER, "char"), exist_ok=True)
    os.chdir(FOLDER)

    print("| corner | I_m uA | W/L um | WL um2 | VGS V | VT V | Vov V | vdss V | knee V | gm/Id 1/V |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for process, temp, unit_current in CORNERS:
        tag = f"{process}_{temp}_{unit_current * 1e6:.3f}"
        output = spice.run(f"char/d_{tag}", deck(tag, process, temp, unit_current, spice.kit_models()), ".")

        # operating points
        points = {}
        for line in output.split("\n"):
            words = line.split()
            if words[:1] == ["cand"]:
                points[int(words[1])] = {words[k]: float(words[k + 1]) for k in range(2, len(words), 2)}

        # swept copies
        with open(f"char/sw_{tag}.txt") as handle:
            lines = handle.read().split("\n")
        head = lines[0].split()
        data = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
        drain = [row[0] for row in data]
        for i, (w, l) in enumerate(CANDIDATES):
            column = head.index(f"i(vk{i})")
            current = [row[column] for row in data]
            full = current[-1]
            knee = knee_voltage(drain, current, full)
            point = points[i]
            assert abs(point["i"] / unit_current - 1) < 1e-6 and abs(full / unit_current - 1) < 1e-3, (point, full)
            print(f"| {process} {temp} C | {unit_current * 1e6:.3f} | {w}/{l} | {w * l:.1f} | {point['vg']:.3f} "
                  f"| {point['vth']:.3f} | {point['vgt']:.3f} | {point['vdss']:.3f} | {knee:.3f} "
                  f"| {point['gm'] / point['ids']:.2f} |")


if __name__ == "__main__":
    main()
