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
RES_W = 0.35
RES_L = {"h": 1.0, "l": 1.0}
CAP_W, CAP_L = 3.2, 3.2


def place(sh, x, y, step, devices):
    for kind, name, d, g, s, w, l, why in devices:
        sh.fet(x, y, kind, name, d, g, s, w, l, why)
        x += step
    return x


def side(sh, y0, p, x_p, x_n, oth_on, own_on, lead):
    """One side at row y0. lead: this side's turn-off path has no extra pair."""
    n = lambda s: "%s_%s" % (p, s)
    x = 0
    step = 220
    rails = [
        ("p", "MP%snb" % p, n("nb"), x_n, "vdrv", 8, 0.5,
         "8 um lifts X_nb fast on the falling X_n (turn-on edge)"),
        ("n", "MN%snb" % p, n("nb"), x_n, "vss", 2, 0.5,
         "2 um: X_nb falls once X_n is past mid-rail, so that the side latch flips in time for a 2 ns pulse"),
        ("p", "MP%spb" % p, n("pb"), x_p, "vdrv", 2, 0.5, "X_pb only feeds the side latch"),
        ("n", "MN%spb" % p, n("pb"), x_p, "vss", 1, 0.5, "as MNnb, for a lighter load"),
    ]
    x = place(sh, x, y0, step, rails)
    # side latch: X_s = nand(X_pb, X_sb), X_sb = nand(X_nb, X_s); minimum
    # devices, it only records which rail acts next
    latch = [
        ("p", "MP%slsa" % p, n("s"), n("pb"), "vdrv"),
        ("p", "MP%slsb" % p, n("s"), n("sb"), "vdrv"),
        ("n", "MN%slsa" % p, n("s"), n("pb"), n("lsm")),
        ("n", "MN%slsb" % p, n("lsm"), n("sb"), "vss"),
        ("p", "MP%slra" % p, n("sb"), n("nb"), "vdrv"),
        ("p", "MP%slrb" % p, n("sb"), n("s"), "vdrv"),
        ("n", "MN%slra" % p, n("sb"), n("nb"), n("lrm")),
        ("n", "MN%slrb" % p, n("lrm"), n("s"), "vss"),
    ]
    for kind, name, d, g, s in latch:
        sh.fet(x, y0, kind, name, d, g, s, 2, 0.5, "side latch, 2 um: flips within 0.2 ns of the rail")
        x += step
    y1 = y0 + 300
    x = 0
    # request: X_req = X_p or (X_sb and X_nb); X_reqb is its complement
    req = [
        ("n", "MA%s" % p, n("reqb"), x_p, "vss", 1.5, 0.5, "holds X_reqb low while on; no edge uses it"),
        ("n", "MB%s" % p, n("reqb"), n("sb"), n("am"), 8, 0.5, "turn-on pull-down, stacked: 8 um"),
        ("n", "MC%s" % p, n("am"), n("nb"), "vss", 8, 0.5, "turn-on pull-down, stacked: 8 um"),
        ("p", "MD%s" % p, n("ap"), x_p, "vdrv", 20, 0.5, "turn-off pull-up, the timing edge: 20 um"),
        ("p", "ME%s" % p, n("reqb"), n("sb"), n("ap"), 16, 0.5, "in parallel with MF under MD"),
        ("p", "MF%s" % p, n("reqb"), n("nb"), n("ap"), 16, 0.5, "in parallel with ME under MD"),
    ]
    x = place(sh, x, y1, step, req)
    if lead:
        reqbd = n("reqb")
    else:
        # the high side's turn-off path is two inverters longer, so that the
        # low side turns off about 0.2 ns sooner at typical
        # the lag acts on the turn-off edge alone: weak MNx1 and MPx2
        lag = [
            ("p", "MP%sx1" % p, n("rq1"), n("reqb"), "vdrv", 4, 0.5, "4 um: the turn-on edge passes fast"),
            ("n", "MN%sx1" % p, n("rq1"), n("reqb"), "vss", 1.0, 0.5, "1 um: slow on the turn-off edge, the high side's lag"),
            ("p", "MP%sx2" % p, n("reqbd"), n("rq1"), "vdrv", 6, 0.5,
             "6 um lifts MO1 and MO3 on the turn-off edge, with the lag"),
            ("n", "MN%sx2" % p, n("reqbd"), n("rq1"), "vss", 6, 0.5, "6 um: the turn-on edge passes fast"),
        ]
        x = place(sh, x, y1, step, lag)
        reqbd = n("reqbd")
    y2 = y1 + 300
    x = 0
    # delay: X_en rises once X_n has fallen (the request) and oth_on has
    # fallen (the other side's turn-off), through R into C. Starting the
    # delay at the other side's turn-off takes that path's spread over
    # corners out of the dead time. The pull-up only works with the bias on.
    # X_n rises after a turn-off, which resets the delay well before the
    # next request.
    dly = [
        ("p", "MST%s" % p, n("stm"), "vbp", "vdrv", 48, 0.5,
         "gate at vbp: off with the bias off; 48 um, small beside R"),
        ("p", "MPen%s" % p, n("enm"), x_n, n("stm"), 48, 0.5, "series pull-up, small beside R"),
        ("p", "MPoe%s" % p, n("en"), oth_on, n("enm"), 48, 0.5,
         "series pull-up next to X_en, as the other side's turn-off comes last"),
        ("n", "MNen%s" % p, n("en"), x_n, "vss", 1, 0.5, "resets the delay once X_n has risen"),
    ]
    x = place(sh, x, y2, step, dly)
    sh.res(x, y2, "R%s" % p, n("en"), n("rc"), RES_W, RES_L[p],
           "res_high_po 0.35 x %s um: the R of the delay" % fmt(RES_L[p]))
    x += step
    sh.mim(x, y2, "C%s" % p, n("rc"), "vss", CAP_W, CAP_L,
           "MIM %s x %s um: the C of the delay" % (fmt(CAP_W), fmt(CAP_L)))
    x += step
    inverter = [
        ("p", "MP%sdn" % p, n("donb"), n("rc"), "vdrv", 8, 0.5, "8 um: with MNdn the trip sits a little under vdrv/2"),
        ("n", "MN%sdn" % p, n("donb"), n("rc"), "vss", 12, 0.5, "12 um: drives MO2, the output's last edge"),
    ]
    x = place(sh, x, y2, step, inverter)
    # output: X_on = nor(X_reqbd, X_donb, oth_on), the interlock at the end
    out = [
        ("p", "MO5%s" % p, n("om1"), oth_on, "vdrv", 48, 0.5,
         "interlock, top of the stack as it settles first: no turn-on while the other side is on"),
        ("p", "MO1%s" % p, n("om2"), reqbd, n("om1"), 48, 0.5, "series pull-up of three: 48 um each"),
        ("p", "MO2%s" % p, own_on, n("donb"), n("om2"), 48, 0.5,
         "next to the output, as the delay's edge comes last"),
        ("n", "MO3%s" % p, own_on, reqbd, "vss", 12, 0.5, "turn-off pull-down, the timing edge: 12 um"),
        ("n", "MO4%s" % p, own_on, n("donb"), "vss", 2, 0.5, "holds X_on low while the delay runs"),
        ("n", "MO6%s" % p, own_on, oth_on, "vss", 2, 0.5, "holds X_on low while the other side is on"),
    ]
    x = place(sh, x, y2, step, out)


