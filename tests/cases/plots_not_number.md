# Plot reader test: cells that are not numbers

## Results on the extracted core of the final design

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 7.155 | 7.635 | 8.918 | 7.335 | 7.078 |
| 50% | 49.5 | 51,25 | 48.125 | 50 | 50.5 |

## Model against the transistors

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 6.791 (-0.364) | 6.802 -0.833 | 9.273 (+0.355) | 8.168 (+0.833) | 7.304 (+0.226) |

## Results

| Corner | Duty | Dead time rise | Dead time fall |
|---|---|---|---|
| typical | 10% | 0.63 | 0.41 |
| typical | 50% | 0.56 | 0.76 |
| typical | 90% | 0.35 | 0.77 |
| slow_cold | 10% | 0.81 | 0.52 |
| slow_cold | 50% | 0.72 | 0.88 |
| slow_cold | 90% | 0.44 | 0.91 |
| slow_hot | 10% | 0.77 | 0.45 |
| slow_hot | 50% | 0.69 | 0.83 |
| slow_hot | 90% | 0.42 | 0.86 |
| fast_cold | 10% | 0.5 | 0.33 |
| fast_cold | 50% | 0.47 | 0.61 |
| fast_cold | 90% | 0.29 | 0.64 |
| fast_hot | 10% | 0.53 | 0.36 |
| fast_hot | 50% | 0.49 | O.66 |
| fast_hot | 90% | 0.31 | 0.69 |
