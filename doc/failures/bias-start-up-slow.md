# Bias start-up slower than the six-clock hold

The first wake runs put the bias settling time at 119 to 176 ns against the 120 ns limit, with vbn still drifting towards its final value when the first sw edge came.
The cause was the 0.5 pF MIM capacitor from vbp to vdrv in dead_time, which was meant to hold vbp against the kicks of the MST gates.
The start-up pulls vbp down through a 1 um device, and the beta multiplier then relaxed to its operating point with a time constant of about 25 ns, set by that capacitor.
A block bench with the macro's load on vbp showed 151 ns to settle with 0.5 pF and 79 ns with 0.13 pF at typical.
MST only enables the delay's pull-up, so a larger kick on vbp moves the dead time by a few picoseconds at most.
The capacitor is now 5 x 5 um (about 60 fF), and the wake bench gives 67 to 98 ns over the five corners.
