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
    x = 0
    for i, stage in enumerate(stages):
        ends = {}
        for (w, nf, why), kind, y in zip(stage, "pn", (-100, 200)):
            # split wide devices into rows of at most 200 um, each its own instance
            parts = -(-w // 200)
            drain = "bottom" if kind == "p" else "top"
            for part in range(parts):
                name = "M%s%d%s" % (kind.upper(), i + 1, "ABCDEFGHIJKL"[part] if parts > 1 else "")
                reason = "%d um, %s" % (w, why) if part == 0 else "row %d of %d" % (part + 1, parts)
                note = (-40, -110) if kind == "p" else (-40, 90)
                if part > 0:
                    note = (note[0], note[1] + (-20 if kind == "p" else 20) * (part % 2))
                sh.fet(x + 120 * part, y, kind, name, nets[i + 1], nets[i], "vdrv" if kind == "p" else "vss",
                       w / parts, 0.5, reason, nf=nf // parts, wired=("gate", drain), note=note)

            # drain stubs and bus, gate stubs and bus
            last = x + 120 * (parts - 1)
            drain_y, bus_y = (-70, -40) if kind == "p" else (170, 140)
            gate_y = -160 if kind == "p" else 260
            for part in range(parts):
                px = x + 120 * part
                sh.wire(px + 20, drain_y, px + 20, bus_y, nets[i + 1])
                sh.wire(px - 20, y, px - 20, gate_y, nets[i])
            if parts > 1:
                sh.wire(x + 20, bus_y, last + 20, bus_y, nets[i + 1])
            sh.wire(x - 60, gate_y, last - 20, gate_y, nets[i])
            ends[kind] = last

        # output and input of the stage
        sh.wire(x + 20, -40, x + 20, 140, nets[i + 1])
        sh.wire(x - 60, -160, x - 60, 260, nets[i])
        if i == 0:
            sh.wire(x - 140, 50, x - 60, 50, nets[i])
            sh.label(x - 140, 50, nets[i])
        else:
            sh.wire(previous + 20, 50, x - 60, 50, nets[i])
            sh.label(previous + 20, 50, nets[i])
        previous = x
        x = max(ends.values()) + 300
    sh.wire(previous + 20, 50, x - 160, 50, out)
    sh.label(x - 160, 50, out)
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
