"""Leaf-sheet writer shared by the schematic scripts."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))


def geo(w, ng):
    wf = w / ng; z1 = 0.34; z2 = 0.38
    if ng % 2:
        a = wf * (z1 + (ng - 1) / 2 * z2); p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return a, a, p, p
    as_ = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2); ad = wf * z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2); pd = (wf + z2) * ng
    return ad, as_, pd, ps

def g(x):
    return f"{x:.4g}"

class Sheet:
    def __init__(self):
        self.lines = []; self.n = 0; self.x = 0
    def lab(self, x, y, net, rot=0, flip=0):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.n} sig_type=std_logic lab={net}}}")
    def port(self, kind, net, y):
        self.n += 1
        self.lines.append(f"C {{{kind}.sym}} -300 {y} 0 0 {{name=p{self.n} lab={net}}}")
    def note(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}".replace("\\n", "\n"))
    def mos(self, kind, name, d, gate, s, b, w, l, ng, why, x=None, y=0):
        x = self.x if x is None else x
        ad, as_, pd, ps = geo(w, ng)
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={g(l)}u w={g(w)}u ng={ng} m=1 "
            f"model=sg13_lv_{kind} spiceprefix=X ad={g(ad)}p as={g(as_)}p pd={g(pd)}u ps={g(ps)}u "
            'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}')
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.lab(x + 20, y - 30, top, 0, 1)
        self.lab(x - 20, y, gate)
        self.lab(x + 20, y + 30, bottom, 0, 1)
        self.lab(x + 20, y, b, 0, 1)
        if why:
            self.note(why, x - 60, y + 60)
    def res(self, name, a, b, w, l, body, why, x=None, y=0):
        x = self.x if x is None else x
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={g(w)}e-6 l={g(l)}e-6 model=rppd body={body} spiceprefix=X b=0 m=1}}")
        self.lab(x, y - 30, a, 0, 1)
        self.lab(x, y + 30, b, 0, 1)
        if why:
            self.note(why, x - 60, y + 60)
    def cap(self, name, a, b, w, l, why, x=None, y=0):
        x = self.x if x is None else x
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={g(w)}e-6 l={g(l)}e-6 m=1 spiceprefix=X}}")
        self.lab(x, y - 30, a, 0, 1)
        self.lab(x, y + 30, b, 0, 1)
        if why:
            self.note(why, x - 60, y + 60)
    def write(self, name, script):
        head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.note(f"Written by xschem/{script} from its parameter table. Edit the script and rerun it.", -300, -520)
        with open(os.path.join(HERE, f"{name}.sch"), "w") as handle:
            handle.write("\n".join(head + self.lines) + "\n")

def rppd_len(r, w):
    # kit symbol value: 70e-6/w + 260 l / (w + 6n), sizes in um
    return (r - 70.0 / w) * (w + 0.006) / 260.0

