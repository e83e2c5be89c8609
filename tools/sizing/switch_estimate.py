"""Headroom estimate of a master switch carrying group 64's current; run from the project root."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FOLDER = "build/sizing"
CORNERS = (("tt", 27, 64 * 3.2e-6), ("ss", 125, 64 * 3.584e-6), ("sf", 125, 64 * 3.584e-6))
SIZES = ((128, 0.5, 16), (256, 0.5, 32), (64, 0.5, 8))


def deck(process, temp, current, w, l, ng, kit_models):
    """A servo copy read at .op and a copy on the same gate swept in drain, sources at 0.5 V."""
    return f"""* sw
.lib {kit_models}/cornerMOShv.lib mos_{process}
.temp {temp}
vsrc s 0 0.5
vone one 0 1.5
vs one d 0
ir 0 g {current}
fs g 0 vs 1
x1 d g s 0 sg13_hv_nmos w={w}u l={l}u ng={ng} m=1
vk sw dk 0
vss2 s2 0 0.5
x2 dk g s2 0 sg13_hv_nmos w={w}u l={l}u ng={ng} m=1
vsw sw 0 1.5
.nodeset v(g)=1.5
.control
set num_threads=1
op
echo vgs $&v(g) vdss $&@n.x1.nsg13_hv_nmos[vdss] gmid $&@n.x1.nsg13_hv_nmos[gm]
dc vsw 1.5 0.5 -0.002
let r = i(vk)/i(vk)[0]
meas dc knee find v(sw) when r=0.99 fall=1
.endc
.end
"""


def main():
    spice.prepare(FOLDER)
    os.chdir(FOLDER)

    for process, temp, current in CORNERS:
        for w, l, ng in SIZES:
            output = spice.run("sw", deck(process, temp, current, w, l, ng, spice.kit_models()), ".")
            values = {}
            for line in output.split("\n"):
                words = line.split()
                if words[:1] == ["vgs"]:
                    values.update(vgs=float(words[1]), vdss=float(words[3]), gm=float(words[5]))
                if words[:1] == ["knee"]:
                    values["knee"] = float(words[2])

            # VGS and knee less the 0.5 V source
            print(f"{process} {temp} C I={current * 1e6:.1f}uA W/L={w}/{l} ng={ng}: VGS={values['vgs'] - 0.5:.3f} "
                  f"vdss={values['vdss']:.3f} gm/Id={values['gm'] / current:.2f} "
                  f"knee(VDS)={values['knee'] - 0.5:.3f}")


if __name__ == "__main__":
    main()
