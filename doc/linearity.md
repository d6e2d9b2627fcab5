# Averaged output against duty

The control loop of the converter sees the average of sw over each period as a function of the pwm duty.
The specification holds the nonlinearity of that transfer to 1% of vin from 10% to 90% duty, judged on the real-number model, whose transfer must agree with the record below.
The sweep is too long for CI, so it is a make target and its results are kept here.

## Running the sweep

```
make linearity
```

This runs benches/linearity.sp through `signoff sim` at 10, 11, 12, 13, 15, 20, 30, 50, 70, 80 and 90% duty at typical, slow_cold, slow_hot, fast_cold and fast_hot.
All five corners run at once, two ngspice runs each, and each corner keeps its runs in build/linearity/CORNER and the output of `signoff sim` in build/linearity/CORNER.log.
The deck runs the duty bench's start (benches/duty.inc) on to forty clocks and prints the average of sw over each of the last four.
benches/linearity.tcl then reads those lines, averages the four clocks, and prints the table and two figures for each corner.
A run whose four clock averages spread by more than 0.05% of vin is refused as not steady, and a missing or unreadable run stops the report with an error.
On the extracted core of the final design the whole sweep took 45 minutes on 8 cores.

| Figure | Definition |
|---|---|
| endpoint_nonlinearity_pct | largest deviation of the averaged sw from the straight line through its 10% and 90% values, in % of vin |
| best_fit_nonlinearity_pct | largest deviation of the averaged sw from its least-squares line over all eleven duties, in % of vin |

Each figure is printed with its signed deviation and the duty where it occurs.

## Results of the first circuit

The figures below come from one run of `make linearity` on the schematic of the first circuit, before the pulse-width correction of the dead-time generator.
The averaged sw is given in % of the corner's vin.

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 7.680 | 7.128 | 5.504 | 8.634 | 7.929 |
| 11% | 8.974 | 8.642 | 7.221 | 9.800 | 9.132 |
| 12% | 10.228 | 10.093 | 8.713 | 10.945 | 10.309 |
| 13% | 11.413 | 11.404 | 10.092 | 12.063 | 11.443 |
| 15% | 13.638 | 13.706 | 12.481 | 14.209 | 13.632 |
| 20% | 18.848 | 18.942 | 17.797 | 19.368 | 18.829 |
| 30% | 28.995 | 29.074 | 28.044 | 29.497 | 29.017 |
| 50% | 49.076 | 49.133 | 48.340 | 49.517 | 49.197 |
| 70% | 69.242 | 69.313 | 68.607 | 69.667 | 69.358 |
| 80% | 79.312 | 79.420 | 78.687 | 79.686 | 79.386 |
| 90% | 88.742 | 88.573 | 88.909 | 89.314 | 88.919 |

| Corner | vin | Endpoint | Where | Best fit | Where |
|---|---|---|---|---|---|
| typical | 3.3 V | 1.049% (+) | 30% | 0.650% (-) | 10% |
| slow_cold | 3.0 V | 1.634% (+) | 20% | 1.075% (-) | 10% |
| slow_hot | 3.0 V | 1.867% (+) | 20% | 1.279% (-) | 10% |
| fast_cold | 3.6 V | 0.693% (+) | 30% | 0.393% (-) | 10% |
| fast_hot | 3.6 V | 0.840% (+) | 30% | 0.499% (-) | 90% |

The endpoint figure misses the 1% limit at typical, slow_cold and slow_hot, and the worst is 1.87% at slow_hot and 20% duty.
The review of the first circuit found 1.83% at slow_hot and 1.02% at typical from forty-clock runs, and this record agrees with both within 0.04% of vin.
The bow comes from the low duties.
At the slow corners the averaged sw at 10% lies 1.1 to 1.3% of vin below the best-fit line, because the weak current reversal leaves the node short of vin when the high side turns on (design review, S1).
Every point from 11% to 80% then lies above the endpoint line.

Note that signoff sim prints each clock average to five significant digits (0.1 mV at most), far below these figures.
The four clock averages of a run spread by 0.0043% of vin at most (slow_hot, 10%), where the output still settles by about 0.04 mV a clock.

## Results with the pulse-width correction

