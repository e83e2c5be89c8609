"""Fit the stack devices' hand-model parameters to the kit's PSP models; run from the project root."""

import math
import os
import sys

sys.path.insert(0, os.getcwd())
from loris.model import devicefit, headroom, supply  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FOLDER = "build/hand_models/op_table"
SWEEP = (0.2, 2.2, 0.005)

# bias near each device's place in the stack
FIT = {
    "unit": {"vds": 0.56, "sources": (0.0, 0.2, 0.4), "window": (1e-6, 8e-6)},
    "master_switch": {"vds": 0.26, "sources": (0.4, 0.55, 0.7), "window": (40e-6, 400e-6)},
    "ladder_leg": {"vds": 0.42, "sources": (0.7, 0.85, 1.0, 1.15), "window": (1e-6, 200e-6)},
    "leg_switch": {"vds": 0.41, "sources": (1.1, 1.25, 1.4), "window": (1e-6, 8e-6)},
}


def instances():
    for name, fit in FIT.items():
        for k, source in enumerate(fit["sources"]):
            yield f"{name}_{k}", name, source, fit["vds"]


def deck(process, temp, kit_models):
    lines = [f"* hand-model fit, mos_{process}, {temp:g} C", f".lib {kit_models}/cornerMOShv.lib mos_{process}",
             f".temp {temp:g}", "vsweep sweep 0 0"]
    for tag, name, source, vds in instances():
        w, l, ng = headroom.GEOMETRY[name]
        lines += [f"vs_{tag} s_{tag} 0 {source}", f"vd_{tag} d_{tag} s_{tag} {vds}",
                  f"eg_{tag} g_{tag} s_{tag} sweep 0 1",
                  f"x{tag} d_{tag} g_{tag} s_{tag} 0 sg13_hv_nmos w={w:g}u l={l:g}u ng={ng} m=1"]
    vectors = []
    for tag, *_ in instances():
        vectors += [f"i(vd_{tag})", f"@n.x{tag}.nsg13_hv_nmos[vdss]"]
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              "dc vsweep {} {} {}".format(*SWEEP), "set wr_singlescale", "set wr_vecnames",
              f"wrdata fit_{process}_{temp:g}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(process, temp):
    name = f"fit_{process}_{temp:g}"
    spice.run(name, deck(process, temp, spice.kit_models()), FOLDER)
    with open(os.path.join(FOLDER, name + ".txt")) as handle:
        rows = [line.split() for line in handle if line.strip()]
    head, data = rows[0], [[float(x) for x in row] for row in rows[1:]]
    expected = int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1
    if len(data) != expected:
        sys.exit(f"{name}: {len(data)} sweep points, expected {expected}")
    points = {}
    for tag, fitted, source, vds in instances():
        current, vdss = head.index(f"i(vd_{tag})"), head.index(f"@n.x{tag}.nsg13_hv_nmos[vdss]")
        low, high = FIT[fitted]["window"]
        points.setdefault(fitted, []).extend(
            (row[0] + source, source, -row[current], row[vdss]) for row in data if low <= -row[current] <= high)
    return points


def solve3(matrix, vector):
    rows = [row[:] + [v] for row, v in zip(matrix, vector)]
    for i in range(3):
        pivot = max(range(i, 3), key=lambda r: abs(rows[r][i]))
        rows[i], rows[pivot] = rows[pivot], rows[i]
        for r in range(3):
            if r != i:
                factor = rows[r][i] / rows[i][i]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[i])]
    return [rows[i][3] / rows[i][i] for i in range(3)]


def fit(name, process, temp, points):
    w, l, ng = headroom.GEOMETRY[name]

    def model(parameters):
        return devicefit.Device(name, w, l, ng, process, temp, parameters[0], parameters[1], math.exp(parameters[2]))

    def residuals(parameters):
        device = model(parameters)
        return [math.log(device.current(g, s) / i) for g, s, i, _ in points]

    # levenberg-marquardt on vt0, slope and ln beta
    parameters, damping = [0.6, 1.3, math.log(50e-6 * w / l)], 1e-3
    residual = residuals(parameters)
    cost = sum(x * x for x in residual)
    for _ in range(200):
        jacobian = []
        for k in range(3):
            step = [0.0, 0.0, 0.0]
            step[k] = 1e-6
            moved = residuals([x + s for x, s in zip(parameters, step)])
            jacobian.append([(b - a) / 1e-6 for a, b in zip(residual, moved)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(3)] for i in range(3)]
        gradient = [sum(a * b for a, b in zip(jacobian[i], residual)) for i in range(3)]
        while True:
            damped = [[normal[i][j] * (1 + damping * (i == j)) for j in range(3)] for i in range(3)]
            trial = [x - delta for x, delta in zip(parameters, solve3(damped, gradient))]
            if trial[1] >= 1.0:
                trial_residual = residuals(trial)
                trial_cost = sum(x * x for x in trial_residual)
                if trial_cost < cost:
                    break
            damping *= 10
            if damping > 1e12:
                break
        if damping > 1e12:
            break
        converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
        parameters, residual, cost, damping = trial, trial_residual, trial_cost, max(damping / 10, 1e-9)
        if converged:
            break

    device = model(parameters)
    rms = 100 * math.sqrt(cost / len(points))
    vdss = 1e3 * math.sqrt(sum((device.vdss(i) - v) ** 2 for _, _, i, v in points) / len(points))
    return device, rms, vdss


def main():
    spice.prepare(FOLDER)
    corners, _ = supply.load_limits()
    pairs = sorted({(c.process, c.temp) for c in corners})
    lines = [f"# generated by {devicefit.GENERATOR} from ngspice runs of the kit's PSP models"
             " (cornerMOShv.lib); do not edit", ",".join(devicefit.COLUMNS)]
    for process, temp in pairs:
        points = simulate(process, temp)
        for name in FIT:
            if len(points.get(name, ())) < 20:
                sys.exit(f"{name} at {process}, {temp:g} C: too few points in its current window")
            device, rms, vdss = fit(name, process, temp, points[name])
            lines.append(f"{name},{device.w:g},{device.l:g},{device.ng},{process},{temp:g},{device.vt0:.6f},"
                         f"{device.slope:.5f},{device.beta:.6e},{rms:.3f},{vdss:.2f},{len(points[name])}")
            print(lines[-1])
    with open(devicefit.TABLE, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {devicefit.TABLE}")


if __name__ == "__main__":
    main()