def main():
    sh = Sheet()
    pins = [("ipin", "hs_p"), ("ipin", "hs_n"), ("ipin", "ls_p"), ("ipin", "ls_n"), ("ipin", "vbp"),
            ("ipin", "vbn"), ("opin", "hs_on"), ("opin", "ls_on"), ("iopin", "vdrv"), ("iopin", "vss")]
    sh.pins(-400, pins)
    sh.text(-400, -260, "dead_time: typed out by xschem/dead_time.py, which carries the reasons;"
            " edit that script, not this file.", 0.3)
    sh.text(-400, -220, "Turn-off is gates only. Turn-on waits for the request and for the other side's output"
            " to be low, then for R C (res_high_po into MIM) and the output gate.", 0.3)
    sh.text(-400, -180, "The high side's turn-off path is two inverters longer, so the low side leads by"
            " about 0.2 ns.", 0.3)
    sh.mim(-400, 500, "CBP", "vbp", "vdrv", 5, 5,
           "MIM 5 x 5 um, 60 fF: holds vbp against the MST gates' kicks. At 0.5 pF the bias took 150 ns to settle")
    side(sh, 0, "h", "hs_p", "hs_n", "ls_on", "hs_on", lead=False)
    side(sh, 1200, "l", "ls_p", "ls_n", "hs_on", "ls_on", lead=True)
    sh.write(sys.stdout)


if __name__ == "__main__":
    main()
