# Device lines for the cell generators with junction geometry for an imagined finger layout
import math
def mos(name, d, g, s, b, kind, w, l, nf=1, m=1, why=""):
    wf = w / nf
    nd = int((nf + 1) / 2); ns = int((nf + 2) / 2)
    ad = nd * wf * 0.29; as_ = ns * wf * 0.29
    pd = 2 * nd * (wf + 0.29); ps = 2 * ns * (wf + 0.29)
    model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
             "nl": "sky130_fd_pr__nfet_01v8_lvt", "pl": "sky130_fd_pr__pfet_01v8_lvt"}[kind]
    g_ = lambda x: ("%.3f" % x).rstrip("0").rstrip(".")
    line = f"{name} {d} {g} {s} {b} {model} w={g_(w)} l={g_(l)} nf={nf}"
    if m > 1:
        line += f" mult={m} m={m}"
    line += f" ad={g_(ad)} as={g_(as_)} pd={g_(pd)} ps={g_(ps)}"
    if why:
        line += "   $ " + why
    return line

def res(name, a, b, ohms, w=1.0, why="", body="vss"):
    head = 345.8312 / (w - 0.001 + 0.1558)
    l = (ohms - head) / 325.0 * w - 0.247
    line = f"{name} {a} {b} {body} sky130_fd_pr__res_high_po w={w:g} l={l:.2f}"
    if why:
        line += "   $ " + why
    return line

def cap(name, a, b, farads, why="", m=1):
    side = math.sqrt(farads / m / 2e-15) - 0.15
    line = f"{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"
    if m > 1:
        line += f" mult={m} m={m}"
    if why:
        line += "   $ " + why
    return line
