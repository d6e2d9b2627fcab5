#!/usr/bin/env python3
"""Gate buffer schematics"""

import sys

from sheet import Sheet

# Stage tables: (pmos um, fingers, reason), (nmos um, fingers, reason).
# A falling input is a turn-off request on both sides. buffer_hs inverts
# five times into the PMOS switch, buffer_ls four times into the NMOS one.
HIGH = [
    ((18, 2, "turn-off path, input near 50 fF"), (12, 2, "turn-on path")),
    ((40, 4, "turn-on path"), (50, 6, "turn-off path, fan-out 3")),
    ((160, 16, "turn-off path, fan-out 3"), (90, 10, "turn-on path")),
    ((420, 42, "turn-on path"), (400, 40, "turn-off path, fan-out 3")),
    ((1602, 198, "lifts gh in about 0.3 ns (10-90) and holds it near vdrv while sw swings"), (800, 100, "drops gh, turn-on, a little slower")),
]
LOW = [
    ((6, 2, "turn-off path, input near 20 fF"), (3, 1, "turn-on path")),
    ((12, 2, "turn-on path"), (10, 2, "turn-off path")),
    ((40, 4, "turn-off path"), (28, 4, "turn-on path")),
    ((250, 32, "lifts gl, turn-on"), (330, 40, "drops gl in about 0.4 ns (90-10), turn-off")),
]


def chain(name, out, stages, note):
    sh = Sheet()
    sh.pins(-300, [("ipin", "in"), ("opin", out), ("iopin", "vdrv"), ("iopin", "vss")])
    sh.text(-300, -300, "%s: typed out by xschem/buffer.py, which carries the sizes;"
            " edit that script, not this file." % name, 0.3)
    sh.text(-300, -260, note, 0.3)
    nets = ["in"] + ["stage%d" % (i + 1) for i in range(len(stages) - 1)] + [out]
    for i, stage in enumerate(stages):
        x = 400 * i
        for (w, nf, why), kind, y in zip(stage, "pn", (-100, 200)):
            # split wide devices into rows of at most 200 um, each its own instance
            parts = -(-w // 200)
            for part in range(parts):
                name = "M%s%d%s" % (kind.upper(), i + 1, "ABCDEFGHIJKL"[part] if parts > 1 else "")
                reason = "%d um, %s" % (w, why) if part == 0 else "row %d of %d" % (part + 1, parts)
                sh.fet(x + 60 * part, y + 60 * part, kind, name, nets[i + 1], nets[i],
                       "vdrv" if kind == "p" else "vss", w / parts, 0.5, reason, nf=nf // parts)
    return sh


def main():
    which = sys.argv[1]
    if which == "buffer_hs":
        sh = chain(which, "gh", HIGH, "Five stages into about 13 pF of switch_hs gate, each with a fan-out near 3,"
                   " so that a 1 ns request still reaches the switch.")
    else:
        sh = chain(which, "gl", LOW, "Four stages into about 5 pF of switch_ls gate, each with a fan-out near 3,"
                   " so that a 1 ns request still reaches the switch.")
    sh.write(sys.stdout)


if __name__ == "__main__":
    main()
