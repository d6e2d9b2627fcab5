# Crossings figure stuck at its start value

In the first version of benches/measure.inc, the crossings figure was started at -1 and replaced only by a period whose count was farther from 2. A clean run, with two crossings in every period, never replaced it and printed `crossings = -1`. The nominal test case caught it. The first period now always sets the figure, and later periods replace it by the rule (farther from 2, and the larger count on a tie).
