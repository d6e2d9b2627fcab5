#!/usr/bin/env python3
"""Dead-time generator schematic"""

import sys

from sheet import Sheet, fmt

# Delay element. res_high_po is 325 ohm/sq, so 0.35 x 1 um is about 1 kohm
# with its contacts, into a MIM of about 25 fF with the inverter's gate. The
# R C adds a few tens of picoseconds. The delay starts at the other side's
# turn-off, and the gates after it set most of the dead time. A longer R
# raised the slow corners more than the fast ones, because the res and cap
# corners move with the process corners.
RES_W, RES_L = 0.35, 1.0
CAP_W, CAP_L = 2.4, 2.4

# Correction timer. The share k is CHARGE_UNITS / DISCHARGE_UNITS, a ratio
# of unit mirrors matched to the bias's own diodes.
CHARGE_UNITS = 3
LAG_N = 0.8
DISCHARGE_UNITS = 7
TIMER_W, TIMER_L = 5, 5
SENSE_W, SENSE_L = 8.8, 8.8
DIVIDER_W, DIVIDER_L = 2, 2
PULL_W, PULL_L = 0.42, 4

ROW = 140
COLUMN = 220
GAP = 120


def height(node):
    if len(node) == 2 and node[0] == "s":
        return sum(height(child) for child in node[1])
    if len(node) == 2:
        return max(height(child) for child in node[1]) + 40
    return ROW


def width(node):
    if len(node) == 2 and node[0] == "s":
        return max(width(child) for child in node[1])
    if len(node) == 2:
        return sum(width(child) for child in node[1])
    return COLUMN


class Drawing:
    """Places transistor networks wired between their terminals."""

    def __init__(self, sh, prefix, legend_x, legend_y):
        self.sh = sh
        self.prefix = prefix
        self.nodes = 0
        self.legend_x = legend_x
        self.legend_y = legend_y

    def note_at(self, x, y):
        self.legend_y += 22
        return (self.legend_x - x, self.legend_y - y)

    def node(self):
        self.nodes += 1
        return "%s_m%d" % (self.prefix, self.nodes)

    def draw(self, node, x, y, upper, lower):
        sh = self.sh
        if len(node) == 2 and node[0] == "s":
            children = node[1]
            for i, child in enumerate(children):
                below = lower if i == len(children) - 1 else self.node()
                self.draw(child, x, y, upper, below)
                y += height(child)
                if i < len(children) - 1:
                    sh.label(x + 20, y, below)
                upper = below
            return
        if len(node) == 2:
            children = node[1]
            tall = height(node) - 40
            sh.wire(x + 20, y, x + 20, y + 20, upper)
            sh.wire(x + 20, y + 20 + tall, x + 20, y + 40 + tall, lower)
            left = x
            for i, child in enumerate(children):
                self.draw(child, left, y + 20, upper, lower)
                short = height(child)
                if short < tall:
                    sh.wire(left + 20, y + 20 + short, left + 20, y + 20 + tall, lower)
                if i > 0:
                    sh.wire(previous + 20, y + 20, left + 20, y + 20, upper)
                    sh.wire(previous + 20, y + 20 + tall, left + 20, y + 20 + tall, lower)
                previous = left
                left += width(child)
            return
        kind, name, gate, w, l, why = node
        drain, source = (lower, upper) if kind == "p" else (upper, lower)
        sh.fet(x, y + 70, kind, name, drain, gate, source, w, l, why, wired=("top", "bottom"),
               note=self.note_at(x, y + 70))
        sh.wire(x + 20, y, x + 20, y + 40, upper)
        sh.wire(x + 20, y + 100, x + 20, y + 140, lower)

    def gate(self, x, y, up, down, out):
        """A CMOS gate: pull-up from vdrv, output stub, pull-down to vss."""
        sh = self.sh
        sh.label(x + 20, y, "vdrv")
        self.draw(up, x, y, "vdrv", out)
        y += height(up)
        sh.wire(x + 20, y, x + 20, y + 20, out)
        sh.wire(x + 20, y + 20, x + 20, y + 40, out)
        reach = max(width(up), width(down)) - 60
        sh.wire(x + 20, y + 20, x + reach, y + 20, out)
        sh.label(x + reach, y + 20, out)
        self.draw(down, x, y + 40, out, "vss")
        sh.label(x + 20, y + 40 + height(down), "vss")
        return x + max(width(up), width(down)) + GAP

    def inverter(self, x, y, name, inp, out, wp, wn, why_p, why_n, lp=0.5, ln=0.5):
        return self.gate(x, y, ("p", "MP" + name, inp, wp, lp, why_p), ("n", "MN" + name, inp, wn, ln, why_n), out)

    def passive(self, x, y, what, name, top, bottom, w, l, why):
        note = self.note_at(x, y)
        if what == "res":
            self.sh.res(x, y, name, top, bottom, w, l, why)
        else:
            self.sh.mim(x, y, name, top, bottom, w, l, why)
        # move the passive's note into the legend
        last = self.sh.lines.pop()
        self.sh.text(x + note[0], y + note[1], last.split("{", 1)[1].split("}", 1)[0])
        return x + COLUMN + GAP


