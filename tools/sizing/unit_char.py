"""Run from the project root: python3 tools/sizing/unit_char.py (works in build/sizing/).
Unit sizing characterisation of one-finger sg13_hv_nmos candidates (schematic, kit models).
Per corner one ngspice run. Each candidate: a servo copy (drain held at 1.0 V by a 0 V-sensed source,
gate fed by a current source I_m and a CCCS that draws I(drain): KCL forces I = I_m) read at .op
(VGS, PSP's vth, vgt, vdss, gm); and a swept copy with the same gate, drain swept 0..1.0 V in 1 mV
steps (knee = drain voltage where I = 0.99 I(1.0 V), linear interpolation)."""
import os, shutil, subprocess, sys
os.makedirs("build/sizing/char", exist_ok=True)
shutil.copy(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit", "build/sizing/.spiceinit")
os.chdir("build/sizing")  # ngspice reads the kit's .spiceinit (OSDI models) from here
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/models"
CANDS = [(10,4.5),(8,5.5),(7,6.5),(6,8),(5,8),(5,9),(4.5,10),(5,10),(4,10),(4,12),(3.5,13),(3,15),(2.5,18)]
CORNERS = [("tt",27,3.2e-6),("tt",27,3.584e-6),("ss",125,3.584e-6),("sf",125,3.584e-6),
           ("ff",125,3.584e-6),("ss",-40,3.584e-6),("ff",-40,3.584e-6),("fs",-40,3.584e-6)]
OPV = ["vth", "vgt", "vdss", "gm", "ids"]
def deck(tag, proc, temp, im):
    L = [f"* unit char {tag}", f".lib {KIT}/cornerMOShv.lib mos_{proc}", f".temp {temp}",
         f".param im={im}", "vsw sw 0 1.0", "vone one 0 1.0"]
    for i,(w,l) in enumerate(CANDS):
        L += [f"vs{i} one ds{i} 0", f"ir{i} 0 g{i} {{im}}", f"fs{i} g{i} 0 vs{i} 1",
              f"xs{i} ds{i} g{i} 0 0 sg13_hv_nmos w={w}u l={l}u ng=1 m=1",
              f"vk{i} sw dk{i} 0", f"xk{i} dk{i} g{i} 0 0 sg13_hv_nmos w={w}u l={l}u ng=1 m=1"]
    L += [".nodeset " + " ".join(f"v(g{i})=1.0" for i in range(len(CANDS))), ".control", "set num_threads=1", "op"]
    for i in range(len(CANDS)):
        L += [f"echo cand {i} vg $&v(g{i}) i $&i(vs{i}) " + " ".join(f"{v} $&@n.xs{i}.nsg13_hv_nmos[{v}]" for v in OPV)]
    L += ["dc vsw 0 1.0 0.001", "set wr_singlescale", "set wr_vecnames",
          f"wrdata char/sw_{tag}.txt " + " ".join(f"i(vk{i})" for i in range(len(CANDS))), ".endc", ".end"]
    return "\n".join(L) + "\n"
print("| corner | I_m uA | W/L um | WL um2 | VGS V | VT V | Vov V | vdss V | knee V | gm/Id 1/V |")
print("|---|---|---|---|---|---|---|---|---|---|")
for proc,temp,im in CORNERS:
    tag = f"{proc}_{temp}_{im*1e6:.3f}"
    open(f"char/d_{tag}.sp","w").write(deck(tag,proc,temp,im))
    r = subprocess.run(["ngspice","-b",f"char/d_{tag}.sp"],capture_output=True,text=True,env=dict(os.environ,PDK="ihp-sg13g2"))
    open(f"char/log_{tag}.txt","w").write(r.stdout + r.stderr)
    if r.returncode or "rror" in r.stdout: print(r.stdout[-2000:]); sys.exit(1)
    op = {}
    for line in r.stdout.split("\n"):
        w = line.split()
        if w[:1] == ["cand"]:
            op[int(w[1])] = {w[k]: float(w[k+1]) for k in range(2, len(w), 2)}
    lines = open(f"char/sw_{tag}.txt").read().split("\n")
    head = lines[0].split(); data = [list(map(float,l.split())) for l in lines[1:] if l.strip()]
    for i,(w,l) in enumerate(CANDS):
        c = head.index(f"i(vk{i})"); vsw = [d[0] for d in data]; ik = [d[c] for d in data]; i1 = ik[-1]
        knee = next(vsw[k-1] + (0.99*i1-ik[k-1])/(ik[k]-ik[k-1])*(vsw[k]-vsw[k-1])
                    for k in range(len(data)-1, 0, -1) if ik[k-1] < 0.99*i1 <= ik[k])
        o = op[i]; assert abs(o["i"]/im - 1) < 1e-6 and abs(i1/im - 1) < 1e-3, (o, i1)
        print(f"| {proc} {temp} C | {im*1e6:.3f} | {w}/{l} | {w*l:.1f} | {o['vg']:.3f} | {o['vth']:.3f} | {o['vgt']:.3f} | {o['vdss']:.3f} | {knee:.3f} | {o['gm']/o['ids']:.2f} |")
