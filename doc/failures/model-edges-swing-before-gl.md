# Model edge deck: sw crossings read from the next pulse

The first run of benches/model_edges.sp at typical stopped the model bench with "the hard-switched rise is not later than the full swing (0.726 against 16.659 ns)".
Each sw crossing was measured from the time gl fell through 1.0 V, but with 0.4 A forced into sw the node starts to rise while gl is still above 1.0 V, and at pulse 1 it had passed 10%, 60%, 65% and 90% of vin before that point.
Every measure then found the crossing of the next pulse, 16 ns later.

The crossings are now measured from 0.3 ns after each pwm rise, before any edge of the macro, and the charge time of the correction (sw trip less gl at 1.0 V) may be slightly negative at the strong current, as it is in the circuit.