def nand(name, a, b, wp, wn, why_p, why_n):
    up = ("p", [("p", "MP%sa" % name, a, wp, 0.5, why_p), ("p", "MP%sb" % name, b, wp, 0.5, why_p)])
    down = ("s", [("n", "MN%sa" % name, a, wn, 0.5, why_n), ("n", "MN%sb" % name, b, wn, 0.5, why_n)])
    return up, down


def nand3(name, a, b, c, wp, wn, why_p, why_n):
    up = ("p", [("p", "MP%s%s" % (name, tag), net, wp, 0.5, why_p) for tag, net in zip("abc", (a, b, c))])
    down = ("s", [("n", "MN%s%s" % (name, tag), net, wn, 0.5, why_n) for tag, net in zip("abc", (a, b, c))])
    return up, down


def side(sh, y, p, x_p, x_n, other_on, own_on, hold):
    """One side of the generator, request to output, on the band at y."""
    n = lambda s: "%s_%s" % (p, s)
    d = Drawing(sh, p, 0, y + 1000)
    sh.text(0, y - 120, {"h": "High side: turn-off is gates only, then the correction's hold",
                         "l": "Low side: turn-off is gates only"}[p], 0.4)
    x = 0

    # rail inverters
    x = d.inverter(x, y, "%snb" % p, x_n, n("nb"), 12, 16,
                   "12 um lifts X_nb fast on the falling X_n (turn-on edge)",
                   "16 um: a low trip, so that the side latch flips on the partial rise of X_n in a 2 ns pulse")
    x = d.inverter(x, y, "%spb" % p, x_p, n("pb"), 4, 4, "X_pb only feeds the side latch",
                   "4 um: a low trip, so that a short X_p pulse still sets the side latch")

    # side latch, which records which rail acts next
    up, down = nand("%sls" % p, n("pb"), n("sb"), 8, 12, "side latch, 8 um",
                    "side latch, 12 um stacked: X_s falls before X_n is back low at 90%")
    x = d.gate(x, y, up, down, n("s"))
    up, down = nand("%slr" % p, n("nb"), n("s"), 16, 8, "side latch, 16 um: X_sb rises within the short X_n pulse at 90%",
                    "side latch, 8 um stacked")
    x = d.gate(x, y, up, down, n("sb"))

    # request: X_reqb = not (X_p or (X_sb and X_nb))
    up = ("s", [("p", "MD%s" % p, x_p, 20, 0.5, "turn-off pull-up, the timing edge: 20 um"),
                ("p", [("p", "ME%s" % p, n("sb"), 16, 0.5, "in parallel with MF under MD"),
                       ("p", "MF%s" % p, n("nb"), 16, 0.5, "in parallel with ME under MD")])])
    down = ("p", [("n", "MA%s" % p, x_p, 1.5, 0.5, "holds X_reqb low while on; no edge uses it"),
                  ("s", [("n", "MB%s" % p, n("sb"), 12, 0.5, "turn-on pull-down, stacked: 12 um"),
                         ("n", "MC%s" % p, n("nb"), 12, 0.5, "turn-on pull-down, stacked: 12 um")])])
    x = d.gate(x, y, up, down, n("reqb"))
    reqb = n("reqb")
    if not hold:
        # The low side's turn-off path is two inverters longer, weak on the
        # turn-off edge alone. It offsets the fixed part of the high side's
        # hold, so that the duty error stays centred.
        x = d.inverter(x, y, "%sx1" % p, n("reqb"), n("rq1"), 4, LAG_N,
                       "4 um: the turn-on edge passes fast", "%s um: slow on the turn-off edge, the lag" % fmt(LAG_N))
        x = d.inverter(x, y, "%sx2" % p, n("rq1"), n("reqbd"), 18, 6, "18 um lifts MO1 and MO3 on the turn-off edge",
                       "6 um: the turn-on edge passes fast")
        reqb = n("reqbd")

    # Delay, started once the request is in and the other side's output has
    # fallen. Its pull-up needs the bias, so no switch turns on without it.
    up = ("s", [("p", "MST%s" % p, "vbp", 48, 0.5, "gate at vbp: off with the bias off; 48 um, small beside R"),
                ("p", "MPen%s" % p, x_n, 64, 0.5, "series pull-up, small beside R"),
                ("p", "MPoe%s" % p, other_on, 64, 0.5,
                 "series pull-up next to X_en, as the other side's turn-off comes last")])
    down = ("n", "MNen%s" % p, x_n, 3, 0.5, "3 um resets the delay once X_n has risen, within the 2 ns "
            "off-time at 90%")
    x = d.gate(x, y, up, down, n("en"))
    x = d.passive(x, y + 100, "res", "R%s" % p, n("en"), n("rc"), RES_W, RES_L,
                  "res_high_po %s x %s um: the R of the delay" % (fmt(RES_W), fmt(RES_L)))
    x = d.passive(x, y + 100, "mim", "C%s" % p, n("rc"), "vss", CAP_W, CAP_L,
                  "MIM %s x %s um: the C of the delay" % (fmt(CAP_W), fmt(CAP_L)))
    x = d.inverter(x, y, "%sdn" % p, n("rc"), n("donb"), 10, 20,
                   "10 um: with MNdn the trip sits near 0.4 vdrv", "20 um: drives MO2, the output's last edge")

    # Output: X_on = nor(X_reqb, X_donb, other_on). On the high side the
    # hold keeps hs_on high once it is on, by cutting the pull-downs and
    # closing a keeper; the low side gets a matching series device that is
    # always on, so both turn-off paths see the same stack.
    request = ("p", "MO1%s" % p, reqb, 48, 0.5, "series pull-up of three: 48 um each")
    if hold:
        # While held, the delay alone turns hs_on on, so a request that has
        # already gone off still gives a held pulse rather than a runt.
        request = ("p", [request, ("p", "MO8%s" % p, "t_holdb", 48, 0.5,
                                   "48 um beside MO1: turn-on while held, after a short request")])
    series = ("s", [("p", "MO5%s" % p, other_on, 64, 0.5,
                     "interlock, top of the stack as it settles first: no turn-on while the other side is on"),
                    request,
                    ("p", "MO2%s" % p, n("donb"), 64, 0.5, "next to the output, as the delay's edge comes last")])
    pulls = ("p", [("n", "MO3%s" % p, reqb, 48, 0.5, "turn-off pull-down, the timing edge: 48 um over MO7"),
                   ("n", "MO4%s" % p, n("donb"), 2, 0.5, "holds X_on low while the delay runs")])
    if hold:
        up = ("p", [series, ("s", [("p", "MK1%s" % p, "t_holdb", 4, 0.5, "keeper, 4 um: holds hs_on high while held"),
                                   ("p", "MK2%s" % p, n("onb"), 4, 0.5, "keeper acts only once hs_on is high")])])
        cut = ("n", "MO7%s" % p, "t_holdb", 56, 0.5, "cuts the pull-downs while held; 56 um under MO3")
        pulls = ("p", [pulls[1][0], pulls[1][1]])
    else:
        up = series
        cut = ("n", "MO7%s" % p, "vdrv", 56, 0.5, "always on: matches the high side's hold device in the stack")
    down = [("s", [pulls, cut]), ("n", "MO6%s" % p, other_on, 2, 0.5, "holds X_on low while the other side is on")]
    if hold:
        # The cut device floats during a supply ramp, so hs_on also gets a
        # pull-down of its own from the idle state. Without it hs_on sat at
        # 58% of vdrv near 0.9 V, and gh fell to 0 V as the gates woke up.
        down.append(("n", "MO9%s" % p, "t_idle", 8, 0.5, "8 um: pulls hs_on low with both channels off, past the cut, while t_idle is still weak in a vdrv ramp"))
        down.append(("n", "MK3%s" % p, n("onb"), 0.42, 1, "weak keeper: holds a low hs_on low while held"))
    down = ("p", down)
    x = d.gate(x, y, up, down, own_on)
    if hold:
        x = d.inverter(x, y, "%son" % p, own_on, n("onb"), 1, 1, "keeper sense, minimum", "keeper sense, minimum")
    return x


