"""Schematic drawing helper"""

FET = {"p": "sky130_fd_pr/pfet_g5v0d10v5.sym", "n": "sky130_fd_pr/nfet_g5v0d10v5.sym"}
MODEL = {"p": "pfet_g5v0d10v5", "n": "nfet_g5v0d10v5"}
HEAD = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


# drift squares of the g5v0d10v5 models, as nrd = nrs = 0.14 / W: the
# models were fitted with it, and their drift resistance scales with it
DRIFT_SQUARES = 0.14


def fmt(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")


def fmt6(x):
    return "%.6g" % x


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def pins(self, x, pins):
        for i, (kind, net) in enumerate(pins):
            self.lines.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, 40 * i, i + 1, net))

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, self.labels, net))

    def text(self, x, y, words, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (words, x, y, size, size))

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append("N %d %d %d %d {lab=%s}" % (x1, y1, x2, y2, net))

    def fet(self, x, y, kind, name, d, g, s, w, l, reason, b=None, nf=1, wired=(), note=(-40, 50)):
        # junction areas as the kit symbol: drains on the inner strips, 0.29 um diffusion
        wf = w / nf
        ndrain = (nf + 1) // 2
        nsource = (nf + 2) // 2
        ad = ndrain * wf * 0.29
        as_ = nsource * wf * 0.29
        pd = 2 * ndrain * (wf + 0.29)
        ps = 2 * nsource * (wf + 0.29)
        if b is None:
            b = "vdrv" if kind == "p" else "vss"
        self.lines.append(
            "C {%s} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1 ad=%s as=%s pd=%s ps=%s "
            "nrd=%s nrs=%s sa=0 sb=0 sd=0 model=%s spiceprefix=X}"
            % (FET[kind], x, y, name, fmt(w), fmt(l), nf, fmt(ad), fmt(as_), fmt(pd), fmt(ps),
               fmt6(DRIFT_SQUARES / w), fmt6(DRIFT_SQUARES / w), MODEL[kind]))
        # the kit's pfet symbol has its source on top, the nfet its drain
        # wired: pins that the caller reaches with wires instead of labels
        top, bottom = (s, d) if kind == "p" else (d, s)
        for pin, px, py, net in (("top", 20, -30, top), ("gate", -20, 0, g), ("bottom", 20, 30, bottom),
                                 ("body", 20, 0, b)):
            if pin not in wired:
                self.label(x + px, y + py, net)
        self.text(x + note[0], y + note[1], "%s: %s" % (name, reason))

    def mim(self, x, y, name, top, bottom, w, l, reason):
        self.passive(x, y, "cap_mim_m3_1", "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X"
                     % (name, fmt(w), fmt(l)), name, top, bottom, reason)

    def res(self, x, y, name, p, m, w, l, reason):
        self.passive(x, y, "res_high_po", "name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1"
                     % (name, fmt(w), fmt(l)), name, p, m, reason, body="vss")

    def passive(self, x, y, symbol, attributes, name, top, bottom, reason, body=None):
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}" % (symbol, x, y, attributes))
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if body is not None:
            self.label(x - 20, y, body)
        self.text(x - 40, y + 50, "%s: %s" % (name, reason))

    def write(self, out):
        out.write("\n".join(HEAD + self.lines) + "\n")