The figures below come from one run of `make linearity` on the schematic of the design with the pulse-width correction (k = 3/7, the hold closed at the end of the clear, the low side's two lag inverters), with the level shifter's matched request edges and the steady start of the duty bench.
The averaged sw is given in % of the corner's vin.

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 7.368 | 7.786 | 7.598 | 8.752 | 6.894 |
| 11% | 8.374 | 8.663 | 7.525 | 9.732 | 7.953 |
| 12% | 9.355 | 9.666 | 7.631 | 10.744 | 8.944 |
| 13% | 10.397 | 10.717 | 8.245 | 11.772 | 9.950 |
| 15% | 12.618 | 13.106 | 10.363 | 13.854 | 12.000 |
| 20% | 17.897 | 18.412 | 16.068 | 19.029 | 17.296 |
| 30% | 28.068 | 28.542 | 26.373 | 29.186 | 27.516 |
| 50% | 48.203 | 48.623 | 46.697 | 49.278 | 47.706 |
| 70% | 68.379 | 68.837 | 66.960 | 69.378 | 67.881 |
| 80% | 78.452 | 78.931 | 77.089 | 79.428 | 77.917 |
| 90% | 88.409 | 88.777 | 87.457 | 89.167 | 87.803 |

| Corner | vin | Endpoint | Where | Best fit | Where |
|---|---|---|---|---|---|
| typical | 3.3 V | 0.439% (+) | 30% | 0.291% (+) | 30% |
| slow_cold | 3.0 V | 0.508% (+) | 30% | 0.372% (+) | 20% |
| slow_hot | 3.0 V | 2.348% (-) | 13% | 1.563% (+) | 10% |
| fast_cold | 3.6 V | 0.331% (+) | 30% | 0.266% (-) | 90% |
| fast_hot | 3.6 V | 0.395% (+) | 30% | 0.249% (+) | 30% |

The correction takes the endpoint figure under 1% at typical and slow_cold, and it stays under 1% at the fast corners.
At slow_hot it misses the 1% limit, with a bow of the opposite sign to the first circuit's.
There the averaged sw is flat from 10% to 12% duty (7.5 to 7.7% of vin), because the high side's request goes off before the charge starts and the release waits for sw alone, so the sw pulse no longer follows pwm.
The 10% end then lies high, and 13% lies 2.35% of vin below the endpoint line.

## Results on the extracted core, before the gh sense

The figures below come from one run of `make linearity` on the design just before dead_time sensed gh, with level_shifter and dead_time simulated from their extracted layouts (capacitance only) and the other blocks from their schematics. The section after it gives the final design.
The averaged sw is given in % of the corner's vin, the mean of the four clock averages of each run.

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 7.052 | 7.576 | 8.020 | 7.653 | 6.906 |
| 11% | 7.290 | 7.703 | 8.082 | 9.038 | 7.005 |
| 12% | 8.062 | 7.825 | 8.362 | 10.359 | 7.293 |
| 13% | 9.773 | 9.980 | 8.344 | 11.536 | 8.331 |
| 15% | 12.245 | 12.736 | 8.699 | 13.741 | 10.873 |
| 20% | 17.593 | 18.141 | 14.927 | 18.939 | 16.282 |
| 30% | 27.783 | 28.318 | 25.462 | 29.069 | 26.531 |
| 50% | 47.939 | 48.457 | 45.883 | 49.169 | 46.800 |
| 70% | 68.203 | 68.763 | 66.257 | 69.333 | 66.994 |
| 80% | 78.327 | 78.927 | 76.107 | 79.408 | 77.047 |
| 90% | 87.933 | 88.875 | 85.550 | 89.189 | 86.792 |

| Corner | vin | Endpoint | Where | Best fit | Where |
|---|---|---|---|---|---|
| typical | 3.3 V | 1.012% (-) | 12% | 0.834% (-) | 12% |
| slow_cold | 3.0 V | 1.783% (-) | 12% | 1.388% (-) | 12% |
| slow_hot | 3.0 V | not steady; about 4.2% (-) | 15% | not computed | |
| fast_cold | 3.6 V | 1.094% (+) | 20% | 0.734% (-) | 10% |
| fast_hot | 3.6 V | 1.610% (-) | 12% | 0.940% (+) | 10% |

The figures of typical, slow_cold, fast_cold and fast_hot are benches/linearity.tcl's.
At slow_hot benches/linearity.tcl refused the run at 10% duty, whose four clock averages spread by 0.371% of vin (0.213% at 13%, 0.094% at 12% and 0.086% at 11%), so `make linearity` stopped with an error there.
The output does not settle at these duties: a run of the 10% deck on to 80 clocks showed the clock averages ringing at about 3.9 MHz, the resonance of the coil and the 100 nF output, with no decay ("dead_time: the output filter rings at low duty on the extracted core").
The slow_hot column gives the mean of the four clocks, and the endpoint figure of about 4.2% at 15% was worked out by hand from those means; it is not a figure of the sweep.

Every corner misses the 1% limit on the extracted core, against 0.33 to 0.51% at four corners on the schematic of the design before its resizing for the drawn core.
The transfer is flat at the low duties: from 10% to 12% at typical, slow_cold and fast_hot, and from 10% to 15% at slow_hot, the averaged sw rises by only 0.13 to 0.51% of vin for each 1% of duty, against about 1% above 20%.
There the high side's request goes off before sw rises, so the correction's hold is released by sw passing its trip, and the sw pulse is set by the release chain and buffer_hs's turn-off rather than by pwm (see "Pulse-width correction in dead_time", Hazards).
The drawn wiring lengthens that chain, so the flat range, which on the schematic was 10% to 12% at slow_hot alone, now reaches every corner but fast_cold.
From 20% to 90% duty alone, the line through those two points is missed by 0.16 to 0.44% of vin at four corners and 0.89% at slow_hot (worked out from the table), so most of the bow is the flat low end.
signoff/pending keeps the nonlinearity row with these figures.

## Results on the extracted core of the final design

This sweep and the model check after it were made before dead_time's sw sense was preset with both channels off and restored from gh, and have not been rerun since. That change moved the duty bench's figures at 10%, 50% and 90% by at most 0.06% of duty error, and the model's endpoint figure, in the sign-off run, to 0.84%, 1.43%, 5.38%, 0.72% and 1.71% at typical, slow_cold, slow_hot, fast_cold and fast_hot.

dead_time now senses gh and releases the correction's hold only once the high side conducts ("dead_time: the output filter rings at low duty on the extracted core").
The figures below come from one sweep of that design at all five corners, with the deck, duties and command lines of `make linearity` (`signoff sim signoff/samdriv.toml linearity --corner CORNER --samples 0 --at duty=0.1,...,0.9 -j 2`), five corners at once, in 45 minutes on 8 cores; level_shifter and dead_time are extracted (capacitance only), and benches/linearity.tcl read the five logs.
The averaged sw is given in % of the corner's vin.

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 7.155 | 7.635 | 8.918 | 7.335 | 7.078 |
| 11% | 7.314 | 7.685 | 8.991 | 8.833 | 7.144 |
| 12% | 7.936 | 7.688 | 8.943 | 10.160 | 7.303 |
| 13% | 9.578 | 9.552 | 9.071 | 11.357 | 8.130 |
| 15% | 12.132 | 12.595 | 9.889 | 13.551 | 10.644 |
| 20% | 17.485 | 18.012 | 14.399 | 18.753 | 16.062 |
| 30% | 27.673 | 28.165 | 24.935 | 28.892 | 26.319 |
| 50% | 47.821 | 48.340 | 45.363 | 48.972 | 46.544 |
| 70% | 68.073 | 68.627 | 65.763 | 69.153 | 66.786 |
| 80% | 78.218 | 78.813 | 75.890 | 79.225 | 76.869 |
| 90% | 87.788 | 88.520 | 85.467 | 88.953 | 86.436 |

| Corner | vin | Endpoint | Where | Best fit | Where |
|---|---|---|---|---|---|
| typical | 3.3 V | 1.234% (-) | 12% | 0.890% (-) | 12% |
| slow_cold | 3.0 V | 1.969% (-) | 12% | 1.404% (-) | 12% |
| slow_hot | 3.0 V | 4.088% (-) | 20% | 2.449% (+) | 10% |
| fast_cold | 3.6 V | 1.216% (+) | 20% | 0.843% (-) | 10% |
| fast_hot | 3.6 V | 1.924% (-) | 13% | 1.164% (+) | 10% |

Every run is steady: benches/linearity.tcl refused none.
Every corner misses the 1% limit. At the four other corners each endpoint figure is 0.12 to 0.31% of vin worse than in the sweep before the gh sense; slow_hot is now steady and gives the largest figure.
The low end is flat: from 10% to 11% at typical, 10% to 12% at slow_cold and fast_hot, and 10% to 13% at slow_hot, the averaged sw changes by only -0.05 to +0.16% of vin for each 1% of duty, against about 1% above 20%.
There the high side's request goes off before the high side conducts, so the correction's hold waits for gh, and the sw pulse is set by the high side's turn-on and the release chain, not by pwm.
fast_cold has no flat range; it rises by 1.2 to 1.5% of vin for each 1% of duty from 10% to 13%, so its curve stands above the line through 10% and 90%, most at 20%.
From 20% to 90% duty alone, the line through those two points is missed by 0.30 to 0.49% of vin at four corners and 0.60% at slow_hot (worked out from the table), so most of the bow is the low end.
signoff/pending keeps the nonlinearity row with these figures.

## Model against the transistors

The nonlinearity row is judged on the real-number model ("Real-number model"), which takes its parameters from the edge deck at the corner being run.
`make model-check` ran the model bench at the five corners on the extracted core of the final design (level_shifter and dead_time extracted, capacitance only) and set the model's transfer beside the table of the section above.
Each cell gives the model's averaged sw in % of vin and, in parentheses, its difference from the transistors' value at the same duty and corner.

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 6.791 (-0.364) | 6.802 (-0.833) | 9.273 (+0.355) | 8.168 (+0.833) | 7.304 (+0.226) |
| 11% | 7.398 (+0.084) | 7.439 (-0.246) | 9.276 (+0.285) | 9.375 (+0.542) | 7.304 (+0.160) |
| 12% | 8.783 (+0.847) | 9.058 (+1.370) | 9.276 (+0.333) | 10.596 (+0.436) | 7.594 (+0.291) |
| 13% | 10.213 (+0.635) | 10.803 (+1.251) | 9.276 (+0.205) | 11.732 (+0.375) | 8.811 (+0.681) |
| 15% | 12.521 (+0.389) | 13.133 (+0.538) | 8.730 (-1.159) | 13.872 (+0.321) | 11.190 (+0.546) |
| 20% | 17.715 (+0.230) | 18.321 (+0.309) | 15.040 (+0.641) | 19.007 (+0.254) | 16.396 (+0.334) |
| 30% | 27.780 (+0.107) | 28.354 (+0.189) | 25.143 (+0.208) | 29.081 (+0.189) | 26.474 (+0.155) |
| 50% | 47.894 (+0.073) | 48.379 (+0.039) | 45.160 (-0.203) | 49.224 (+0.252) | 46.652 (+0.108) |
| 70% | 68.036 (-0.037) | 68.553 (-0.074) | 65.357 (-0.406) | 69.323 (+0.170) | 66.814 (+0.028) |
| 80% | 78.150 (-0.068) | 78.697 (-0.116) | 75.559 (-0.331) | 79.359 (+0.134) | 76.884 (+0.015) |
| 90% | 87.636 (-0.152) | 87.958 (-0.562) | 85.165 (-0.302) | 89.090 (+0.137) | 86.661 (+0.225) |

| Corner | Model, endpoint (1% steps) | Where | Transistors, endpoint | Largest difference at 10% and 90% |
|---|---|---|---|---|
| typical | 0.824% (+) | 22% | 1.234% (-) at 12% | 0.364% |
| slow_cold | 1.374% (+) | 20% | 1.969% (-) at 12% | 0.833% |
| slow_hot | 5.287% (-) | 15% | 4.088% (-) at 20% | 0.355% |
| fast_cold | 0.725% (+) | 21% | 1.216% (+) at 20% | 0.833% |
| fast_hot | 1.693% (-) | 12% | 1.924% (-) at 13% | 0.226% |

The model meets the transistors' 10% and 90% points within 1% of vin, the nonlinearity row's limit, at every corner (0.23 to 0.83%), so the line through them is the transistors' line within that.
From 30% to 80% it agrees within 0.41% of vin at every corner, and within 0.26% except at slow_hot.
It reproduces the flat low end at slow_hot (10% to 13%) and fast_hot (10% to 11%), where the hold sets the sw pulse.
It does not reproduce the flat range of 10% to 12% at typical and slow_cold: there the model leaves the hold at 11% and rises at once, so it lies 0.85 and 1.37% of vin above the transistors at 12%, and its largest deviation moves to the bulge at 20% to 22%.
At slow_cold the transistors' node also rings back through vin/2 after its part swing at 10% (four crossings), which the model does not hold.
At typical and fast_cold the model's figure (0.82 and 0.73%) is under the 1% limit while the transistors' record (1.23 and 1.22%) is over it; at the other three corners both miss it.
The nonlinearity row therefore stays in signoff/pending, with the model's figures.