def timer(sh, y):
    """Pulse-width correction of the high side, on the band at y."""
    d = Drawing(sh, "t", 0, y + 1000)
    sh.text(0, y - 120, "Correction timer: C_T charged from gl low to sw high, discharged once the high-side"
            " request is off, hold released when C_T is back at the comparator's trip", 0.4)
    x = 0

    # both channels off: both complement rails high, with run low or vdd absent
    up, down = nand("live", "hs_n", "ls_n", 1, 2, "minimum, no timing edge", "minimum, no timing edge")
    x = d.gate(x, y, up, down, "t_live")
    x = d.inverter(x, y, "idle", "t_live", "t_idle", 4, 2, "4 um: drives the comparator header", "2 um")

    # clear while the low side's request is on or both channels are off
    up = ("s", [("p", "MPclrb", "t_idle", 24, 0.5, "series pull-up, 24 um"),
                ("p", "MPclra", "ls_on", 24, 0.5, "24 um, next to the output: the end of the clear closes the hold")])
    down = ("p", [("n", "MNclra", "ls_on", 12, 0.5, "12 um: clear from ls_on, even on its short pulse at 90%"),
                  ("n", "MNclrb", "t_idle", 2, 0.5, "clear with both channels off, no bias needed")])
    x = d.gate(x, y, up, down, "t_clearb")
    x = d.inverter(x, y, "clr", "t_clearb", "t_clear", 6, 3, "drives the clear switches", "drives the clear switches")

    # gl sense with a low trip, near the low side's threshold
    x = d.inverter(x, y, "gls", "gl", "t_glb", 4, 8, "4 um lifts t_glb in under 0.1 ns once gl is low",
                   "8 um against MPgls: trip near 0.9 V, where the low side stops conducting")

    # gh sense: the high side conducts once gh is well below vin
    x = d.inverter(x, y, "ghs", "gh", "t_ghon", 6, 2, "6 um against MNghs: trip near vdrv/2, where the high side "
                   "conducts", "2 um")

    # Sense sw through a MIM divider of about 0.7, so that a plain inverter
    # trips near 0.65 vin. The divider holds no DC level of its own, so it
    # is set wherever sw is known: reset low while ls_on is high, with sw at
    # pgnd, and preset high with both channels off, when sw sits at the
    # output's voltage and the first pulse after release needs no charge.
    # While the high side conducts a weak pull-up restores it high, so that
    # a sense that missed its trip still ends the charge and the hold.
    x = d.passive(x, y + 100, "mim", "CSW", "t_swx", "sw", SENSE_W, SENSE_L,
                  "MIM %s x %s um, about 155 fF from sw, bottom plate on sw; sized with the pull-ups' wiring on t_swx" % (fmt(SENSE_W), fmt(SENSE_L)))
    x = d.passive(x, y + 100, "mim", "CSG", "t_swx", "vss", DIVIDER_W, DIVIDER_L,
                  "MIM %s x %s um, with the inverter's gate and the wiring of t_swx it sets the 0.7 ratio" % (fmt(DIVIDER_W), fmt(DIVIDER_L)))
    d.draw(("n", "MNswr", "ls_on", 1, 0.5, "resets the divider while ls_on is high, with sw at pgnd"), x, y, "t_swx", "vss")
    sh.label(x + 20, y, "t_swx")
    sh.label(x + 20, y + ROW, "vss")
    x += COLUMN + GAP
    d.draw(("p", "MPswp", "t_live", 0.42, 0.5, "presets the divider high with both channels off; minimum, no timing edge"),
           x, y, "vdrv", "t_swx")
    sh.label(x + 20, y, "vdrv")
    sh.label(x + 20, y + ROW, "t_swx")
    x += COLUMN + GAP
    d.draw(("p", "MPswg", "gh", PULL_W, PULL_L, "%s x %s um, 5 to 14 uA: by its current, lifts t_swx from 0 V to its trip in about 65 ns "
            "at slow_hot, and by under 15 mV in the 0.5 ns that the release waits for sw there at 10%%"
            % (fmt(PULL_W), fmt(PULL_L))), x, y, "vdrv", "t_swx")
    sh.label(x + 20, y, "vdrv")
    sh.label(x + 20, y + ROW, "t_swx")
    x += COLUMN + GAP
    x = d.inverter(x, y, "swb", "t_swx", "t_swb", 8, 8, "8 um against MNswb: trip near 0.45 vdrv, so 0.65 vin at sw",
                   "8 um: the sense edge")
    x = d.inverter(x, y, "swh", "t_swb", "t_swh", 4, 2, "4 um: starts the discharge", "2 um")

    # done latch, set by sw high once gl is low, reset by the clear
    up, down = nand("set", "t_swh", "t_glb", 4, 4, "4 um: the end of the charge", "4 um, stacked")
    x = d.gate(x, y, up, down, "t_set")
    up, down = nand("dnq", "t_set", "t_doneb", 4, 4, "done latch, 4 um: ends the charge", "done latch, 4 um")
    x = d.gate(x, y, up, down, "t_done")
    up, down = nand("dnr", "t_done", "t_clearb", 2, 4, "done latch, 2 um", "done latch, 4 um: ends the charge")
    x = d.gate(x, y, up, down, "t_doneb")

    # charge from gl low until sw is high; the latch keeps it ended
    inputs = ("t_swb", "t_glb", "t_doneb", "t_clearb")
    up = ("p", [("p", "MPchg%s" % tag, net, 8 if net == "t_swb" else 1, 0.5,
                 "8 um: ends the charge" if net == "t_swb" else "minimum, no timing edge")
                for tag, net in zip("abcd", inputs)])
    down = ("s", [("n", "MNchg%s" % tag, net, 6, 0.5, "stacked four: 6 um") for tag, net in zip("abcd", inputs)])
    x = d.gate(x, y, up, down, "t_chgb")
    x = d.inverter(x, y, "chg", "t_chgb", "t_chg", 2, 2, "drives the steering switch", "drives the steering switch")

    # Local mirrors. The bias sees one vbn device only, because the timer's
    # units on vbp and vbn slowed the bias start-up past its six clocks,
    # and their drains kicked its nodes at every edge. One vbn device of two
    # units feeds a local vbp diode (t_pd), whose copy feeds a local vbn
    # diode (t_nd).
    d.draw(("p", "MPD", "t_pd", 4, 2, "local vbp diode, W4 L2 as the bias's"), x, y, "vdrv", "t_pd")
    sh.label(x + 20, y, "vdrv")
    sh.label(x + 20, y + ROW, "t_pd")
    d.draw(("n", "MBN", "vbn", 4, 2, "two vbn units in one device, W4 L2"), x, y + ROW, "t_pd", "vss")
    sh.label(x + 20, y + 2 * ROW, "vss")
    d.draw(("p", "MBP", "t_pd", 4, 2, "copies the local unit into the vbn diode"), x + COLUMN, y, "vdrv", "t_nd")
    sh.label(x + COLUMN + 20, y, "vdrv")
    sh.label(x + COLUMN + 20, y + ROW, "t_nd")
    d.draw(("n", "MND", "t_nd", 2, 2, "local vbn diode, W2 L2"), x + COLUMN, y + ROW, "t_nd", "vss")
    sh.label(x + COLUMN + 20, y + 2 * ROW, "vss")
    x += 2 * COLUMN + GAP

    # Charge current: each unit copies the local vbp diode and is its own
    # device for its own mismatch. Between charges the current is steered
    # away, so that t_ci does not rise to vdrv and kick C_T.
    units = ("p", [("p", "MCU%d" % i, "t_pd", 4, 2, "unit of I_C, W4 L2 as MPD")
                   for i in range(CHARGE_UNITS)])
    sh.label(x + 20, y, "vdrv")
    d.draw(units, x, y, "vdrv", "t_ci")
    below = y + height(units)
    sh.label(x + 20, below, "t_ci")
    d.draw(("p", "MCS", "t_chgb", 2, 0.5, "charge switch into C_T"), x, below, "t_ci", "t_ct")
    sh.label(x + 20, below + ROW, "t_ct")
    d.draw(("p", "MCD", "t_chg", 2, 0.5, "steers I_C to t_sink between charges"), x + COLUMN, below, "t_ci", "t_sink")
    sh.label(x + COLUMN + 20, below, "t_ci")
    sh.label(x + COLUMN + 20, below + ROW, "t_sink")
    d.draw(("n", "MNsink", "t_sink", 1, 0.5, "diode: holds t_ci near C_T between charges, so that the units' "
            "drains barely move and do not kick vbp"), x + 2 * COLUMN, below, "t_sink", "vss")
    sh.label(x + 2 * COLUMN + 20, below, "t_sink")
    sh.label(x + 2 * COLUMN + 20, below + ROW, "vss")
    x += max(width(units), 3 * COLUMN) + GAP

    # timing capacitor
    x = d.passive(x, y + 100, "mim", "CT", "t_ct", "vss", TIMER_W, TIMER_L,
                  "MIM %s x %s um, about 50 fF: swings under 0.6 V at the longest charge, fast_hot"
                  % (fmt(TIMER_W), fmt(TIMER_L)))

    # Clear switch, shorting the comparator so that C_T sits at its trip.
    # It closes at the release already, because at 90% the low side's
    # request alone is too short to restore C_T. It is a PMOS alone, so
    # that its turn-off lifts C_T by about 80 mV: without a charge the
    # comparator still reads C_T as above the trip, and the discharge
    # always crosses it from the same side.
    up = ("s", [("p", "MPzra", "t_clear", 8, 0.5, "series pull-up, 8 um: the step's edge"),
                ("p", "MPzrb", "t_rel", 8, 0.5, "series pull-up, 8 um")])
    down = ("p", [("n", "MNzra", "t_clear", 2, 0.5, "restores C_T while cleared"),
                  ("n", "MNzrb", "t_rel", 2, 0.5, "restores C_T from the release on")])
    x = d.gate(x, y, up, down, "t_zerob")
    d.draw(("p", "MPct", "t_zerob", 4, 1, "4 x 1 um: its channel charge sets the step on C_T"), x, y, "t_ct", "t_cmp")
    sh.label(x + 20, y, "t_ct")
    sh.label(x + 20, y + ROW, "t_cmp")
    x += COLUMN + GAP

    # comparator, unstarved, off with both channels off
    up = ("s", [("p", "MPcmh", "t_idle", 48, 0.5, "header, off with both channels off; 48 um beside MPcmp"),
                ("p", "MPcmp", "t_ct", 24, 0.5, "unstarved, 24 um: the gm that sets its delay on a slow ramp")])
    down = ("p", [("n", "MNcmp", "t_ct", 12, 0.5, "unstarved, 12 um: the gm that sets its delay on a slow ramp"),
                  ("n", "MNcmo", "t_idle", 0.42, 0.5, "holds t_cmp and C_T low with both channels off, so "
                   "that the first pulse after release is not held")])
    x = d.gate(x, y, up, down, "t_cmp")

    # Overflow: C_T far above any real charge means that sw never reached
    # its trip with the high side on. The hold is then released, so that it
    # cannot keep the high side on for good.
    x = d.inverter(x, y, "ovb", "t_ct", "t_ovfb", 2, 0.42, "2 um against the long MNovb: trip near 0.7 vdrv",
                   "0.42 x 4 um: weak, draws a few uA at the usual C_T", ln=4)
    x = d.inverter(x, y, "ovf", "t_ovfb", "t_ovf", 1, 1, "minimum", "minimum")

    # release latch, set once the discharge has brought C_T below the trip
    # (placed after the discharge gates, which it reads)
    up = ("s", [("p", "MPrlso", "t_ovf", 16, 0.5, "16 um, in series with the other four"),
                ("p", [("p", "MPrlsa", "t_cmp", 8, 0.5, "8 um, as MPrlsc"),
                       ("p", "MPrlsb", "h_reqb", 12, 0.5, "12 um: t_relset rises as the request comes on"),
                       ("p", "MPrlsd", "t_ghon", 8, 0.5, "8 um, as MPrlsc"),
                       ("p", "MPrlsc", "t_swdone", 8, 0.5, "8 um: t_relset must be back up before a short clear "
                        "ends at 90%, or the release latch misses its reset")])])
    down = ("p", [("s", [("n", "MNrlsa", "t_cmp", 20, 0.5, "20 um, next to the output: the release edge"),
                         ("n", "MNrlsb", "h_reqb", 20, 0.5, "20 um: no release before the request goes off"),
                         ("n", "MNrlsc", "t_swdone", 20, 0.5, "20 um: no release before sw is high"),
                         ("n", "MNrlsd", "t_ghon", 20, 0.5, "20 um: no release before the high side conducts, "
                          "so that a swing of sw before gh falls does not end the pulse")]),
                  ("n", "MNrlso", "t_ovf", 1, 0.5, "releases on overflow")])
    x = d.gate(x, y, up, down, "t_relset")
    up, down = nand("rlq", "t_relset", "t_relb", 4, 12, "release latch, 4 um",
                    "12 um stacked: t_rel falls within the short clear at 90%")
    x = d.gate(x, y, up, down, "t_rel")
    up, down = nand("rlr", "t_rel", "t_clearb", 12, 4, "12 um: t_relb rises within the short clear at 90%",
                    "release latch, 4 um")
    x = d.gate(x, y, up, down, "t_relb")

    # Discharge once the request is off, until released. If the charge is
    # still running both currents flow, and the release then waits for sw
    # to be high. The units match the local W2 L2 diode, and the current is
    # steered to t_dump between discharges.
    up, down = nand("swd", "t_swb", "t_doneb", 4, 4, "4 um: the release waits for it", "4 um")
    x = d.gate(x, y, up, down, "t_swdone")
    up, down = nand("dis", "h_reqb", "t_relb", 2, 12, "2 um, no timing edge", "12 um, stacked: the request going off "
                    "starts the discharge")
    x = d.gate(x, y, up, down, "t_disb")
    x = d.inverter(x, y, "dis", "t_disb", "t_dis", 6, 3, "starts the discharge", "drives the discharge switch")
    d.draw(("n", "MDS", "t_dis", 2, 0.5, "discharge switch out of C_T"), x, y, "t_ct", "t_di")
    sh.label(x + 20, y, "t_ct")
    d.draw(("n", "MDD", "t_disb", 2, 0.5, "steers I_D to t_dump between discharges"), x + COLUMN, y, "t_dump",
           "t_di")
    sh.label(x + COLUMN + 20, y, "t_dump")
    d.draw(("p", "MPdump", "t_dump", 4, 0.5, "diode: holds t_di near C_T between discharges, so that the units' "
            "drains barely move and do not kick vbn"), x + 2 * COLUMN, y, "vdrv", "t_dump")
    sh.label(x + 2 * COLUMN + 20, y, "vdrv")
    sh.label(x + 2 * COLUMN + 20, y + ROW, "t_dump")
    sh.label(x + COLUMN + 20, y + ROW, "t_di")
    units = ("p", [("n", "MDU%d" % i, "t_nd", 2, 2, "unit of I_D, W2 L2 as MND")
                   for i in range(DISCHARGE_UNITS)])
    sh.label(x + 20, y + ROW, "t_di")
    d.draw(units, x, y + ROW, "t_di", "vss")
    sh.label(x + 20, y + ROW + height(units), "vss")
    x += max(width(units), 3 * COLUMN) + GAP

    # Hold from the end of the clear until released. It closes as ls_on
    # falls, before the high side's delay can end, because with a fast
    # falling request hs_on can be on and off again before gl is sensed low.
    # The release edge passes t_relset directly, and the latch keeps it
    # released.
    inputs = ("t_clearb", "t_relb", "t_relset")
    up = ("p", [("p", "MPhld%s" % tag, net, 32 if net == "t_relset" else 2, 0.5,
                 "32 um lifts MO7h, the release edge" if net == "t_relset" else "2 um, no timing edge")
                for tag, net in zip("bcd", inputs)])
    down = ("s", [("n", "MNhld%s" % tag, net, 20, 0.5, "stacked three: 20 um, the hold must close before hs_on "
                   "rises") for tag, net in zip("bcd", inputs)])
    x = d.gate(x, y, up, down, "t_holdb")
    return x


