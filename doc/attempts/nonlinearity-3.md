# Nonlinearity, attempt 3: discharge from the request, release after sw

## Miss

After attempt 2 the 20% point still lay 1.29% of vin below the endpoint line at slow_hot. At 10% the discharge could not start before sw was high, so every 10% pulse ended a fixed time after sw rose, however short the charge.

## Change

The discharge now starts when the request goes off, even while the charge is still running, and the release additionally waits for sw to be high (t_swdone in t_relset). The release therefore comes at the later of the request plus k times the charge, and sw high.
k went to 3/7. The hold's cut device was moved to the source side of the output stack, which took about 40 ps of load off hs_on, and the delay's reset device was widened to 3 um, so that the delay is fully reset within the 2 ns off-time at 90%.

## Result

| Corner | 20% | 30% | 50% | 70% |
|---|---|---|---|---|
| slow_hot | -0.22% | -0.13% | -0.07% | -0.09% |
| typical | +0.57% | +0.59% | +0.50% | +0.37% |
| slow_cold | +0.75% | | +0.58% | |
| fast_cold | +0.34% | | +0.42% | |
| fast_hot | +0.45% | | +0.55% | |

Deviation from the line through 10% and 90%, in % of vin. Every point is within the 1% limit.

## Runs

Duty deck run to 40 clocks, average of sw over the last five periods, schematic, at the corners and duties of the table. The 11%, 12%, 13%, 15% and 80% points of `make linearity` were not run.
