# Plot reader test tables

## Results on the extracted core, before the gh sense

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 1 | 2 | 3 | 4 | 5 |

## Results on the extracted core of the final design

The averaged sw is given in % of the corner's vin.

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 7.155 | 7.635 | 8.918 | 7.335 | 7.078 |
| 50% | 49.5 | -0.25 | 51.25 | 48.125 | +50 |
| 90% | 89.875 | 90.5 | 91 | 88.5 | 90.0625 |

## Model against the transistors

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 6.791 (-0.364) | 6.802 (-0.833) | 9.273 (+0.355) | 8.168 (+0.833) | 7.304 (+0.226) |
| 50% | 49.25 ( +0.5 ) | 48 | -1.5 (-1.25) | 47.75 (-0.375) | 50.125 (+0.125) |

## Results

Dead times in ns, the fall column first.

| Corner | Duty | Dead time fall | Dead time rise | Crossings |
|---|---|---|---|---|
| typical | 10% | 0.41 | 0.63 | 2 |
| typical | 50% | 0.76 | 0.56 | 2 |
| typical | 90% | 0.77 | 0.35 | 2 |
| slow_cold | 10% | 0.52 | 0.81 | 2 |
| slow_cold | 50% | 0.88 | 0.72 | 2 |
| slow_cold | 90% | 0.91 | 0.44 | 2 |
| slow_hot | 10% | 0.45 | 0.77 | 2 |
| slow_hot | 50% | 0.83 | 0.69 | 2 |
| slow_hot | 90% | 0.86 | 0.42 | 2 |
| fast_cold | 10% | 0.33 | 0.5 | 2 |
| fast_cold | 50% | 0.61 | 0.47 | 2 |
| fast_cold | 90% | 0.64 | 0.29 | 2 |
| fast_hot | 10% | 0.36 | 0.53 | 2 |
| fast_hot | 50% | 0.66 | 0.49 | 2 |
| fast_hot | 90% | 0.69 | 0.31 | 2 |