def main():
    sh = Sheet()
    pins = [("ipin", "hs_p"), ("ipin", "hs_n"), ("ipin", "ls_p"), ("ipin", "ls_n"), ("ipin", "vbp"),
            ("ipin", "vbn"), ("ipin", "sw"), ("ipin", "gl"), ("ipin", "gh"), ("opin", "hs_on"), ("opin", "ls_on"),
            ("iopin", "vdrv"), ("iopin", "vss")]
    sh.pins(-600, pins)
    sh.text(-600, -300, "dead_time: typed out by xschem/dead_time.py, which carries the reasons;"
            " edit that script, not this file.", 0.3)
    sh.text(-600, -260, "Turn-off is gates only. Turn-on waits for the request and for the other side's output"
            " to be low, then for R C (res_high_po into MIM) and the output gate.", 0.3)
    sh.text(-600, -220, "The high side's turn-off is held by a share k = %d/%d of the time from gl low to sw high,"
            " measured on C_T in the same cycle." % (CHARGE_UNITS, DISCHARGE_UNITS), 0.3)
    sh.mim(-600, 700, "CBP", "vbp", "vdrv", 5, 5,
           "MIM 5 x 5 um, 60 fF: holds vbp against the MST gates' kicks. At 0.5 pF the bias took 150 ns to settle")
    side(sh, 0, "h", "hs_p", "hs_n", "ls_on", "hs_on", hold=True)
    timer(sh, 2000)
    side(sh, 4600, "l", "ls_p", "ls_n", "hs_on", "ls_on", hold=False)
    sh.write(sys.stdout)


if __name__ == "__main__":
    main()
