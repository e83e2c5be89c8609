"""Run from the project root: python3 tools/sizing/switch_estimate.py (works in build/sizing/).
Master switch estimate: a saturated hv nmos cascode carrying group 64's current (64 I_m), source held at 0.5 V;
knee = drain-source voltage at which its current falls 1 % below its value at VDS = 1.0 V. Not a design: a headroom estimate."""
import os, shutil, subprocess
os.makedirs("build/sizing", exist_ok=True)
shutil.copy(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit", "build/sizing/.spiceinit")
os.chdir("build/sizing")  # ngspice reads the kit's .spiceinit (OSDI models) from here
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/models"
for proc, temp, i in (("tt",27,64*3.2e-6),("ss",125,64*3.584e-6),("sf",125,64*3.584e-6)):
  for w,l,ng in ((128,0.5,16),(256,0.5,32),(64,0.5,8)):
    d=f"""* sw
.lib {KIT}/cornerMOShv.lib mos_{proc}
.temp {temp}
vsrc s 0 0.5
vone one 0 1.5
vs one d 0
ir 0 g {i}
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
    open("sw.sp","w").write(d)
    out = subprocess.run(["ngspice","-b","sw.sp"],capture_output=True,text=True,env=dict(os.environ,PDK="ihp-sg13g2")).stdout
    vals = {}
    for line in out.split("\n"):
        w_ = line.split()
        if w_[:1]==["vgs"]: vals.update(vgs=float(w_[1]), vdss=float(w_[3]), gm=float(w_[5]))
        if w_[:1]==["knee"]: vals["knee"]=float(w_[2])
    print(f"{proc} {temp} C I={i*1e6:.1f}uA W/L={w}/{l} ng={ng}: VGS={vals['vgs']-0.5:.3f} vdss={vals['vdss']:.3f} gm/Id={vals['gm']/i:.2f} knee(VDS)={vals['knee']-0.5:.3f}")
