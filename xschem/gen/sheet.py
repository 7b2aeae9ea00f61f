
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}


class Sheet:
    def __init__(self, generator):
        self.lines = [f"T {{Typed out by xschem/gen/{generator}. Edit the script, not this file.}} -400 -520 0 0 0.3 0.3 {{}}"]
        self.label = 0
        self.port = 0

    def ports(self, kinds_names):
        y = -400
        for kind, name in kinds_names:
            self.port += 1
            self.lines.append(f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name=p{self.port} lab={name}}}")
            y += 20

    def _labels(self, kind, x, y, nets):
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label += 1
            flip = 1 if dx > 0 else 0
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{self.label} lab={net}}}")

    def mos(self, model, name, x, y, w, l, nf, d, g, s, b, note):
        kind = "pfet" if model.startswith("pfet") else "nfet"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1 "
                          f"{MOS_AREAS} model={model} spiceprefix=X}}")
        self.lines.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")
        self._labels(kind, x, y, {"D": d, "G": g, "S": s, "B": b})

    def res(self, name, x, y, w, l, p, m, b, note):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} "
                          f"model=res_high_po spiceprefix=X mult=1}}")
        self.lines.append(f"T {{{note}}} {x + 40} {y - 20} 0 0 0.2 0.2 {{}}")
        self._labels("res", x, y, {"P": p, "M": m, "B": b})

    def cap(self, name, x, y, w, l, mf, top, bottom, note):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} MF={mf} "
                          f"model=cap_mim_m3_1 spiceprefix=X}}")
        self.lines.append(f"T {{{note}}} {x + 40} {y - 20} 0 0 0.2 0.2 {{}}")
        self._labels("cap", x, y, {"c0": top, "c1": bottom})

    def text(self, note, x, y):
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")
